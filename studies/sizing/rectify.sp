quasi-static rectification of one nfet lvt, from its DC curves
* The gate swings +5 mV and the source -5 mV about 0.49 V and 0.18 V, drain and body at 0.18 V,
* as in the lead's one-transistor probe. The cycle is swept in its phase, so the average
* current is the DC curve's own rectification, free of any charge or transit effect.
.include @HERE@/corners/tt.spice
.param amp=5m offset=0 gate=0
vphase phase 0 0
vd d 0 0.18
bg g 0 v=0.49+gate+amp*cos(v(phase))
bs s 0 v=0.18+offset-amp*cos(v(phase))
vsense s sx 0
x1 d g sx d sky130_fd_pr__nfet_01v8_lvt w={171*lx} l={lx} nf=1
.param lx=0.35
.control
set noaskquit
foreach length 0.35 0.5 0.7 1.0
  alterparam lx=$length
  alterparam offset=0
  reset
  dc vphase 0 6.283185307179586 0.0314159265358979
  meas dc i0 avg i(vsense)
  set current0 = $&i0
  alterparam offset=0.1m
  reset
  dc vphase 0 6.283185307179586 0.0314159265358979
  meas dc i1 avg i(vsense)
  let shift = 0.1e-3*$current0/($current0 - i1)
  set shiftv = $&shift

  * slope factor at the bias, from the static current with the source 1 mV up
  alterparam amp=0
  alterparam offset=1m
  reset
  op
  let ia = -i(vsense)
  set currenta = $&ia
  alterparam offset=1m
  alterparam gate=0.01
  reset
  op
  let ib = -i(vsense)
  let slope = 0.01/(8.617333e-5*300.15*ln(ib/$currenta))
  echo "rectify l=$length shift=$shiftv n=$&slope"
  alterparam amp=5m
  alterparam gate=0
end
echo "job done"
.endc
.end
