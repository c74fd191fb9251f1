sizing loss budget @NAME@: corner @CORNER@, lines held
.include @HERE@/corners/@CORNER@.spice
.include run.param
.include layout.cir
.include @HERE@/drive.cir
.option reltol=1e-5 abstol=1e-15 vntol=1e-8 itl1=500 itl2=500

.control
set noaskquit
let lnline = @VCM@ + @VGSN@
let lpline = @VCM@ - @VSGP@
set lnv = $&lnline
set lpv = $&lpline
alterparam vgn=$lnv
alterparam vgp=$lpv
reset
let period = 1/434e6
let tfrom = 0.4e-6 - 87*period
set tfrom = $&tfrom
tran 0.05n 0.4u 0 0.05n
let vd = v(rfp)-v(rfn)
let id = (i(vrfn)-i(vrfp))/2
let p = vd*id
let pq = cos(2*pi*434e6*time)*id
meas tran pav avg p from=$tfrom to=0.4u
meas tran qav avg pq from=$tfrom to=0.4u
let rin = 1e-6/(2*pav)
let cin = 2*qav/(1e-3*2*pi*434e6)
echo "budget name=@NAME@ corner=@CORNER@ rin=$&rin cin=$&cin"
echo "job done"
.endc
.end
