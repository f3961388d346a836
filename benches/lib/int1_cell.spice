* int1 alone on sdm_bias, its input VCMO + v(vind) and VCMO - v(vind), its outputs held at V_OCM

* supply, reference, trim code
vdda vdda 0 {vdd}
vref vref_src 0 0.5
rref vref_src vref 1k
vtc0 tc0 0 0
vtc1 tc1 0 0
vtc2 tc2 0 0
vtc3 tc3 0 0
rcmo vcmo 0 100k
ccmo vcmo 0 1n

* bias with its integrator loads
xbias vref tc0 tc1 tc2 tc3 vds vds2 vs vocm vth vtl vcmo vbn1 vbn2 ib1 ib2 vdda 0 sdm_bias
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input about VCMO
binp inpref 0 v = v(vcmo) + v(vind)
binn innref 0 v = v(vcmo) - v(vind)
rinp inpref vinp 1k
rinn innref vinn 1k

* outputs held at V_OCM, differential current i(vhn) - i(vhp)
vlow low 0 0
rrst low rst1 1k
rtrst low trst 1k
rdir low dir 1k
xdut vinp vinn hp hn vds vs vocm vth vtl rst1 trst dir ib1 vdda 0 sdm_int1
ehp hp_src 0 vocm 0 1
vhp hp_src hp 0
ehn hn_src 0 vocm 0 1
vhn hn_src hn 0
