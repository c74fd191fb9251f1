sizing point @NAME@: corner @CORNER@, L @L@ um, Wn @WN@ um, Wp @WP@ um, fb @FB@ V, C_X @CX@
.include @HERE@/corners/@CORNER@.spice
.include @HERE@/mixer.cir
.include @HERE@/drive.cir
.include @HERE@/probe.cir
.option reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
set noaskquit
alterparam l=@L@
alterparam wn=@WN@
alterparam wp=@WP@
alterparam fb=@FB@
alterparam cx=@CX@
alterparam vcm=@VCM@
let lnline = @VCM@ + @VGSN@
let lpline = @VCM@ - @VSGP@
set lnv = $&lnline
set lpv = $&lpline
alterparam vgn=$lnv
alterparam vgp=$lpv
let period = 1/434e6
let tfrom = 0.4e-6 - 87*period
set tfrom = $&tfrom
set tag = "name=@NAME@ corner=@CORNER@"

* conductance and slope factor of each device at its line
reset
dc vdrive -0.4 1.0 1m
let gn = abs(i(vdn))/1m
let gp = abs(i(vdp))/1m
meas dc gn1 find gn at=@VGSN@
meas dc gp1 find gp at=@VSGP@
meas dc gn2 find gn at=@VGSN@+0.01
meas dc gp2 find gp at=@VSGP@+0.01
let vt = 8.617333e-5*(@TEMP@+273.15)
let nn = 0.01/(vt*ln(gn2/gn1))
let np = 0.01/(vt*ln(gp2/gp1))
let g = (gn1+gp1)/2
echo "setup $tag cx=@CX@ fb=@FB@ vgs_n=@VGSN@ vsg_p=@VSGP@ gn=$&gn1 gp=$&gp1 g=$&g nn=$&nn np=$&np"
destroy $curplot

* R_in and C_in from a 1 mV tone, with 1 pA forced through the chain either way
foreach inj 0 1p -1p
  alterparam inj=$inj
  reset
  tran 0.05n 0.4u 0 0.05n
  echo "timing $tag run=rf"
  rusage trantime
  let vd = v(rfp)-v(rfn)
  let id = (i(vrfn)-i(vrfp))/2
  let p = vd*id
  let pq = cos(2*pi*434e6*time)*id
  let qx = cos(2*pi*434e6*time)*i(vx)
  meas tran pav avg p from=$tfrom to=0.4u
  meas tran qav avg pq from=$tfrom to=0.4u
  meas tran qxav avg qx from=$tfrom to=0.4u
  let rin = 1e-6/(2*pav)
  let cin = 2*qav/(1e-3*2*pi*434e6)
  let cnode = -2*qxav/(0.5e-3*2*pi*434e6)
  * old swing shares, kept for comparison only: meas avg starts at the first time point past
  * tfrom, so its window is short of whole cycles and each node's DC leaks into them
  let sx = sin(2*pi*434e6*time)*v(x1.xn)
  let sg = sin(2*pi*434e6*time)*v(gnp)
  meas tran sxav avg sx from=$tfrom to=0.4u
  meas tran sgav avg sg from=$tfrom to=0.4u
  let cx = cos(2*pi*434e6*time)*v(x1.xn)
  meas tran cxav avg cx from=$tfrom to=0.4u
  let share_x = -2*sxav/0.5e-3
  let share_xq = -2*cxav/0.5e-3
  let share_g = 2*sgav/0.5e-3

  * window of the input, an X node and a gate node, for the swing fit in tables.py
  if $inj = 0
    let inwin = time ge $tfrom
    let first = length(time) - floor(mean(inwin)*length(inwin) + 0.5)
    let last = length(time) - 1
    let wtime = time[first,last]
    let wrfp = v(rfp)[first,last]
    let wx = v(x1.xn)[first,last]
    let wg = v(gnp)[first,last]
    set tranplot = $curplot
    setplot new
    set waveplot = $curplot
    let time = {$tranplot}.wtime
    let rfp = {$tranplot}.wrfp
    let x = {$tranplot}.wx
    let g = {$tranplot}.wg
    setscale time
    set wr_singlescale
    set wr_vecnames
    wrdata run.wave rfp x g
    setplot $tranplot
    destroy $waveplot
  end
  let ipw = i(vpw)[0]
  let inw = i(vnw)[0]
  let ivcm = i(vcm)[0]
  let vout = v(c4)[0]-v(c0)[0]
  echo "rf $tag inj=$inj rin=$&rin cin=$&cin cnode=$&cnode ipw=$&ipw inw=$&inw ivcm=$&ivcm vout=$&vout share_x_avg=$&share_x share_xq_avg=$&share_xq share_g_avg=$&share_g"
  destroy $curplot
end
alterparam inj=0

* conversion at 10 and 20 mV peak
foreach amp 10m 20m
  alterparam amp=$amp
  reset
  tran 0.2n 4u 0 0.2n
  echo "timing $tag run=conv"
  rusage trantime
  let vo = v(c4)-v(c0)
  meas tran va avg vo from=3u to=3.5u
  meas tran vb avg vo from=3.5u to=4u
  echo "conv $tag amp=$amp va=$&va vb=$&vb"
  destroy $curplot
end

* response to amplitude modulation: 10 mV carrier, 8 % on each of seven tones
alterparam amp=10m
alterparam am=0.8m
reset
tran 0.2n 13u 0 0.2n
echo "timing $tag run=am"
rusage trantime
let vo = v(c4)-v(c0)
meas tran dc avg vo from=3u to=13u
echo "amdc $tag m=0.08 dc=$&dc"
foreach k 1 3 5 7 9 11 13
  let fk = $k*1e5
  let vs = vo*sin(2*pi*fk*time)
  let vc = vo*cos(2*pi*fk*time)
  meas tran as avg vs from=3u to=13u
  meas tran ac avg vc from=3u to=13u
  echo "am $tag f=$&fk s=$&as c=$&ac"
end
destroy $curplot
alterparam am=0
alterparam amp=1m

* output noise at 1 kHz, with the same injection
foreach inj 0 1p -1p
  alterparam inj=$inj
  reset
  noise v(c4,c0) vrfp dec 1 1k 10k
  setplot noise1
  let onoise = onoise_spectrum[0]
  echo "noise $tag inj=$inj density=$&onoise"
  destroy all
end
echo "job done"
.endc
.end
