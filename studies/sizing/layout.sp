sizing with the layout's losses @NAME@: corner @CORNER@, R_in aimed at @TARGET@ Ohm
.include @HERE@/corners/@CORNER@.spice
.include run.param
.include layout.cir
.include @HERE@/drive.cir
.option reltol=1e-5 abstol=1e-15 vntol=1e-8 itl1=500 itl2=500

.control
set noaskquit
set tag = "name=@NAME@ corner=@CORNER@"
let vt = 8.617333e-5*(@TEMP@+273.15)
let nstages = 4
let period = 1/434e6
let tfrom = 0.4e-6 - 87*period
set tfrom = $&tfrom
* loop limits: each line 10 mV inside its rail, at most 0.1 V past VCM
let mostn = @VDD@ - 0.01 - @VCM@
let mostp = @VCM@ - 0.01
let least = -0.1

* conductance per device against drive, drain 1 mV off the source
dc vdrive -0.4 1.0 1m
let gn = abs(i(vdn))/1m
let gp = abs(i(vdp))/1m
set dcplot = $curplot
set retries = 0

* search the per-device conductance that gives the target R_in, lines within the loop limits
let g0 = 1/(nstages*@TARGET@)
set gval = $&g0
set done = 0
set held = 0
set iters = 0
repeat 8
  setplot $dcplot
  meas dc vn when gn=$gval
  meas dc vp when gp=$gval
  set clamp = 0
  if vn > mostn
    let vn = mostn
    set clamp = 1
  end
  if vn < least
    let vn = least
    set clamp = 1
  end
  if vp > mostp
    let vp = mostp
    set clamp = 1
  end
  if vp < least
    let vp = least
    set clamp = 1
  end
  let lnline = @VCM@ + vn
  let lpline = @VCM@ - vp
  set vgs_n = $&vn
  set vsg_p = $&vp
  set lnv = $&lnline
  set lpv = $&lpline
  alterparam vgn=$lnv
  alterparam vgp=$lpv
  reset
  tran 0.05n 0.4u 0 0.05n
  * a run stopped short (timestep too small) is run again with a finer step
  let tend = time[length(time)-1]
  if tend < 0.39996e-6
    destroy $curplot
    tran 0.04n 0.4u 0 0.04n
    let rcount = $retries + 1
    set retries = $&rcount
  end
  let vd = v(rfp)-v(rfn)
  let id = (i(vrfn)-i(vrfp))/2
  let p = vd*id
  meas tran pav avg p from=$tfrom to=0.4u
  let rin = 1e-6/(2*pav)
  let err = rin/@TARGET@ - 1
  let gnext = $gval*rin/@TARGET@
  set gval = $&gnext
  let count = $iters + 1
  set iters = $&count
  * R_in reads up to 0.5 % apart at lines 0.1 mV apart, so the search stops at 0.5 %
  if abs(err) < 0.005
    set done = 1
  end
  destroy $curplot
  if $done = 1
    break
  end
  * a line held at its limit twice running: R_in stays where the limit puts it
  if $clamp = 1
    if $held = 1
      break
    end
    set held = 1
  else
    set held = 0
  end
end
echo "search $tag converged=$done held=$clamp iters=$iters vgs_n=$vgs_n vsg_p=$vsg_p"

* R_in, C_in, C_node, wells and the swings at the found lines
reset
tran 0.05n 0.4u 0 0.05n
* a run stopped short (timestep too small) is run again with a finer step
let tend = time[length(time)-1]
if tend < 0.39996e-6
  destroy $curplot
  tran 0.04n 0.4u 0 0.04n
  let rcount = $retries + 1
  set retries = $&rcount
end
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
let ipw = i(vpw)[0]
let inw = i(vnw)[0]
let ivcm = i(vcm)[0]
echo "rf $tag rin=$&rin cin=$&cin cnode=$&cnode ipw=$&ipw inw=$&inw ivcm=$&ivcm"
* window of the input, an X node and a gate node at the device's terminals, for the swing fit
let inwin = time ge $tfrom
let first = length(time) - floor(mean(inwin)*length(inwin) + 0.5)
let last = length(time) - 1
let wtime = time[first,last]
let wrfp = v(rfp)[first,last]
let wx = v(x1.x1)[first,last]
let wg = v(x1.g1)[first,last]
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
destroy $waveplot
destroy $tranplot

* conversion at 10 mV peak
alterparam amp=10m
reset
tran 0.2n 4u 0 0.2n
* a run stopped short (timestep too small) is run again with a finer step
let tend = time[length(time)-1]
if tend < 3.9996e-6
  destroy $curplot
  tran 0.1n 4u 0 0.1n
  let rcount = $retries + 1
  set retries = $&rcount
end
let vo = v(c4)-v(c0)
meas tran va avg vo from=3u to=3.5u
meas tran vb avg vo from=3.5u to=4u
echo "conv $tag amp=10m va=$&va vb=$&vb"
destroy $curplot

* response to amplitude modulation: 10 mV carrier, 8 % on each of seven tones
alterparam am=0.8m
reset
tran 0.2n 13u 0 0.2n
* a run stopped short (timestep too small) is run again with a finer step
let tend = time[length(time)-1]
if tend < 12.9987e-6
  destroy $curplot
  tran 0.1n 13u 0 0.1n
  let rcount = $retries + 1
  set retries = $&rcount
end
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
echo "retries $tag count=$retries"
echo "job done"
.endc
.end
