* kaskade-sdm core for the offset bench: sdm_bias, sdm_int1 loaded by sdm_int2 and the comparator's mux, sdm_dac1
* The deck sets code and drives vsig (differential input), d_in and db_in (DAC data) and rst1_in.

.param vref=0.5 vcm_in=0.65 vcmo_r=100k vcmo_c=10n

* supply, reference, trim code
vdda vdda 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k
rcmo vcmo 0 {vcmo_r}
ccmo vcmo 0 {vcmo_c}
vtc0 tc0 0 {vdd*(code - 2*floor(code/2))}
vtc1 tc1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtc2 tc2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtc3 tc3 0 {vdd*floor(code/8)}

* differential input about the input common mode, 1 kohm per side
vcm vcm_src 0 {vcm_in}
ep vinp_drv vcm_src vsig 0 0.5
en vinn_drv vcm_src vsig 0 -0.5
rinp vinp_drv vinp 1k
rinn vinn_drv vinn 1k
cinp vinp 0 1p
cinn vinn 0 1p

* logic through kit buffers
xbd d d_in vdda 0 sg13g2_buf_1
xbdb db db_in vdda 0 sg13g2_buf_1
xbrst rst1 rst1_in vdda 0 sg13g2_buf_1
vbyp byp 0 0
vtrim trimen 0 0
vtrst trst 0 0
vdir dir 0 0
vrst2 rst2 0 {vdd}
vclk clk 0 0

* the core and its loads
xbias vref tc0 tc1 tc2 tc3 vds vds2 vs vocm vth vtl vcmo vbn1 vbn2 ib1 ib2 vdda 0 sdm_bias
xint1 vinp vinn out1p out1n vds vs vocm vth vtl rst1 trst dir ib1 vdda 0 sdm_int1
xint2 out1p out1n out2p out2n vds2 vocm rst2 ib2 vdda 0 sdm_int2
xcomp clk rst1 out2p out2n out1p out1n trimen q qb vdda 0 sdm_comp
xdac1 out1p out1n d db trimen byp vbn1 vdda 0 sdm_dac1
xdac2 out2p out2n d db trimen byp vbn2 vdda 0 sdm_dac2

* estimated wire loads
cw1p out1p 0 15f
cw1n out1n 0 15f
