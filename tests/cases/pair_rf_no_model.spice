* the two-finger cell on a model that no kit has, so ngspice stops
.subckt rftwo DA DB GA GB S B
X0 DA__label0xt1 GA__label2xt1 S B nokit_nfet w=2.5 l=0.35
Rw1 GA GA__label2xt1 1
Rw4 DA DA__label0xt1 2
.ends rftwo
