* tmirror: 1:1 mirror whose output is 1.24 % wider than its reference, for the mirror bench test
* tmirror_ratio is the same at a ratio of 2, tmirror_two has an equal second output, tmirror_stack
* has stacks of two gates, and tmirror_dead has no device
.subckt tmirror DR D1 G S B
XR DR G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=2
XO1 D1 G S B sky130_fd_pr__nfet_01v8_lvt W=2.025 L=0.35 m=2
.ends tmirror
.subckt tmirror_swapped DR D1 G S B
XR DR G S B sky130_fd_pr__nfet_01v8_lvt W=2.025 L=0.35 m=2
XO1 D1 G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=2
.ends tmirror_swapped
.subckt tmirror_ratio DR D1 G S B
XR DR G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=2
XO1 D1 G S B sky130_fd_pr__nfet_01v8_lvt W=2.025 L=0.35 m=4
.ends tmirror_ratio
.subckt tmirror_two DR D1 D2 G S B
XR DR G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=2
XO1 D1 G S B sky130_fd_pr__nfet_01v8_lvt W=2.025 L=0.35 m=2
XO2 D2 G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=2
.ends tmirror_two
.subckt tmirror_stack DR D1 G S B
XR_1_1 DR G r_1_1 B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=1
XR_1_2 r_1_1 G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=1
XR_2_1 DR G r_2_1 B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=1
XR_2_2 r_2_1 G S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=1
XO1_1_1 D1 G o1_1_1 B sky130_fd_pr__nfet_01v8_lvt W=2.025 L=0.35 m=1
XO1_1_2 o1_1_1 G S B sky130_fd_pr__nfet_01v8_lvt W=2.025 L=0.35 m=1
XO1_2_1 D1 G o1_2_1 B sky130_fd_pr__nfet_01v8_lvt W=2.025 L=0.35 m=1
XO1_2_2 o1_2_1 G S B sky130_fd_pr__nfet_01v8_lvt W=2.025 L=0.35 m=1
.ends tmirror_stack
.subckt tmirror_dead DR D1 G S B
.ends tmirror_dead
