* four-stage self-mixer with ideal bias lines, for the sizing study only
* C_X and C_G are kit MIM capacitors sized to their nominal value, so the cap corner applies
.param wn=60 wp=45 fw=5 l=0.35 cx=1p cg=2p rb=1meg
.param vcm={vdd/2} vgn=0.49 vgp=0.012 fb=0 amp=1m fin=434meg inj=0
.param mn={wn/fw} mp={wp/fw} ad={0.14*fw} pd={0.28+fw}
.param sx={sqrt(cx/2e-15)-0.15} sg={sqrt(cg/2e-15)-0.15}

.subckt stage a b rfp rfn gnp gnn gpp gpn pw nw
xcxp xp rfp sky130_fd_pr__cap_mim_m3_1 w={sx} l={sx}
xcxn xn rfn sky130_fd_pr__cap_mim_m3_1 w={sx} l={sx}
xt1 a gnp xn pw sky130_fd_pr__nfet_01v8_lvt w={fw} l={l} m={mn} mult={mn} ad={ad} as={ad} pd={pd} ps={pd}
xt2 a gnn xp pw sky130_fd_pr__nfet_01v8_lvt w={fw} l={l} m={mn} mult={mn} ad={ad} as={ad} pd={pd} ps={pd}
xt3 b gpp xn nw sky130_fd_pr__pfet_01v8_lvt w={fw} l={l} m={mp} mult={mp} ad={ad} as={ad} pd={pd} ps={pd}
xt4 b gpn xp nw sky130_fd_pr__pfet_01v8_lvt w={fw} l={l} m={mp} mult={mp} ad={ad} as={ad} pd={pd} ps={pd}
.ends

* bias lines and wells, forward bias fb on both wells
vcm c2 0 {vcm}
vpw pw c2 {fb}
vnw c2 nw {fb}
vgn ln 0 {vgn}
vgp lp 0 {vgp}

* gate coupling and bias
xcgnp gnp rfp sky130_fd_pr__cap_mim_m3_1 w={sg} l={sg}
xcgnn gnn rfn sky130_fd_pr__cap_mim_m3_1 w={sg} l={sg}
xcgpp gpp rfp sky130_fd_pr__cap_mim_m3_1 w={sg} l={sg}
xcgpn gpn rfn sky130_fd_pr__cap_mim_m3_1 w={sg} l={sg}
rgnp gnp ln {rb}
rgnn gnn ln {rb}
rgpp gpp lp {rb}
rgpn gpn lp {rb}

* chain from OUTN (c0) to OUTP (c4), held at its middle
x1 c0 c1 rfp rfn gnp gnn gpp gpn pw nw stage
x2 c1 c2 rfp rfn gnp gnn gpp gpn pw nw stage
x3 c2 c3 rfp rfn gnp gnn gpp gpn pw nw stage
x4 c3 c4 rfp rfn gnp gnn gpp gpn pw nw stage
cl0 c0 0 100f
cl4 c4 0 100f
iinj c0 c4 {inj}
