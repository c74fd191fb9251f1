* the nf form on a copy of the kit's lvt subckts with the body resistances of rbodymod 1
* divided by nf, as m fingers in parallel have them (kit.cir, written by kit_fets.py)
.include kit.cir
.subckt nform d g s b
xd d g s b body_nfet w={wn} l={l} nf={mn} mult=1
+ ad={int((mn+1)/2)*wn/mn*0.29} as={int((mn+2)/2)*wn/mn*0.29}
+ pd={2*int((mn+1)/2)*(wn/mn+0.29)} ps={2*int((mn+2)/2)*(wn/mn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0
.ends
.subckt pform d g s b
xd d g s b body_pfet w={wp} l={l} nf={mp} mult=1
+ ad={int((mp+1)/2)*wp/mp*0.29} as={int((mp+2)/2)*wp/mp*0.29}
+ pd={2*int((mp+1)/2)*(wp/mp+0.29)} ps={2*int((mp+2)/2)*(wp/mp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0
.ends
