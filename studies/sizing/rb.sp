R_B ladder at @CORNER@: eight kit res_xhigh_po units against the deck's linear ladder
.include @HERE@/corners/@CORNER@.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.param rbu=@RBU@ rb=1meg
* the deck's ladder, cut from layout.cir
.include rbl.cir
xk1 a n1 0 sky130_fd_pr__res_xhigh_po w=0.35 l={rbu}
xk2 n1 n2 0 sky130_fd_pr__res_xhigh_po w=0.35 l={rbu}
xk3 n2 n3 0 sky130_fd_pr__res_xhigh_po w=0.35 l={rbu}
xk4 n3 n4 0 sky130_fd_pr__res_xhigh_po w=0.35 l={rbu}
xk5 n4 n5 0 sky130_fd_pr__res_xhigh_po w=0.35 l={rbu}
xk6 n5 n6 0 sky130_fd_pr__res_xhigh_po w=0.35 l={rbu}
xk7 n6 n7 0 sky130_fd_pr__res_xhigh_po w=0.35 l={rbu}
xk8 n7 b 0 sky130_fd_pr__res_xhigh_po w=0.35 l={rbu}
vk a 0 dc 0.301 ac 1
vkb b 0 0.3
xl c d rbl
vl c 0 dc 0.301 ac 1
vlb d 0 0.3
.control
op
let rk = 0.001/abs(i(vk))
let rl = 0.001/abs(i(vl))
echo "rbdc corner=@CORNER@ dc_kit=$&rk dc_deck=$&rl"
ac lin 1 434meg 434meg
let pk = 1/real(-i(vk))
let pl = 1/real(-i(vl))
echo "rbrf corner=@CORNER@ rf_kit=$&pk rf_deck=$&pl"
echo "job done"
.endc
.end
