* small: sky130_fd_pr__cap_mim_m3_1 array, A and B of 4 units of 2.5 x 2.5 um in 2 rows, common centroid, written by lib/caparray.tcl
* nominal C 56.18 fF each at tt (2 fF/um^2 x (w + 0.15) x (l + 0.15) x 4)
.subckt small TA BA TB BB
XA TA BA sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 m=4 mult=4
XB TB BB sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 m=4 mult=4
.ends small
