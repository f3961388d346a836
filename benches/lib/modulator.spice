* kaskade-sdm whole-modulator harness, driven by vind, rstn, trim, tdir and tc0_pin to tc3_pin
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

* input driver: common mode from VCMO, differential from the deck, 1 kohm per side
ecmp vinp_drv vcmo vind 0 0.5
rinp vinp_drv vinp 1k
ecmn vinn_drv vcmo vind 0 -0.5
rinn vinn_drv vinn 1k
cinp vinp 0 1p
cinn vinn 0 1p

* clock, rising edges at (n + 1/2) tclk so that bits are read at n tclk
* The source switches in 100 ps and the kit buffer in kaskade_afe shapes the edge, because a kit gate fed by a
* slow source ramp made ngspice stop with 'timestep too small' at slow_cold.
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 50

* control logic in Icarus
* adc_bridge with in_low = in_high, because an X between them made posedge fire twice per clock
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kaskade_ctrl.vvp"]
abin [clk rstn trim tdir tc3_pin tc2_pin tc1_pin tc0_pin] [d_clk d_rstn d_trim d_tdir d_tc3 d_tc2 d_tc1 d_tc0] ctrl_in
actrl [d_clk d_rstn d_trim d_tdir d_tc3 d_tc2 d_tc1 d_tc0] [d_rst1 d_rst2 d_trimen d_trst d_dir d_byp d_tco3 d_tco2 d_tco1 d_tco0] ctrl_vlog
about [d_rst1 d_rst2 d_trimen d_trst d_dir d_byp d_tco3 d_tco2 d_tco1 d_tco0] [rst1 rst2 trimen trst dir byp tco3 tco2 tco1 tco0] ctrl_out

* the macro
xafe vinp vinn vref vcmo clk rst1 rst2 trimen trst dir byp tco0 tco1 tco2 tco3 dout vdda vddd 0 kaskade_afe
