* pair ports at 434 MHz: capacitance on GA, DA and S at the rf bench's tt bias
.lib @LIB@ tt
.include @NETLIST@
.temp 27

* bias of bench/pair_rf.sh at tt, the drains dv off it
.param vcm=0.159 vgs_n=0.30422 vsg_p=0.12262 fb=0.1 nmos=@NMOS@ dv=@DV@
.param vgate={nmos ? vcm + vgs_n : vcm - vsg_p}
.param vbody={nmos ? vcm + fb : vcm - fb}
vs s 0 {vcm}
vd d 0 {vcm + dv}
vg g 0 {vgate}
vb b 0 {vbody}

* GA driven
vga x1_ga g dc 0 ac 1
vx1da x1_da d 0
vx1db x1_db d 0
vx1gb x1_gb g 0
vx1s x1_s s 0
vx1b x1_b b 0
x1 x1_da x1_db x1_ga x1_gb x1_s x1_b @CELL@

* DA driven
vda x2_da d dc 0 ac 1
vx2db x2_db d 0
vx2ga x2_ga g 0
vx2gb x2_gb g 0
vx2s x2_s s 0
vx2b x2_b b 0
x2 x2_da x2_db x2_ga x2_gb x2_s x2_b @CELL@

* S driven
vs3 x3_s s dc 0 ac 1
vx3da x3_da d 0
vx3db x3_db d 0
vx3ga x3_ga g 0
vx3gb x3_gb g 0
vx3b x3_b b 0
x3 x3_da x3_db x3_ga x3_gb x3_s x3_b @CELL@

.control
ac lin 1 434e6 434e6
* the sources' current flows into the cell as -i, so C = -Im(i) / (2 pi f)
let w = 2 * pi * 434e6
let cga = -1e15 * imag(i(vga)) / w
let cda = -1e15 * imag(i(vda)) / w
let cs = -1e15 * imag(i(vs3)) / w
echo "c_ga_ff = $&cga"
echo "c_da_ff = $&cda"
echo "c_s_ff = $&cs"
echo "ports done"
.endc
.end
