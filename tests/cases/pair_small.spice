* small: lvt sky130_fd_pr__pfet_01v8_lvt pair, abba, written by lib/pair.tcl
* dummy channels 2
.subckt small DA DB GA GB S B
XA DA GA S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.4 m=4 mult=4 ad=0.07 as=0.07 pd=0.78 ps=0.78
XB DB GB S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.4 m=4 mult=4 ad=0.07 as=0.07 pd=0.78 ps=0.78
.ends small
