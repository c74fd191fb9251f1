* four-stage self-mixer with the layout's losses as explicit elements, for the sizing study only
* mixer.cir with: a series R in each device's gate and X lead and wiring C on its ports (the pair's
* RF form), the MIM arrays' plate parasitics with X and gate nodes on the top plates, R_B as a
* ladder of res_xhigh_po units (or ideal), and a routing allowance. Values come from run.param,
* which layout.py writes from results/losses.csv; every loss at zero gives the bare deck.
* run.param, included before this file, sets every size, bias and loss: wn wp fw l cx cg vcm
* fbp fbn, the pair's rgn rgp rxn rxp cgn cgp cxn cxp csn csp, the arrays' xct xcb xctb xcbb xctx
* xctt and gct ... gctt, the route's rrin rrx rrg crx crg crc, and the ladder's rbu (um per unit)
.param rb=1meg vgn=0.49 vgp=0.012 amp=1m fin=434meg inj=0
.param mn={wn/fw} mp={wp/fw} ad={0.14*fw} pd={0.28+fw}
.param sx={sqrt(cx/2e-15)-0.15} sg={sqrt(cg/2e-15)-0.15}
* losses, per device of a pair: gate and X lead series R; gate, X and S port wiring C.
* Per array: top and bottom plate to substrate, top to own bottom, bottom to bottom, top to the
* other bottom, top to top. Route: input, X and gate series R; X, gate and chain node C.

.subckt stage a b rfp rfn gnp gnn gpp gpn pw nw
* C_X pair array: TA xpc, BA rfp, TB xnc, BB rfn
xcxp xpc rfp sky130_fd_pr__cap_mim_m3_1 w={sx} l={sx}
xcxn xnc rfn sky130_fd_pr__cap_mim_m3_1 w={sx} l={sx}
cxt1 xpc 0 {xct}
cxt2 xnc 0 {xct}
cxb1 rfp 0 {xcb}
cxb2 rfn 0 {xcb}
cxtb1 xpc rfp {xctb}
cxtb2 xnc rfn {xctb}
cxbb rfp rfn {xcbb}
cxtx1 xpc rfn {xctx}
cxtx2 xnc rfp {xctx}
cxtt xpc xnc {xctt}
* X route from the array to the pairs
rrxp xpc xp {rrx}
rrxn xnc xn {rrx}
crxp xp 0 {crx}
crxn xn 0 {crx}
* NMOS pair: S = a, DA = xn, DB = xp
rg1 gnp g1 {rgn}
rg2 gnn g2 {rgn}
rx1 xn x1 {rxn}
rx2 xp x2 {rxn}
xt1 a g1 x1 pw sky130_fd_pr__nfet_01v8_lvt w={fw} l={l} m={mn} mult={mn} ad={ad} as={ad} pd={pd} ps={pd}
xt2 a g2 x2 pw sky130_fd_pr__nfet_01v8_lvt w={fw} l={l} m={mn} mult={mn} ad={ad} as={ad} pd={pd} ps={pd}
cg1 gnp 0 {cgn}
cg2 gnn 0 {cgn}
cx1 xn 0 {cxn}
cx2 xp 0 {cxn}
cs1 a 0 {csn}
* PMOS pair: S = b
rg3 gpp g3 {rgp}
rg4 gpn g4 {rgp}
rx3 xn x3 {rxp}
rx4 xp x4 {rxp}
xt3 b g3 x3 nw sky130_fd_pr__pfet_01v8_lvt w={fw} l={l} m={mp} mult={mp} ad={ad} as={ad} pd={pd} ps={pd}
xt4 b g4 x4 nw sky130_fd_pr__pfet_01v8_lvt w={fw} l={l} m={mp} mult={mp} ad={ad} as={ad} pd={pd} ps={pd}
cg3 gpp 0 {cgp}
cg4 gpn 0 {cgp}
cx3 xn 0 {cxp}
cx4 xp 0 {cxp}
cs3 b 0 {csp}
.ends

* C_G pair arrays: N gates (TA gnpc, TB gnnc), P gates (TA gppc, TB gpnc), bottoms on the inputs
.subckt gates tp tn bp bn
xcgp tp bp sky130_fd_pr__cap_mim_m3_1 w={sg} l={sg}
xcgn tn bn sky130_fd_pr__cap_mim_m3_1 w={sg} l={sg}
cgt1 tp 0 {gct}
cgt2 tn 0 {gct}
cgb1 bp 0 {gcb}
cgb2 bn 0 {gcb}
cgtb1 tp bp {gctb}
cgtb2 tn bn {gctb}
cgbb bp bn {gcbb}
cgtx1 tp bn {gctx}
cgtx2 tn bp {gctx}
cgtt tp tn {gctt}
.ends

