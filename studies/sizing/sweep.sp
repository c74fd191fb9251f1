sizing sweep: corner @CORNER@, L @L@ um, Wn @WN@ um, Wp @WP@ um
.include @HERE@/corners/@CORNER@.spice
.include @HERE@/mixer.cir
.include @HERE@/tone.cir
.include @HERE@/probe.cir
.option reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
set noaskquit
alterparam l=@L@
alterparam wn=@WN@
alterparam wp=@WP@
let vt = 8.617333e-5*(@TEMP@+273.15)
let vcm = @VDD@/2
set vt = $&vt
set vcm = $&vcm
let nstages = 4
let period = 1/434e6
let trf = 0.4e-6
let tfrom = trf - 87*period
set tfrom = $&tfrom

foreach fb @FB@
  alterparam fb=$fb
  reset

  * conductance per device against drive, drain 1 mV off the source
  dc vdrive -0.4 1.0 2m
  let gn = abs(i(vdn))/1m
  let gp = abs(i(vdp))/1m
  set dcplot = $curplot

  * first guess: no divider
  let g0 = 1/(nstages*37e3)
  set gval = $&g0

  foreach cx @CX@
    alterparam cx=$cx
    foreach target 37e3 55e3

      * search the per-device conductance that gives the target R_in
      set done = 0
      set iters = 0
      repeat 6
        setplot $dcplot
        meas dc vn when gn=$gval
        meas dc vp when gp=$gval
        let lnline = $vcm + vn
        let lpline = $vcm - vp
        set vgs_n = $&vn
        set vsg_p = $&vp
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
        meas tran pav avg p from=$tfrom to=0.4u
        meas tran qav avg pq from=$tfrom to=0.4u
        let rin = 1e-6/(2*pav)
        let cin = 2*qav/(1e-3*2*pi*434e6)
        let ipw = i(vpw)[0]
        let inw = i(vnw)[0]
        let ivcm = i(vcm)[0]
        let err = rin/$target - 1
        let gnext = $gval*rin/$target
        set rinv = $&rin
        set cinv = $&cin
        set ipwv = $&ipw
        set inwv = $&inw
        set ivcmv = $&ivcm
        set gprev = $gval
        set gval = $&gnext
        let count = $iters + 1
        set iters = $&count
        let qx = cos(2*pi*434e6*time)*i(vx)
        meas tran qxav avg qx from=$tfrom to=0.4u
        let cnode = -2*qxav/(0.5e-3*2*pi*434e6)
        set cnodev = $&cnode
        if abs(err) < 0.003
          set done = 1
        end
        destroy $curplot
        if $done = 1
          break
        end
      end

      * slope factors at the found drive
      setplot $dcplot
      let g2 = 1.1*$gprev
      meas dc vn2 when gn=$&g2
      meas dc vp2 when gp=$&g2
      let nn = (vn2 - $vgs_n)/($vt*ln(1.1))
      let np = (vp2 - $vsg_p)/($vt*ln(1.1))
      set nnv = $&nn
      set npv = $&np

      echo "point corner=@CORNER@ l=@L@ wn=@WN@ wp=@WP@ fb=$fb cx=$cx target=$target converged=$done iters=$iters g=$gprev vgs_n=$vgs_n vsg_p=$vsg_p rin=$rinv cin=$cinv ipw=$ipwv inw=$inwv ivcm=$ivcmv nn=$nnv np=$npv cnode=$cnodev"

      * conversion at the 37 kOhm lines
      if $target = 37e3
        set g37 = $gprev
        alterparam amp=10m
        reset
        tran 0.2n 4u 0 0.2n
        let vo = v(c4)-v(c0)
        meas tran va avg vo from=3u to=3.5u
        meas tran vb avg vo from=3.5u to=4u
        let ked = vb/(0.01*0.01/2)
        let drift = (vb-va)/vb
        set kedv = $&ked
        set driftv = $&drift
        destroy $curplot
        alterparam amp=1m
        let g55 = $g37*37/55
        set gval = $&g55
        echo "conv corner=@CORNER@ l=@L@ wn=@WN@ wp=@WP@ fb=$fb cx=$cx ked=$kedv drift=$driftv"
      end
    end
    set gval = $g37
  end
end
echo "job done"
.endc
.end
