sizing nf form @FORM@: chosen point at ss_hot
.include @HERE@/corners/ss_hot.spice
.include form.cir
.include mixer.cir
.include @HERE@/drive.cir
.include probe.cir
.option reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
set noaskquit
alterparam l=0.35
alterparam wn=60
alterparam wp=90
alterparam fb=0
alterparam cx=0.875p
alterparam vcm=0.1592

* the chosen point's lines at ss_hot (results/points.csv) and the corner's design R_in
set vcm = 0.1592
set vgs_n = 0.27835
set vsg_p = 0.11108
set target = 45.46e3
let lnline = $vcm + $vgs_n
let lpline = $vcm - $vsg_p
set lnv = $&lnline
set lpv = $&lpline
alterparam vgn=$lnv
alterparam vgp=$lpv
let period = 1/434e6
let tfrom = 0.4e-6 - 87*period
set tfrom = $&tfrom
set tag = "name=@FORM@"

* conductance per device against drive, drain 1 mV off the source
reset
dc vdrive -0.4 1.0 1m
let gn = abs(i(vdn))/1m
let gp = abs(i(vdp))/1m
set dcplot = $curplot
meas dc gn0 find gn at=$vgs_n
meas dc gp0 find gp at=$vsg_p
set gn0v = $&gn0
set gp0v = $&gp0

* threshold shift that the kit's subckt gives the probe's devices
let dvn = @m.xpn.xd.msky130_fd_pr__nfet_01v8_lvt[delvto]
let dvp = @m.xpp.xd.msky130_fd_pr__pfet_01v8_lvt[delvto]
set dvnv = $&dvn
set dvpv = $&dvp

* R_in, C_in and C_node at the study's lines
reset
tran 0.05n 0.4u 0 0.05n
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
echo "lines $tag vgs_n=$vgs_n vsg_p=$vsg_p gn=$gn0v gp=$gp0v delvto_n=$dvnv delvto_p=$dvpv rin=$&rin cin=$&cin cnode=$&cnode"
destroy $curplot

* AM response at the study's lines, as point.sp measures it
alterparam amp=10m
alterparam am=0.8m
reset
tran 0.2n 13u 0 0.2n
let vo = v(c4)-v(c0)
meas tran dc avg vo from=3u to=13u
echo "amdc $tag run=lines m=0.08 dc=$&dc"
foreach k 1 3 5 7 9 11 13
  let fk = $k*1e5
  let vs = vo*sin(2*pi*fk*time)
  let vc = vo*cos(2*pi*fk*time)
  meas tran as avg vs from=3u to=13u
  meas tran ac avg vc from=3u to=13u
  echo "am $tag run=lines f=$&fk s=$&as c=$&ac"
end
destroy $curplot
alterparam am=0
alterparam amp=1m

* search the per-device conductance that gives the design R_in, as sweep.sp does
let g0 = ($gn0v + $gp0v)/2
set gval = $&g0
set done = 0
set iters = 0
repeat 6
  setplot $dcplot
  meas dc vn when gn=$gval
  meas dc vp when gp=$gval
  let lnline = $vcm + vn
  let lpline = $vcm - vp
  set vgs_nv = $&vn
  set vsg_pv = $&vp
  set lnv = $&lnline
  set lpv = $&lpline
  alterparam vgn=$lnv
  alterparam vgp=$lpv
  reset
  tran 0.05n 0.4u 0 0.05n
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
  let err = rin/$target - 1
  let gnext = $gval*rin/$target
  set rinv = $&rin
  set cinv = $&cin
  set cnodev = $&cnode
  set gprev = $gval
  set gval = $&gnext
  let count = $iters + 1
  set iters = $&count
  if abs(err) < 0.003
    set done = 1
  end
  destroy $curplot
  if $done = 1
    break
  end
end
echo "aimed $tag converged=$done iters=$iters g=$gprev vgs_n=$vgs_nv vsg_p=$vsg_pv rin=$rinv cin=$cinv cnode=$cnodev"

* AM response at the found lines
alterparam amp=10m
alterparam am=0.8m
reset
tran 0.2n 13u 0 0.2n
let vo = v(c4)-v(c0)
meas tran dc avg vo from=3u to=13u
echo "amdc $tag run=aimed m=0.08 dc=$&dc"
foreach k 1 3 5 7 9 11 13
  let fk = $k*1e5
  let vs = vo*sin(2*pi*fk*time)
  let vc = vo*cos(2*pi*fk*time)
  meas tran as avg vs from=3u to=13u
  meas tran ac avg vc from=3u to=13u
  echo "am $tag run=aimed f=$&fk s=$&as c=$&ac"
end
destroy $curplot
echo "job done"
.endc
.end
