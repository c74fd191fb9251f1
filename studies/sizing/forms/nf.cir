* one instance per device with nf fingers and the total width, with the junctions, squares
* and LOD values that the kit's xschem symbols write
.subckt nform d g s b
xd d g s b sky130_fd_pr__nfet_01v8_lvt w={wn} l={l} nf={mn} mult=1
+ ad={int((mn+1)/2)*wn/mn*0.29} as={int((mn+2)/2)*wn/mn*0.29}
+ pd={2*int((mn+1)/2)*(wn/mn+0.29)} ps={2*int((mn+2)/2)*(wn/mn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0
.ends
.subckt pform d g s b
xd d g s b sky130_fd_pr__pfet_01v8_lvt w={wp} l={l} nf={mp} mult=1
+ ad={int((mp+1)/2)*wp/mp*0.29} as={int((mp+2)/2)*wp/mp*0.29}
+ pd={2*int((mp+1)/2)*(wp/mp+0.29)} ps={2*int((mp+2)/2)*(wp/mp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0
.ends
