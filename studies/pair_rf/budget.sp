* pair RF budget: R_in at tt with a series resistance in every mixer device's gate or X lead
* The sizing study's mixer (studies/sizing/mixer.cir) with one stage cell changed: rg in series
* with each device's gate, rx in series with each device's X terminal, each type on its own. Lines of the chosen point.
.include @SIZING@/corners/tt.spice
.param wn=60 wp=90 fw=@FW@ l=0.35 cx=0.875p cg=2p rb=1meg
.param vcm=0.159 vgn={0.159+0.30422} vgp={0.159-0.12262} fb=0.1 amp=1m fin=434meg inj=0
.param mn={wn/fw} mp={wp/fw} ad={0.14*fw} pd={0.28+fw}
.param sx={sqrt(cx/2e-15)-0.15} sg={sqrt(cg/2e-15)-0.15}
.param rgn=0.001 rgp=0.001 rxn=0.001 rxp=0.001

.subckt stage a b rfp rfn gnp gnn gpp gpn pw nw
xcxp xp rfp sky130_fd_pr__cap_mim_m3_1 w={sx} l={sx}
xcxn xn rfn sky130_fd_pr__cap_mim_m3_1 w={sx} l={sx}
rg1 gnp g1 {rgn}
rg2 gnn g2 {rgn}
rg3 gpp g3 {rgp}
rg4 gpn g4 {rgp}
rx1 xn x1 {rxn}
rx2 xp x2 {rxn}
rx3 xn x3 {rxp}
rx4 xp x4 {rxp}
xt1 a g1 x1 pw sky130_fd_pr__nfet_01v8_lvt w={fw} l={l} m={mn} mult={mn} ad={ad} as={ad} pd={pd} ps={pd}
xt2 a g2 x2 pw sky130_fd_pr__nfet_01v8_lvt w={fw} l={l} m={mn} mult={mn} ad={ad} as={ad} pd={pd} ps={pd}
xt3 b g3 x3 nw sky130_fd_pr__pfet_01v8_lvt w={fw} l={l} m={mp} mult={mp} ad={ad} as={ad} pd={pd} ps={pd}
xt4 b g4 x4 nw sky130_fd_pr__pfet_01v8_lvt w={fw} l={l} m={mp} mult={mp} ad={ad} as={ad} pd={pd} ps={pd}
.ends

vcm c2 0 {vcm}
vpw pw c2 {fb}
vnw c2 nw {fb}
vgn ln 0 {vgn}
vgp lp 0 {vgp}
xcgnp gnp rfp sky130_fd_pr__cap_mim_m3_1 w={sg} l={sg}
xcgnn gnn rfn sky130_fd_pr__cap_mim_m3_1 w={sg} l={sg}
xcgpp gpp rfp sky130_fd_pr__cap_mim_m3_1 w={sg} l={sg}
xcgpn gpn rfn sky130_fd_pr__cap_mim_m3_1 w={sg} l={sg}
rgnp gnp ln {rb}
rgnn gnn ln {rb}
rgpp gpp lp {rb}
rgpn gpn lp {rb}
x1 c0 c1 rfp rfn gnp gnn gpp gpn pw nw stage
x2 c1 c2 rfp rfn gnp gnn gpp gpn pw nw stage
x3 c2 c3 rfp rfn gnp gnn gpp gpn pw nw stage
x4 c3 c4 rfp rfn gnp gnn gpp gpn pw nw stage
cl0 c0 0 100f
cl4 c4 0 100f
vrfp rfp 0 dc 0 sin(0 {amp/2} {fin})
vrfn rfn 0 dc 0 sin(0 {-amp/2} {fin})
.option reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
set noaskquit
let period = 1/434e6
let tfrom = 0.4e-6 - 87*period
set tfrom = $&tfrom
* one rf run per case: none, then @R@ Ohm in every NMOS gate, PMOS gate, NMOS X lead, PMOS X lead
alterparam rgn = 0.001
alterparam rgp = 0.001
alterparam rxn = 0.001
alterparam rxp = 0.001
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
echo "budget fw=@FW@ case=none r=@R@ rin=$&rin cin=$&cin"
destroy $curplot
alterparam rgn = @R@
alterparam rgp = 0.001
alterparam rxn = 0.001
alterparam rxp = 0.001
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
echo "budget fw=@FW@ case=gate_n r=@R@ rin=$&rin cin=$&cin"
destroy $curplot
alterparam rgn = 0.001
alterparam rgp = @R@
alterparam rxn = 0.001
alterparam rxp = 0.001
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
echo "budget fw=@FW@ case=gate_p r=@R@ rin=$&rin cin=$&cin"
destroy $curplot
alterparam rgn = 0.001
alterparam rgp = 0.001
alterparam rxn = @R@
alterparam rxp = 0.001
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
echo "budget fw=@FW@ case=x_n r=@R@ rin=$&rin cin=$&cin"
destroy $curplot
alterparam rgn = 0.001
alterparam rgp = 0.001
alterparam rxn = 0.001
alterparam rxp = @R@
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
echo "budget fw=@FW@ case=x_p r=@R@ rin=$&rin cin=$&cin"
destroy $curplot
echo "job done"
.endc
.end
