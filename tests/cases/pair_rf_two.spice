* two-finger nfet cell written as Magic extracts one, for the rf bench's tests:
* GA has 1 Ohm to a node and 100 Ohm from there to each gate (equal-current 51 Ohm),
* DA has 2 Ohm to a node and 10 and 30 Ohm to the two drains (equal-current 12 Ohm)
.subckt rftwo DA DB GA GB S B
X0 DA__label0xt1 GA__label2xt1 S B sky130_fd_pr__nfet_01v8_lvt ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.35
X1 DA__label0xt2 GA__label2xt2 S B sky130_fd_pr__nfet_01v8_lvt ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.35
X2 DB GB S B sky130_fd_pr__nfet_01v8_lvt ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.35
Rw1 GA GA__label2xn1 1
Rw2 GA__label2xn1 GA__label2xt1 100
Rw3 GA__label2xn1 GA__label2xt2 0.1k
Rw4 DA DA__label0xn1 2000m
Rw5 DA__label0xn1 DA__label0xt1 10
Rw6 DA__label0xn1 DA__label0xt2 30
.ends rftwo
