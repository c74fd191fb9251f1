* one instance per device with nf fingers and the total width, and nothing else: the kit's
* defaults of no junction area or perimeter and 0.14 / w squares
.subckt nform d g s b
xd d g s b sky130_fd_pr__nfet_01v8_lvt w={wn} l={l} nf={mn}
.ends
.subckt pform d g s b
xd d g s b sky130_fd_pr__pfet_01v8_lvt w={wp} l={l} nf={mp}
.ends
