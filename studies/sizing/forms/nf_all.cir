* the nf form with the m form's junctions and squares, the finger width in delvto and the body
* resistances divided by nf
.include kit.cir
.subckt nform d g s b
xd d g s b both_nfet w={wn} l={l} nf={mn} mult=1
+ ad={mn*0.14*fw} as={mn*0.14*fw} pd={mn*(0.28+fw)} ps={mn*(0.28+fw)}
+ nrd={0.14/(fw*mn)} nrs={0.14/(fw*mn)} sa=0 sb=0 sd=0
.ends
.subckt pform d g s b
xd d g s b both_pfet w={wp} l={l} nf={mp} mult=1
+ ad={mp*0.14*fw} as={mp*0.14*fw} pd={mp*(0.28+fw)} ps={mp*(0.28+fw)}
+ nrd={0.14/(fw*mp)} nrs={0.14/(fw*mp)} sa=0 sb=0 sd=0
.ends
