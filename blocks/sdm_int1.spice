* sdm_int1: first Gm-C integrator, triode transconductor with regulated drains
.subckt sdm_int1 VINP VINN OUTP OUTN VDS VS VOCM VTH VTL RST1 TRST DIR IBN VDD VSS

* bias from IBN
* unit NMOS mirror device, 1 uA at W/L 0.5
xmb0 IBN IBN VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmb1 BP IBN VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmb2 CP IBN VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* PMOS diode of two 0.5 uA units
xmbp1 BP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmbp2 BP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* mirror cascode bias, about 0.15 V across the mirror devices
xmbk BK BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmbkd BK BK VSS VSS sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* load cascode bias, low W/L leaves about 0.2 V across each load
xmcb CP CP VDD VDD sg13_lv_pmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* triode pair
* 2.92 times the first unit, so that the composite with the auxiliary pair gives g1 of 8 uS
xm1p DP VINP VSS VSS sg13_lv_nmos w=2.92u l=12u ad=0.9928p as=0.9928p pd=6.52u ps=6.52u
xm1n DN VINN VSS VSS sg13_lv_nmos w=2.92u l=12u ad=0.9928p as=0.9928p pd=6.52u ps=6.52u

* auxiliary triode pair
* Each output also draws the current of a device gated by the opposite input, with its source on V_S and its
* drain at V_S + V_DS. Nearer threshold, its cubic term cancels the main pair's at 0.32 of the main W/L, and
* it takes back about 0.31 of the main pair's g. Two 1.868/12 um devices in series give that W/L at the main
* device's width (a narrower single device moved the null by 7 mV) and 45 um2 of gate for a threshold
* mismatch of about 0.6 mV.
xm2p1 AP VINP AP_M VSS sg13_lv_nmos w=1.868u l=12u ad=0.6351p as=0.6351p pd=4.416u ps=4.416u
xm2p2 AP_M VINP VS VSS sg13_lv_nmos w=1.868u l=12u ad=0.6351p as=0.6351p pd=4.416u ps=4.416u
xm2n1 AN VINN AN_M VSS sg13_lv_nmos w=1.868u l=12u ad=0.6351p as=0.6351p pd=4.416u ps=4.416u
xm2n2 AN_M VINN VS VSS sg13_lv_nmos w=1.868u l=12u ad=0.6351p as=0.6351p pd=4.416u ps=4.416u

* drain cascodes, the P device draws from OUTN
* W/L of 1/3 at twice the current lifts GN to about 0.53 V, above the folded amplifier's NMOS cascode. A longer gate tunnels more
* into OUT and GN at fast_hot than it gains in output resistance.
xmcp OUTN GP DP VSS sg13_lv_nmos w=8u l=24u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmcn OUTP GN DN VSS sg13_lv_nmos w=8u l=24u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* regulation amplifiers, folded cascode
* A PMOS pair over an NMOS mirror left GN near 0.3 V at fast_hot, with the mirror cascode in triode and a gain of
* about 35. Folded, the pair works into NMOS sinks and GN hangs between two cascodes, for a gain above 1000.
* sink bias, one unit
xmsb BS BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsbd BS BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* regulation amplifier, P side
* Its input noise moves the main device's drain and reaches the input by g_ds,main / g_net, about 3.7,
* whatever g1, so it has four times the first cut's input gm and area.
* tail of sixteen 0.5 uA units
xmtp1 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp2 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp3 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp4 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp5 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp6 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp7 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp8 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp9 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp10 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp11 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp12 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp13 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp14 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp15 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp16 TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* input pair 288 um2 each for offset and flicker, in weak inversion
xmap1 FP1 VDS TP TP sg13_lv_pmos w=48u l=6u ad=16.32p as=16.32p pd=96.68u ps=96.68u
xmap2 FP2 DP TP TP sg13_lv_pmos w=48u l=6u ad=16.32p as=16.32p pd=96.68u ps=96.68u
* sinks of ten units, 1 uA left for each output branch
xmfp1_0 FP1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp1_1 FP1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp1_2 FP1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp1_3 FP1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp1_4 FP1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp1_5 FP1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp1_6 FP1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp1_7 FP1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp1_8 FP1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp1_9 FP1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp2_0 FP2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp2_1 FP2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp2_2 FP2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp2_3 FP2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp2_4 FP2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp2_5 FP2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp2_6 FP2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp2_7 FP2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp2_8 FP2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfp2_9 FP2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmkp1 XP BK FP1 VSS sg13_lv_nmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmkp2 GP BK FP2 VSS sg13_lv_nmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u
* cascoded PMOS mirror
xmqp1 XP CP HP1 VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmqp2 GP CP HP2 VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmqp3 XP CP HP1 VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmqp4 GP CP HP2 VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmmp1 HP1 XP VDD VDD sg13_lv_pmos w=8u l=12u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmmp2 HP2 XP VDD VDD sg13_lv_pmos w=8u l=12u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* dominant pole of the regulation loop
xcgp GP VSS cap_cmim w=60u l=60u $ crossover under 0.8 MHz, below the mirror pole on XP near 2 MHz

