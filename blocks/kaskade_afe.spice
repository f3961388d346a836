* kaskade_afe: analog front end of kaskade-sdm, wiring only
.subckt kaskade_afe VINP VINN VREF VCMO CLK RST1 RST2 TRIM_EN TRST DIR BYP TC0 TC1 TC2 TC3 DOUT VDDA VDDD VSS

* logic entry, kit buffers on the digital supply
xbclk clk_a CLK VDDD VSS sg13g2_buf_1
xbrst1 rst1_a RST1 VDDD VSS sg13g2_buf_1
xbrst2 rst2_a RST2 VDDD VSS sg13g2_buf_1
xbtrim trim_a TRIM_EN VDDD VSS sg13g2_buf_1
xbtrst trst_a TRST VDDD VSS sg13g2_buf_1
xbdir dir_a DIR VDDD VSS sg13g2_buf_1
xbbyp byp_a BYP VDDD VSS sg13g2_buf_1
xbtc0 tc0_a TC0 VDDD VSS sg13g2_buf_1
xbtc1 tc1_a TC1 VDDD VSS sg13g2_buf_1
xbtc2 tc2_a TC2 VDDD VSS sg13g2_buf_1
xbtc3 tc3_a TC3 VDDD VSS sg13g2_buf_1

* bias and references
xbias VREF tc0_a tc1_a tc2_a tc3_a vds vds2 vs vocm vth vtl VCMO vbn1 vbn2 ib1 ib2 VDDA VSS sdm_bias

* loop
xint1 VINP VINN out1p out1n vds vs vocm vth vtl rst1_a trst_a dir_a ib1 VDDA VSS sdm_int1
xint2 out1p out1n out2p out2n vds2 vocm rst2_a ib2 VDDA VSS sdm_int2
xcomp clk_a rst1_a out2p out2n out1p out1n trim_a q qb VDDA VSS sdm_comp
xdac1 out1p out1n q qb trim_a byp_a vbn1 VDDA VSS sdm_dac1
xdac2 out2p out2n q qb trim_a byp_a vbn2 VDDA VSS sdm_dac2

* bitstream out
xbdout DOUT q VDDD VSS sg13g2_buf_1

* estimated wire loads
cw1p out1p VSS 15f
cw1n out1n VSS 15f
cw2p out2p VSS 10f
cw2n out2n VSS 10f
cwq q VSS 10f
cwqb qb VSS 10f
cwclk clk_a VSS 10f
cwvds vds VSS 10f
cwvds2 vds2 VSS 10f
cwvs vs VSS 10f
cwocm vocm VSS 15f
cwbn1 vbn1 VSS 5f
cwbn2 vbn2 VSS 5f
* logic nets from the entry buffers across the macro, each to two or three blocks
cwrst1 rst1_a VSS 10f
cwrst2 rst2_a VSS 5f
cwtrim trim_a VSS 10f
cwtrst trst_a VSS 5f
cwdir dir_a VSS 5f
cwbyp byp_a VSS 10f
cwtc0 tc0_a VSS 5f
cwtc1 tc1_a VSS 5f
cwtc2 tc2_a VSS 5f
cwtc3 tc3_a VSS 5f
.ends kaskade_afe
