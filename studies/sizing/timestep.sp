sizing time-step check at the first tt point: 60/45 um, L 0.35 um, C_X 1 pF, no body bias
.include @HERE@/corners/tt.spice
.include @HERE@/mixer.cir
.include @HERE@/tone.cir
.include @HERE@/probe.cir
.option reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
set noaskquit
alterparam vgn=0.573255
alterparam vgp=0.075884
reset
let tfrom = 0.4e-6 - 87/434e6
set tfrom = $&tfrom

* R_in and C_in from the 1 mV tone
foreach step 0.025n 0.05n 0.1n 0.2n
  tran $step 0.4u 0 $step
  let vd = v(rfp)-v(rfn)
  let id = (i(vrfn)-i(vrfp))/2
  let p = vd*id
  let pq = cos(2*pi*434e6*time)*id
  meas tran pav avg p from=$tfrom to=0.4u
  meas tran qav avg pq from=$tfrom to=0.4u
  let rin = 1e-6/(2*pav)
  let cin = 2*qav/(1e-3*2*pi*434e6)
  echo "step run=rf step=$step rin=$&rin cin=$&cin"
  destroy $curplot
end

* k_ed from the 10 mV tone
alterparam amp=10m
reset
foreach step 0.05n 0.1n 0.2n
  tran $step 4u 0 $step
  let vo = v(c4)-v(c0)
  meas tran vb avg vo from=3.5u to=4u
  let ked = vb/(0.01*0.01/2)
  echo "step run=conv step=$step ked=$&ked"
  destroy $curplot
end
echo "job done"
.endc
.end
