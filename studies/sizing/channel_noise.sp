channel noise of one device of each type at Vds = 0, against 4kT g
* Each device sits alone on its drain node with the source grounded, at the lines of the first
* tt point (60/45 um, L 0.35 um, C_X 1 pF). Its drain noise over 4kT is the resistance whose
* thermal noise the model gives it, to be set against 1/gds.
.include @HERE@/corners/tt.spice
vin in 0 dc 0 ac 1
vgn gn 0 0.323255
rbn in dn 1e12
xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=12 mult=12 ad=0.7 as=0.7 pd=5.28 ps=5.28
vgp gp 0 -0.174116
rbp in dp 1e12
xp dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=9 mult=9 ad=0.7 as=0.7 pd=5.28 ps=5.28
.control
set noaskquit
op
let rn = 1/@m.xn.msky130_fd_pr__nfet_01v8_lvt[gds]
let rp = 1/@m.xp.msky130_fd_pr__pfet_01v8_lvt[gds]
set rnv = $&rn
set rpv = $&rp
noise v(dn) vin dec 1 1k 10k
setplot noise1
let req = onoise_spectrum[0]^2/(4*1.380649e-23*300.15)
echo "channel device=nfet rds=$rnv rnoise=$&req"
destroy all
noise v(dp) vin dec 1 1k 10k
setplot noise1
let req = onoise_spectrum[0]^2/(4*1.380649e-23*300.15)
echo "channel device=pfet rds=$rpv rnoise=$&req"
echo "job done"
.endc
.end
