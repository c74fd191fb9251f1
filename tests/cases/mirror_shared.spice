* mshared: 1:1 mirror of eight fingers per device written with m alone, so all fingers of a device
* share one mismatch draw; mmult is the same with mult; mstack_shared has stacks of two gates
* written once per gate position with m alone, so each position shares one draw over the fingers
.subckt mshared DR D1 G S B
XR DR G S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=8
XO1 D1 G S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=8
.ends mshared
.subckt mmult DR D1 G S B
XR DR G S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=8 mult=8
XO1 D1 G S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=8 mult=8
.ends mmult
.subckt mstack_shared DR D1 G S B
XR_1 DR G r_1 B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=8
XR_2 r_1 G S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=8
XO1_1 D1 G o1_1 B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=8
XO1_2 o1_1 G S B sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 m=8
.ends mstack_shared