* regulation amplifier, N side
xmtn1 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn2 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn3 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn4 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn5 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn6 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn7 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn8 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn9 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn10 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn11 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn12 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn13 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn14 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn15 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn16 TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xman1 FN1 VDS TN TN sg13_lv_pmos w=48u l=6u ad=16.32p as=16.32p pd=96.68u ps=96.68u
xman2 FN2 DN TN TN sg13_lv_pmos w=48u l=6u ad=16.32p as=16.32p pd=96.68u ps=96.68u
xmfn1_0 FN1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn1_1 FN1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn1_2 FN1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn1_3 FN1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn1_4 FN1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn1_5 FN1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn1_6 FN1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn1_7 FN1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn1_8 FN1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn1_9 FN1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn2_0 FN2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn2_1 FN2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn2_2 FN2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn2_3 FN2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn2_4 FN2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn2_5 FN2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn2_6 FN2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn2_7 FN2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn2_8 FN2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfn2_9 FN2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmkn1 XN BK FN1 VSS sg13_lv_nmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmkn2 GN BK FN2 VSS sg13_lv_nmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmqn1 XN CP HN1 VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmqn2 GN CP HN2 VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmqn3 XN CP HN1 VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmqn4 GN CP HN2 VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmmn1 HN1 XN VDD VDD sg13_lv_pmos w=8u l=12u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmmn2 HN2 XN VDD VDD sg13_lv_pmos w=8u l=12u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcgn GN VSS cap_cmim w=60u l=60u

* auxiliary drain cascodes, the P device feeds OUTP
* Wide, because their gates sit near 0.65 V over a drain at V_S + V_DS.
xmcap OUTP GAP AP VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmcan OUTN GAN AN VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* auxiliary drain reference VSD = V_S + V_DS
* A folded amplifier holds V_DS across R2, and a copy of its current flows through the matched R1 from VSD
* into V_S. A second input pair in each auxiliary amplifier would have had to take the whole V_DS as its
* input, which switches a weak-inversion pair fully. Noise here is common to both auxiliary drains.
xmvt1 VT BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvt2 VT BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvf FV1 R2T VT VT sg13_lv_pmos w=12u l=3u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmvr FV2 VDS VT VT sg13_lv_pmos w=12u l=3u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmfv1a FV1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfv1b FV1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfv2a FV2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfv2b FV2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmkv1 XV BK FV1 VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmkv2 VO BK FV2 VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmqv1 XV CP HV1 VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmqv2 VO CP HV2 VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmmv1 HV1 XV VDD VDD sg13_lv_pmos w=4u l=12u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmmv2 HV2 XV VDD VDD sg13_lv_pmos w=4u l=12u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcvo VO VDD cap_cmim w=48u l=48u $ crossover near 0.5 MHz, below the poles on XV and R2T with the amplifier drawn compactly
xmva VA VO VDD VDD sg13_lv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvac R2T CP VA VDD sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmvb VB VO VDD VDD sg13_lv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvbc VSD CP VB VDD sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrv2 R2T VSS VSS rhigh w=1u l=160u
xrv1 VSD VS VSS rhigh w=1u l=160u

* auxiliary regulation amplifiers, folded cascodes like the main ones at half the tail
* auxiliary regulation amplifier, P side
xmtap1 TAP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtap2 TAP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmaap1 FAP1 VSD TAP TAP sg13_lv_pmos w=12u l=3u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmaap2 FAP2 AP TAP TAP sg13_lv_pmos w=12u l=3u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmfap1a FAP1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfap1b FAP1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfap2a FAP2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfap2b FAP2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmkap1 XAP BK FAP1 VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmkap2 GAP BK FAP2 VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmqap1 XAP CP HAP1 VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmqap2 GAP CP HAP2 VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmmap1 HAP1 XAP VDD VDD sg13_lv_pmos w=4u l=12u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmmap2 HAP2 XAP VDD VDD sg13_lv_pmos w=4u l=12u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcgap GAP VSS cap_cmim w=38u l=38u

