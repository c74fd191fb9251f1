* the two-finger cell with one resistor value garbled
.subckt rftwo DA DB GA GB S B
X0 DA__label0xt1 GA__label2xt1 S B sky130_fd_pr__nfet_01v8_lvt ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.35
X1 DA__label0xt2 GA__label2xt2 S B sky130_fd_pr__nfet_01v8_lvt ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.35
Rw1 GA GA__label2xn1 1
Rw2 GA__label2xn1 GA__label2xt1 1OO
Rw3 GA__label2xn1 GA__label2xt2 100
Rw4 DA DA__label0xn1 2
Rw5 DA__label0xn1 DA__label0xt1 10
.ends rftwo
