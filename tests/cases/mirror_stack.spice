* stack: lvt sky130_fd_pr__pfet_01v8_lvt mirror 1:2 with 1 output(s), stack 3, abab, written by lib/mirror.tcl
* dummy channels 2
.subckt stack DR D1 G S B
XR_1_1 DR G r_1_1 B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XR_1_2 r_1_1 G r_1_2 B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XR_1_3 r_1_2 G S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XR_2_1 DR G r_2_1 B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XR_2_2 r_2_1 G r_2_2 B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XR_2_3 r_2_2 G S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XO1_1_1 D1 G o1_1_1 B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XO1_1_2 o1_1_1 G o1_1_2 B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XO1_1_3 o1_1_2 G S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XO1_2_1 D1 G o1_2_1 B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XO1_2_2 o1_2_1 G o1_2_2 B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XO1_2_3 o1_2_2 G S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XO1_3_1 D1 G o1_3_1 B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XO1_3_2 o1_3_1 G o1_3_2 B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XO1_3_3 o1_3_2 G S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XO1_4_1 D1 G o1_4_1 B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XO1_4_2 o1_4_1 G o1_4_2 B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XO1_4_3 o1_4_2 G S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
.ends stack