* R_B: ideal, or a ladder of res_xhigh_po units at 0.35 um, each unit linear with the kit's law
* (models_resistors.spice): two heads and the body at the res corner's sheet and head factor,
* and the poly-to-field capacitance at the cap corner, half at each end. No temperature term:
* ngspice leaves the kit's tc1 and tc2 off its body resistor, whose value is an expression of
* node voltages, so the kit's unit reads the sheet's ratio alone at 85 C as at 27 C.
.param rbw={0.35-0.056-0.0672*(0.69-0.35)}
.param rbbody={sw_sky130_fd_pr__res_xhigh_po_rs*(rbu-0.0592)/rbw}
.param rbhead={2*188.2/(rbw+1.41)*sw_poly_head_res}
.param rbcap={(rbu+2.08)*(0.35-0.056)*1.06e-4*1e-12*sw_fox_poly_cap}
.subckt rbi g line
r1 g line {rb}
.ends
.subckt rbunit a b
rh a m {rbhead}
rb m b {rbbody}
ca a 0 {rbcap/2}
cb b 0 {rbcap/2}
.ends
.subckt rbl g line
xu1 g n1 rbunit
xu2 n1 n2 rbunit
xu3 n2 n3 rbunit
xu4 n3 n4 rbunit
xu5 n4 n5 rbunit
xu6 n5 n6 rbunit
xu7 n6 n7 rbunit
xu8 n7 line rbunit
.ends

* bias lines and wells: p-well at VCM + fbp, n-well at VCM - fbn
vcm c2 0 {vcm}
vpw pw c2 {fbp}
vnw c2 nw {fbn}
vgn ln 0 {vgn}
vgp lp 0 {vgp}

* input route: the drive sits on rfp and rfn, the mixer on rfpi and rfni
rrinp rfp rfpi {rrin}
rrinn rfn rfni {rrin}

* gate coupling, gate route and bias
xcgn gnpc gnnc rfpi rfni gates
xcgp gppc gpnc rfpi rfni gates
rrg1 gnpc gnp {rrg}
rrg2 gnnc gnn {rrg}
rrg3 gppc gpp {rrg}
rrg4 gpnc gpn {rrg}
crg1 gnp 0 {crg}
crg2 gnn 0 {crg}
crg3 gpp 0 {crg}
crg4 gpn 0 {crg}
xrb1 gnp ln @RB@
xrb2 gnn ln @RB@
xrb3 gpp lp @RB@
xrb4 gpn lp @RB@

* chain from OUTN (c0) to OUTP (c4), held at its middle
x1 c0 c1 rfpi rfni gnp gnn gpp gpn pw nw stage
x2 c1 c2 rfpi rfni gnp gnn gpp gpn pw nw stage
x3 c2 c3 rfpi rfni gnp gnn gpp gpn pw nw stage
x4 c3 c4 rfpi rfni gnp gnn gpp gpn pw nw stage
crc1 c1 0 {crc}
crc2 c2 0 {crc}
crc3 c3 0 {crc}
cl0 c0 0 100f
cl4 c4 0 100f
iinj c0 c4 {inj}

* one device of each type for the drive, source at VCM, drain 1 mV off, body as its well
vsn sn 0 {vcm}
vdn dn sn 1m
vbn bn sn {fbp}
xpn dn gtn sn bn sky130_fd_pr__nfet_01v8_lvt w={fw} l={l} m={mn} mult={mn} ad={ad} as={ad} pd={pd} ps={pd}
vsp sp 0 {vcm}
vdp sp dp 1m
vbp sp bp {fbn}
xpp dp gtp sp bp sky130_fd_pr__pfet_01v8_lvt w={fw} l={l} m={mp} mult={mp} ad={ad} as={ad} pd={pd} ps={pd}
vdrive drive 0 0
egn gtn sn drive 0 1
egp sp gtp drive 0 1

* X-node capacitance: one X node with its two devices through their leads, its wiring and route
vx xq 0 dc {vcm} sin({vcm} 0.5m {fin})
rqn xq q1 {rxn}
rqp xq q3 {rxp}
xqn c2 ln q1 pw sky130_fd_pr__nfet_01v8_lvt w={fw} l={l} m={mn} mult={mn} ad={ad} as={ad} pd={pd} ps={pd}
xqp c2 lp q3 nw sky130_fd_pr__pfet_01v8_lvt w={fw} l={l} m={mp} mult={mp} ad={ad} as={ad} pd={pd} ps={pd}
cq xq 0 {cxn+cxp+crx}
