* m fingers, each with its own junctions, as mixer.cir and probe.cir write them
.subckt nform d g s b
xd d g s b sky130_fd_pr__nfet_01v8_lvt w={fw} l={l} m={mn} mult={mn} ad={ad} as={ad} pd={pd} ps={pd}
.ends
.subckt pform d g s b
xd d g s b sky130_fd_pr__pfet_01v8_lvt w={fw} l={l} m={mp} mult={mp} ad={ad} as={ad} pd={pd} ps={pd}
.ends
