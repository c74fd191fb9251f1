* one device of each type at the mixer's size, source at VCM, drain 1 mV off, wells as the mixer's
vsn sn 0 {vcm}
vdn dn sn 1m
vbn bn sn {fb}
xpn dn gtn sn bn sky130_fd_pr__nfet_01v8_lvt w={fw} l={l} m={mn} mult={mn} ad={ad} as={ad} pd={pd} ps={pd}
vsp sp 0 {vcm}
vdp sp dp 1m
vbp sp bp {fb}
xpp dp gtp sp bp sky130_fd_pr__pfet_01v8_lvt w={fw} l={l} m={mp} mult={mp} ad={ad} as={ad} pd={pd} ps={pd}
vdrive drive 0 0
egn gtn sn drive 0 1
egp sp gtp drive 0 1

* X-node capacitance: one X node with its two devices, gates on the lines
vx xq 0 dc {vcm} sin({vcm} 0.5m {fin})
xqn c2 ln xq pw sky130_fd_pr__nfet_01v8_lvt w={fw} l={l} m={mn} mult={mn} ad={ad} as={ad} pd={pd} ps={pd}
xqp c2 lp xq nw sky130_fd_pr__pfet_01v8_lvt w={fw} l={l} m={mp} mult={mp} ad={ad} as={ad} pd={pd} ps={pd}
