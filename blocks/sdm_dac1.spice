* sdm_dac1: NRZ current-steering DAC, I_DAC1 = 4.0 uA
.subckt sdm_dac1 OUTP OUTN D DB TRIM_EN BYP VBN VDD VSS

* switch drivers
xmnorp_p1 norp_m DB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnorp_p2 gp TRIM_EN norp_m VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnorp_n1 gp DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmnorp_n2 gp TRIM_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmnorn_p1 norn_m D VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnorn_p2 gn TRIM_EN norn_m VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnorn_n1 gn D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmnorn_n2 gn TRIM_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmtrim_inv1n trim_b TRIM_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmtrim_inv1p trim_b TRIM_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtrim_inv2n gt trim_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmtrim_inv2p gt trim_b VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbyp_inv1n byp_b BYP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbyp_inv1p byp_b BYP VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbyp_inv2n gb byp_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbyp_inv2p gb byp_b VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* tail bias low-pass
* Thin-oxide gate leakage (about 3 pA/um2 at 27 C, 20 pA/um2 at 85 C) keeps the corner far above the
* band, so the filter only stops noise near fs/2. The thermal noise of its resistor reaches the input
* whole below the corner, so it is 230 kohm on 21.6 pF (32 kHz) rather than 1 Mohm on a smaller cap.
* The replica's noise near fs/2 falls with the corner, which the first 5.4 pF left at 130 kHz.
xrlp VBN gf VSS rhigh w=0.5u l=85u
xmlp_bypass gf gb VBN VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclp0 gf VSS cap_cmim w=60u l=60u
xclp1 gf VSS cap_cmim w=60u l=60u
xclp2 gf VSS cap_cmim w=60u l=60u
xclp3 gf VSS cap_cmim w=60u l=60u

* degenerated tail and cascode
xmtail0 tail_d gf tail_s VSS sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtail1 tail_d gf tail_s VSS sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtail2 tail_d gf tail_s VSS sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtail3 tail_d gf tail_s VSS sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtail4 tail_d gf tail_s VSS sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtail5 tail_d gf tail_s VSS sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtail6 tail_d gf tail_s VSS sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtail7 tail_d gf tail_s VSS sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdeg tail_s VSS VSS rppd w=2u l=210u $ matches the VBN1 diode in sdm_bias
xmcas sw vcas tail_d VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* steering switches
xmswp OUTP gp sw VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide enough for a small drop at slow_cold
xmswn OUTN gn sw VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmswt VDD gt sw VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ dump in trim mode

* cascode gate
* A narrow diode over a copy of the degeneration drop leaves about 0.2 V on the tail.
xmcb_copy cb_d gf cb_s VSS sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrcb_deg0 cb_s cb_s1 VSS rppd w=1u l=210u
xrcb_deg1 cb_s1 cb_s2 VSS rppd w=1u l=210u
xrcb_deg2 cb_s2 cb_s3 VSS rppd w=1u l=210u
xrcb_deg3 cb_s3 VSS VSS rppd w=1u l=210u
xmcb_p1 cb_d cb_d VDD VDD sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcb_p2 vcas cb_d VDD VDD sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcb_diode vcas vcas cb_r VSS sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrcb0 cb_r cb_r1 VSS rppd w=1u l=210u
xrcb1 cb_r1 cb_r2 VSS rppd w=1u l=210u
xrcb2 cb_r2 cb_r3 VSS rppd w=1u l=210u
xrcb3 cb_r3 VSS VSS rppd w=1u l=210u

.ends sdm_dac1
