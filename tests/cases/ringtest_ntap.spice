* small: ntap guard ring around one lvt sky130_fd_pr__pfet_01v8_lvt, written by lib/ringtest.tcl
* dummy channels 0
.subckt small D G S B
X0 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 m=1
.ends small
