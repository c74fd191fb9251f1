* small: 3 sky130_fd_pr__res_xhigh_po_0p69 units, series, written by lib/resarray.tcl
* nominal R 6778.4 Ohm per unit, 20335.3 Ohm total (tt, 27 C)
* R = 2 * 188.2 / (we + 1.41) * (1 - 4.3e-4 dT - 1.3e-5 dT^2)
*   + 2000 * (l - 0.0592) / we * (1 - 2.47e-3 dT + 2.7e-6 dT^2),
* we = w - 0.056 + 2 sw_polycd - 0.0672 * max(0.69 - w, 0), sw_polycd = 0, dT = T - 25
.subckt small A Z B
XR1 A n1 B sky130_fd_pr__res_xhigh_po_0p69 l=2.16
XR2 n2 n1 B sky130_fd_pr__res_xhigh_po_0p69 l=2.16
XR3 n2 Z B sky130_fd_pr__res_xhigh_po_0p69 l=2.16
XD1 B B B sky130_fd_pr__res_xhigh_po_0p69 l=2.16
XD2 B B B sky130_fd_pr__res_xhigh_po_0p69 l=2.16
.ends small
