* kaskade-sdm trim harness: the macro entering trim mode out of reset, driven by the parameters direction, code
* and tedge (the clock's edge time)
.include $ROOT/blocks/kaskade_afe.spice

.param tclk=781.25n vref=0.5 vcmo_r=100k vcmo_c=1n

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

* tester input at VCMO, +VREF/16 for direction 0 and -VREF/16 for direction 1, 1 kohm per side
vvin vind 0 {(1 - 2*direction)*vref/16}
ecmp vinp_drv vcmo vind 0 0.5
rinp vinp_drv vinp 1k
ecmn vinn_drv vcmo vind 0 -0.5
rinn vinn_drv vinn 1k
cinp vinp 0 1p
cinn vinn 0 1p

* clock, rising edges at (n + 1/2) tclk
vclk clk_src 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_src clk 50

* TRIM and TDIR set through the reset, which is released after two clocks
vrstn rstn_src 0 pwl(0 0 {2*tclk+tclk/4} 0 {2*tclk+tclk/4+2n} {vdd})
rrstn rstn_src rstn 1k
vtrim trim_src 0 {vdd}
rtrim trim_src trim 1k
vtdir tdir_src 0 {vdd*direction}
rtdir tdir_src tdir 1k

* code pins
vtc0 tc0_pin 0 {vdd*(code - 2*floor(code/2))}
vtc1 tc1_pin 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtc2 tc2_pin 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtc3 tc3_pin 0 {vdd*floor(code/8)}

* control logic in Icarus
* adc_bridge with in_low = in_high, because an X between them made posedge fire twice per clock
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kaskade_ctrl.vvp"]
abin [clk rstn trim tdir tc3_pin tc2_pin tc1_pin tc0_pin] [d_clk d_rstn d_trim d_tdir d_tc3 d_tc2 d_tc1 d_tc0] ctrl_in
actrl [d_clk d_rstn d_trim d_tdir d_tc3 d_tc2 d_tc1 d_tc0] [d_rst1 d_rst2 d_trimen d_trst d_dir d_byp d_tco3 d_tco2 d_tco1 d_tco0] ctrl_vlog
about [d_rst1 d_rst2 d_trimen d_trst d_dir d_byp d_tco3 d_tco2 d_tco1 d_tco0] [rst1 rst2 trimen trst dir byp tco3 tco2 tco1 tco0] ctrl_out

* the macro, DOUT loaded by a flop input of the decimator
xafe vinp vinn vref vcmo clk rst1 rst2 trimen trst dir byp tco0 tco1 tco2 tco3 dout vdda vddd 0 kaskade_afe
cdout dout 0 5f
