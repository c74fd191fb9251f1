* the nf form with the junctions of the m form: the fingers' areas and perimeters summed;
* written out in fw, because {mn*ad} in as= would read the ad just set on the same line
.subckt nform d g s b
xd d g s b sky130_fd_pr__nfet_01v8_lvt w={wn} l={l} nf={mn} mult=1
+ ad={mn*0.14*fw} as={mn*0.14*fw} pd={mn*(0.28+fw)} ps={mn*(0.28+fw)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0
.ends
.subckt pform d g s b
xd d g s b sky130_fd_pr__pfet_01v8_lvt w={wp} l={l} nf={mp} mult=1
+ ad={mp*0.14*fw} as={mp*0.14*fw} pd={mp*(0.28+fw)} ps={mp*(0.28+fw)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0
.ends
