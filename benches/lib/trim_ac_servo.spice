* kaskade-sdm small-signal harness of the trim bench with V1 held by a DC servo, for mismatch samples
.include $ROOT/blocks/kaskade_afe.spice

.param vref=0.5 vcmo_r=100k vcmo_c=1n

* supplies through their source resistance
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 1
vddd vddd_src 0 {vdd}
rddd vddd_src vddd 1
cdda vdda 0 100p
cddd vddd 0 100p

* reference and the permitted VCMO load
vref vref_src 0 {vref}
rref vref_src vref 1k
rcmo vcmo 0 {vcmo_r}
ccmo vcmo 0 {vcmo_c}

* differential AC input at VCMO, 1 kohm per side, on top of a DC servo
* With mismatch, int1's offset times its DC gain drives the open outputs to a rail, so a bench servo feeds -V1
* back to the input and holds V1 near the offset. The transfer is read at the input pins, so the servo's own AC
* share drops out of it. A servo gain of 1000 left the operating point at a false solution with the inputs at
* hundreds of volts, so it stays at 1.
gservo 0 servo xafe.out1p xafe.out1n 1m
rservo servo 0 1k
cservo servo 0 1
eservo vind_dc 0 0 servo 1
vvin vind vind_dc dc 0 ac 1
ecmp vinp_drv vcmo vind 0 0.5
rinp vinp_drv vinp 1k
ecmn vinn_drv vcmo vind 0 -0.5
rinn vinn_drv vinn 1k
cinp vinp 0 1p
cinn vinn 0 1p

* control pins as kaskade_ctrl leaves them once int1 is released in trim mode, clock stopped low
vclk clk_src 0 0
rclk clk_src clk 50
vrst1 rst1 0 0
vrst2 rst2 0 {vdd}
vtrimen trimen 0 {vdd}
vtrst trst 0 0
vdir dir 0 0
vbyp byp 0 0

* code pins
vtc0 tc0 0 {vdd*(code - 2*floor(code/2))}
vtc1 tc1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtc2 tc2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtc3 tc3 0 {vdd*floor(code/8)}

* the macro, DOUT loaded by a flop input of the decimator
xafe vinp vinn vref vcmo clk rst1 rst2 trimen trst dir byp tc0 tc1 tc2 tc3 dout vdda vddd 0 kaskade_afe
cdout dout 0 5f