* auxiliary regulation amplifier, N side
xmtan1 TAN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtan2 TAN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmaan1 FAN1 VSD TAN TAN sg13_lv_pmos w=12u l=3u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmaan2 FAN2 AN TAN TAN sg13_lv_pmos w=12u l=3u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmfan1a FAN1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfan1b FAN1 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfan2a FAN2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfan2b FAN2 BS VSS VSS sg13_lv_nmos w=4u l=24u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmkan1 XAN BK FAN1 VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmkan2 GAN BK FAN2 VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmqan1 XAN CP HAN1 VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmqan2 GAN CP HAN2 VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmman1 HAN1 XAN VDD VDD sg13_lv_pmos w=4u l=12u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmman2 HAN2 XAN VDD VDD sg13_lv_pmos w=4u l=12u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcgan GAN VSS cap_cmim w=38u l=38u

* cascoded PMOS loads, gates driven by the CMFB
* They carry the DAC common mode, so their noise is large against g1. L of 18 um against flicker at W/L
* 8 for a lower gm. The composite cell raised their current from 2.5 to 3.5 uA, which at 48 um and with
* one cascode left each load 0.20 V at slow_cold, near its knee, and tripled the load's output conductance.
* The cascodes are four units each, since a single wide device sits higher in this model.
xmlp LP Z VDD VDD sg13_lv_pmos w=144u l=18u ad=48.96p as=48.96p pd=288.68u ps=288.68u $ twice the first at 8 uS
xmln LN Z VDD VDD sg13_lv_pmos w=144u l=18u ad=48.96p as=48.96p pd=288.68u ps=288.68u
xmlkp1 OUTP CP LP VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmlkp2 OUTP CP LP VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmlkp3 OUTP CP LP VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmlkp4 OUTP CP LP VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmlkn1 OUTN CP LN VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmlkn2 OUTN CP LN VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmlkn3 OUTN CP LN VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmlkn4 OUTN CP LN VDD sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u

* CMFB cascode bias
* replica of the reference branch sets its drains near 40 mV
xmrb VBC BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmbc VBC VBC CB VSS sg13_lv_nmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmq1 CB VOCM VSS VSS sg13_lv_nmos w=0.2u l=4u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmq2 CB VOCM VSS VSS sg13_lv_nmos w=0.2u l=4u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* CMFB sense branch
* Small gates, since their tunnelling current loads the outputs at fast_hot. The W/L of 1/20 holds the drains
* near 60 mV, in triode at slow_cold.
xmsp CS OUTP VSS VSS sg13_lv_nmos w=0.2u l=4u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmsn CS OUTN VSS VSS sg13_lv_nmos w=0.2u l=4u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmcs YS VBC CS VSS sg13_lv_nmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmps YS YS VDD VDD sg13_lv_pmos w=8u l=6u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* CMFB reference branch
xmrp CR VOCM VSS VSS sg13_lv_nmos w=0.2u l=4u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmrn CR VOCM VSS VSS sg13_lv_nmos w=0.2u l=4u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmcr Z VBC CR VSS sg13_lv_nmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmpr Z YS VDD VDD sg13_lv_pmos w=8u l=6u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* CMFB Miller compensation, one half to each output
* The two in series through Z add half of one, about 0.39 pF, to the differential capacitance, taken
* out of C1. They are twice the first size, because the long loads put about 8 pF on Z.
xczp Z OUTP cap_cmim w=22.6u l=22.6u
xczn Z OUTN cap_cmim w=22.6u l=22.6u

* C1, two halves with opposite plates, so that each output sees the same bottom-plate capacitance
xc1a OUTP OUTN cap_cmim w=100.44u l=100.44u $ twice the first at 8 uS, 31.3 pF in all
xc1b OUTN OUTP cap_cmim w=100.44u l=100.44u

* control complements
xirb RST1B RST1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xirt RST1B RST1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xidb DIRB DIR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xidt DIRB DIR VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ENA = TRST and not DIR, ENB = TRST and DIR
xnab1 ENAB TRST NA VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnab2 NA DIRB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpab1 ENAB TRST VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpab2 ENAB DIRB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xiab ENA ENAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xiat ENA ENAB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnbb1 ENBB TRST NB VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnbb2 NB DIR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpbb1 ENBB TRST VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpbb2 ENBB DIR VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xibb ENB ENBB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xibt ENB ENBB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset and trim-start switches
* L of 0.3 um keeps the off leakage well under the load conductance at fast_hot
xsrn OUTP RST1 OUTN VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsrp OUTP RST1B OUTN VDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs1n OUTP ENA VTL VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs1p OUTP ENAB VTL VDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs2n OUTN ENA VTH VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2p OUTN ENAB VTH VDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs3n OUTP ENB VTH VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs3p OUTP ENBB VTH VDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs4n OUTN ENB VTL VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs4p OUTN ENBB VTL VDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends sdm_int1
