* Loop blocks wired as in kaskade_afe, normal mode, clock stopped, DAC data held high, vin_fs and code set by the caller
.param vref=0.5

* supply, reference and the permitted VCMO load
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k
rcmo vcmo vdd 100k
ccmo vcmo 0 1n
vlow low_src 0 0
rlow low_src low 1k

* code pins
.include $ROOT/benches/lib/code_pins.spice
rtc0 tc0_pin tc0 1k
rtc1 tc1_pin tc1 1k
rtc2 tc2_pin tc2 1k
rtc3 tc3_pin tc3 1k

* input driver: common mode from VCMO, differential vin_fs of VREF, 1 kohm per side
vind vind 0 {vin_fs*vref}
ecmp vinp_drv vcmo vind 0 0.5
rinp vinp_drv vinp 1k
ecmn vinn_drv vcmo vind 0 -0.5
rinn vinn_drv vinn 1k
cinp vinp 0 1p
cinn vinn 0 1p

* DAC data from the comparator's latch, held at D high
vd d_src 0 {vdd}
rd d_src q 1k
rdb low qb 1k

* the loop blocks
xbias vref tc0 tc1 tc2 tc3 vds vds2 vs vocm vth vtl vcmo vbn1 vbn2 ib1 ib2 vdd 0 sdm_bias
xint1 vinp vinn out1p out1n vds vs vocm vth vtl low low low ib1 vdd 0 sdm_int1
xint2 out1p out1n out2p out2n vds2 vocm low ib2 vdd 0 sdm_int2
xcomp low low out2p out2n out1p out1n low cq cqb vdd 0 sdm_comp
xdac1 out1p out1n q qb low low vbn1 vdd 0 sdm_dac1
xdac2 out2p out2n q qb low low vbn2 vdd 0 sdm_dac2

* Each integrator's outputs are held together, with their common mode free, because with the DAC held the
* DC test's input would otherwise drive them to a rail.
vhold1 out1p out1n 0
vhold2 out2p out2n 0

* estimated wire loads, as in kaskade_afe
cw1p out1p 0 15f
cw1n out1n 0 15f
cw2p out2p 0 10f
cw2n out2n 0 10f
cwq q 0 10f
cwqb qb 0 10f
cwvds vds 0 10f
cwvds2 vds2 0 10f
cwvs vs 0 10f
cwocm vocm 0 15f
cwbn1 vbn1 0 5f
cwbn2 vbn2 0 5f
