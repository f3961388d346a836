* sdm_bias: PTAT core, V_DS trim ladders, A_REF and VREF ladder, triode replica, DAC and integrator biases
.subckt sdm_bias VREF T0 T1 T2 T3 VDS VDS2 VS VOCM VTH VTL VCMO VBN1 VBN2 IB1 IB2 VDD VSS
xloops VREF T0 T1 T2 T3 VDS VDS2 VS VOCM VTH VTL VCMO VBN1 VBN2 IB1 IB2 VDD VSS y y r050 r050 VCMO da da db db
+ vsf vsf dxa dxa dxb dxb r2t r2t sdm_bias_open
.ends sdm_bias

* The same circuit with each feedback input on its own pin, so that the stability bench can inject
* into one loop at a time. sdm_bias ties every pair.
.subckt sdm_bias_open VREF T0 T1 T2 T3 VDS VDS2 VS VOCM VTH VTL VCMO VBN1 VBN2 IB1 IB2 VDD VSS
+ Y CORE_FB R050 REF_FB VCMO_FB DA RA_FB DB RB_FB VSF VS_FB DXA RXA_FB DXB RXB_FB R2T R2_FB

* PTAT core
* Weak-inversion pair 1:8 with the rppd R_P, so I_P = n U_T ln(8) / R_P, about 4 uA. The core runs at
* four times the 1 uA of its copies, because its noise reaches I_DAC1 whole through V_DS. Core devices
* are four fingers of the copies' unit, since the kit's model gives a single wide device another
* current density (28% at the PMOS unit).
* Each side of the pair has a cascode, 1:8 like the pair, so both drains sit near V(x) at every supply. With
* the drain of the eight units at V(Y), their drain-induced barrier lowering moved I_P and V_DS by +-3% over
* 1.08 to 1.32 V, and tau1 with them after the trim; the cascodes leave +-0.4%.
xmcore1 x x VSS VSS sg13_lv_nmos w=80u l=2u ng=4 ad=27.2p as=27.2p pd=162.7u ps=162.7u $ four fingers of the unit of every copy on x
xmcore2 y2 x ns VSS sg13_lv_nmos w=80u l=2u ng=4 ad=27.2p as=27.2p pd=162.7u ps=162.7u m=8 $ eight units of four fingers, the 1:8 weak-inversion ratio
xmcore1c xc xc x VSS sg13_lv_nmos w=40u l=1u ng=4 ad=13.6p as=13.6p pd=81.4u ps=81.4u $ diode cascode, its gate sets both
xmcore2c Y xc y2 VSS sg13_lv_nmos w=40u l=1u ng=4 ad=13.6p as=13.6p pd=81.4u ps=81.4u m=8 $ eight units: the gate-source step matches I_P R_P, so V(y2) - V(ns) is near V(x)
* R_P sets I_P at 4 uA with the drains held alike, 14% shorter than when the drain effect of the eight units
* added to their ln(8).
xrp ns VSS VSS rppd w=4.048u l=249.1u $ R_P, same width as the V_DS ladder so V_DS is a resistor ratio
xmcore3 Y Y VDD VDD sg13_lv_pmos w=32u l=16u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u $ four fingers of the unit of every copy on Y, long for flicker
xmcore4 xc CORE_FB VDD VDD sg13_lv_pmos w=32u l=16u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u
cwx x VSS 5f
cwxc xc VSS 5f
cwy2 y2 VSS 5f
cwy Y VSS 10f

* start-up
* The weak pull-up must stay below the sense current at fast_hot, hence L=40u.
xmstart_pull sense VSS VDD VDD sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmstart_sense sense x VSS VSS sg13_lv_nmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u m=2 $ two units
xmstart_kick Y sense x VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
cwsense sense VSS 2f

* cascode gate biases
xmpcas_sink pcas x VSS VSS sg13_lv_nmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmpcas_diode pcas pcas VDD VDD sg13_lv_pmos w=0.5u l=3u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ narrow diode leaves about 0.2 V on the mirror devices
xmncas_feed ncas Y VDD VDD sg13_lv_pmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmncas_diode ncas ncas VSS VSS sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
cwpcas pcas VSS 5f
cwncas ncas VSS 5f

* integrator bias currents
xmib1 IB1 Y VDD VDD sg13_lv_pmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmib2 IB2 Y VDD VDD sg13_lv_pmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* trim decode
xmtinv0n t0b T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmtinv0p t0b T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtinv1n t1b T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmtinv1p t1b T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtinv2n t2b T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmtinv2p t2b T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtinv3n t3b T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmtinv3p t3b T3 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VDS ladder
* Geometric taps, x0.72 times 1.0391^code of the nominal resistance.
* Four feed fingers into a quarter of the resistance. The lower tap impedance quarters the shift from
* the gate current of the regulation amplifiers on V_DS, and the uncorrelated units halve the feed's share
* of the line noise. The tap switches are 4 um wide, since their resistance adds to the tap's for that
* gate current, which grew with the amplifiers' area at 8 uS.
xmvds_feed vds_t15 Y VDD VDD sg13_lv_pmos w=32u l=16u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u
xrvds0 vds_t0 VSS VSS rppd w=4.048u l=352.11u
xrvds1 vds_t1 vds_t0 VSS rppd w=4.048u l=13.484u
xrvds2 vds_t2 vds_t1 VSS rppd w=4.048u l=14.022u
xrvds3 vds_t3 vds_t2 VSS rppd w=4.048u l=14.582u
xrvds4 vds_t4 vds_t3 VSS rppd w=4.048u l=15.164u
xrvds5 vds_t5 vds_t4 VSS rppd w=4.048u l=15.768u
xrvds6 vds_t6 vds_t5 VSS rppd w=4.048u l=16.397u
xrvds7 vds_t7 vds_t6 VSS rppd w=4.048u l=17.049u
xrvds8 vds_t8 vds_t7 VSS rppd w=4.048u l=17.727u
xrvds9 vds_t9 vds_t8 VSS rppd w=4.048u l=18.432u
xrvds10 vds_t10 vds_t9 VSS rppd w=4.048u l=19.164u
xrvds11 vds_t11 vds_t10 VSS rppd w=4.048u l=19.925u
xrvds12 vds_t12 vds_t11 VSS rppd w=4.048u l=20.716u
xrvds13 vds_t13 vds_t12 VSS rppd w=4.048u l=21.537u
xrvds14 vds_t14 vds_t13 VSS rppd w=4.048u l=22.391u
xrvds15 vds_t15 vds_t14 VSS rppd w=4.048u l=23.278u
xmvds_s0_0a vds_t0 t0b vds_m0_0 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_0b vds_t1 T0 vds_m0_0 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_1a vds_t2 t0b vds_m0_1 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_1b vds_t3 T0 vds_m0_1 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_2a vds_t4 t0b vds_m0_2 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_2b vds_t5 T0 vds_m0_2 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_3a vds_t6 t0b vds_m0_3 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_3b vds_t7 T0 vds_m0_3 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_4a vds_t8 t0b vds_m0_4 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_4b vds_t9 T0 vds_m0_4 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_5a vds_t10 t0b vds_m0_5 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_5b vds_t11 T0 vds_m0_5 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_6a vds_t12 t0b vds_m0_6 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_6b vds_t13 T0 vds_m0_6 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_7a vds_t14 t0b vds_m0_7 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s0_7b vds_t15 T0 vds_m0_7 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s1_0a vds_m0_0 t1b vds_m1_0 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s1_0b vds_m0_1 T1 vds_m1_0 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s1_1a vds_m0_2 t1b vds_m1_1 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s1_1b vds_m0_3 T1 vds_m1_1 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s1_2a vds_m0_4 t1b vds_m1_2 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s1_2b vds_m0_5 T1 vds_m1_2 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s1_3a vds_m0_6 t1b vds_m1_3 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s1_3b vds_m0_7 T1 vds_m1_3 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s2_0a vds_m1_0 t2b vds_m2_0 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s2_0b vds_m1_1 T2 vds_m2_0 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s2_1a vds_m1_2 t2b vds_m2_1 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s2_1b vds_m1_3 T2 vds_m2_1 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s3_0a vds_m2_0 t3b VDS VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvds_s3_0b vds_m2_1 T3 VDS VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcvds VDS VSS cap_cmim w=20u l=20u $ tap filter

* VDS2 ladder
* Same lengths at half the effective width of the VDS ladder (drawn plus 0.016 um) and a quarter of
* its current, so every tap is half the VDS tap.
xmvdh_feed vdh_t15 Y VDD VDD sg13_lv_pmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrvdh0 vdh_t0 VSS VSS rppd w=2.016u l=352.11u
xrvdh1 vdh_t1 vdh_t0 VSS rppd w=2.016u l=13.484u
xrvdh2 vdh_t2 vdh_t1 VSS rppd w=2.016u l=14.022u
xrvdh3 vdh_t3 vdh_t2 VSS rppd w=2.016u l=14.582u
xrvdh4 vdh_t4 vdh_t3 VSS rppd w=2.016u l=15.164u
xrvdh5 vdh_t5 vdh_t4 VSS rppd w=2.016u l=15.768u
xrvdh6 vdh_t6 vdh_t5 VSS rppd w=2.016u l=16.397u
xrvdh7 vdh_t7 vdh_t6 VSS rppd w=2.016u l=17.049u
xrvdh8 vdh_t8 vdh_t7 VSS rppd w=2.016u l=17.727u
xrvdh9 vdh_t9 vdh_t8 VSS rppd w=2.016u l=18.432u
xrvdh10 vdh_t10 vdh_t9 VSS rppd w=2.016u l=19.164u
xrvdh11 vdh_t11 vdh_t10 VSS rppd w=2.016u l=19.925u
xrvdh12 vdh_t12 vdh_t11 VSS rppd w=2.016u l=20.716u
xrvdh13 vdh_t13 vdh_t12 VSS rppd w=2.016u l=21.537u
xrvdh14 vdh_t14 vdh_t13 VSS rppd w=2.016u l=22.391u
xrvdh15 vdh_t15 vdh_t14 VSS rppd w=2.016u l=23.278u
xmvdh_s0_0a vdh_t0 t0b vdh_m0_0 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_0b vdh_t1 T0 vdh_m0_0 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_1a vdh_t2 t0b vdh_m0_1 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_1b vdh_t3 T0 vdh_m0_1 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_2a vdh_t4 t0b vdh_m0_2 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_2b vdh_t5 T0 vdh_m0_2 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_3a vdh_t6 t0b vdh_m0_3 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_3b vdh_t7 T0 vdh_m0_3 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_4a vdh_t8 t0b vdh_m0_4 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_4b vdh_t9 T0 vdh_m0_4 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_5a vdh_t10 t0b vdh_m0_5 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_5b vdh_t11 T0 vdh_m0_5 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_6a vdh_t12 t0b vdh_m0_6 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_6b vdh_t13 T0 vdh_m0_6 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_7a vdh_t14 t0b vdh_m0_7 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s0_7b vdh_t15 T0 vdh_m0_7 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s1_0a vdh_m0_0 t1b vdh_m1_0 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s1_0b vdh_m0_1 T1 vdh_m1_0 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s1_1a vdh_m0_2 t1b vdh_m1_1 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s1_1b vdh_m0_3 T1 vdh_m1_1 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s1_2a vdh_m0_4 t1b vdh_m1_2 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s1_2b vdh_m0_5 T1 vdh_m1_2 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s1_3a vdh_m0_6 t1b vdh_m1_3 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s1_3b vdh_m0_7 T1 vdh_m1_3 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s2_0a vdh_m1_0 t2b vdh_m2_0 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s2_0b vdh_m1_1 T2 vdh_m2_0 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s2_1a vdh_m1_2 t2b vdh_m2_1 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s2_1b vdh_m1_3 T2 vdh_m2_1 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s3_0a vdh_m2_0 t3b VDS2 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvdh_s3_0b vdh_m2_1 T3 VDS2 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcvdh VDS2 VSS cap_cmim w=20u l=20u $ tap filter

* A_REF
* NMOS pair because the 0.5 V input leaves no room for a PMOS tail at 1.08 V.
xmaref_tail aref_s x VSS VSS sg13_lv_nmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u m=2 $ two units
xmaref_fb aref_d REF_FB aref_s VSS sg13_lv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ wide for weak inversion, tail stays above 0.15 V at slow_cold
xmaref_in aref_o VREF aref_s VSS sg13_lv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmaref_ld aref_d aref_d VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmaref_lo aref_o aref_d VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Pass device of twenty load units, so its gate sits at the load gate level with no systematic offset.
xmaref_pass r_top aref_o VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=20 $ twenty load units
xraref_z aref_o aref_z VSS rppd w=1u l=84.093u $ Miller zero nulling
xcaref_c aref_z r_top cap_cmim w=26u l=26u $ Miller compensation, about 1 pF
cwaref_o aref_o VSS 5f
cwr_top r_top VSS 20f

* VREF ladder, 20 uA, units of 1.25 kohm
xrlad_r_top_0 r_top r_top_1 VSS rppd w=1u l=4.8u
xrlad_r_top_1 r_top_1 r_top_2 VSS rppd w=1u l=4.8u
xrlad_r_top_2 r_top_2 vth_tap VSS rppd w=1u l=4.8u
xrlad_vth_0 vth_tap vth_1 VSS rppd w=1u l=4.8u
xrlad_vth_1 vth_1 r065 VSS rppd w=1u l=4.8u
xrlad_r065_0 r065 r065_1 VSS rppd w=1u l=4.8u
xrlad_r065_1 r065_1 r065_2 VSS rppd w=1u l=4.8u
xrlad_r065_2 r065_2 r065_3 VSS rppd w=1u l=4.8u
xrlad_r065_3 r065_3 VOCM VSS rppd w=1u l=4.8u
xrlad_vocm_0 VOCM r0525 VSS rppd w=1u l=4.8u
xrlad_r0525_0 r0525 R050 VSS rppd w=1u l=4.8u
xrlad_r050_0 R050 r050_1 VSS rppd w=1u l=4.8u
xrlad_r050_1 r050_1 r050_2 VSS rppd w=1u l=4.8u
xrlad_r050_2 r050_2 r050_3 VSS rppd w=1u l=4.8u
xrlad_r050_3 r050_3 VTL VSS rppd w=1u l=4.8u
xrlad_vtl_0 VTL vtl_1 VSS rppd w=1u l=4.8u
xrlad_vtl_1 vtl_1 vtl_2 VSS rppd w=1u l=4.8u
xrlad_vtl_2 vtl_2 vtl_3 VSS rppd w=1u l=4.8u
xrlad_vtl_3 vtl_3 vtl_4 VSS rppd w=1u l=4.8u
xrlad_vtl_4 vtl_4 vtl_5 VSS rppd w=1u l=4.8u
xrlad_vtl_5 vtl_5 vtl_6 VSS rppd w=1u l=4.8u
xrlad_vtl_6 vtl_6 vtl_7 VSS rppd w=1u l=4.8u
xrlad_vtl_7 vtl_7 vtl_8 VSS rppd w=1u l=4.8u
xrlad_vtl_8 vtl_8 vtl_9 VSS rppd w=1u l=4.8u
xrlad_vtl_9 vtl_9 vtl_10 VSS rppd w=1u l=4.8u
xrlad_vtl_10 vtl_10 vtl_11 VSS rppd w=1u l=4.8u
xrlad_vtl_11 vtl_11 vtl_12 VSS rppd w=1u l=4.8u
xrlad_vtl_12 vtl_12 vtl_13 VSS rppd w=1u l=4.8u
xrlad_vtl_13 vtl_13 vtl_14 VSS rppd w=1u l=4.8u
xrlad_vtl_14 vtl_14 vtl_15 VSS rppd w=1u l=4.8u
xrlad_vtl_15 vtl_15 VSS VSS rppd w=1u l=4.8u

* VTH series units
* While int1 is held, each output sources the same common-mode current into its tap. On VTL, below the
* regulated node, it lifts VTL and lowers VTH by 9.6 units times the current together, so the held level
* fell 7 to 9 mV short. The output on VTH passes the same 9.6 units here (8 + 2 || 8), which cancels it.
xrvth_s0 vth_tap vth_s1 VSS rppd w=1u l=4.8u
xrvth_s1 vth_s1 vth_s2 VSS rppd w=1u l=4.8u
xrvth_s2 vth_s2 vth_s3 VSS rppd w=1u l=4.8u
xrvth_s3 vth_s3 vth_s4 VSS rppd w=1u l=4.8u
xrvth_s4 vth_s4 vth_s5 VSS rppd w=1u l=4.8u
xrvth_s5 vth_s5 vth_s6 VSS rppd w=1u l=4.8u
xrvth_s6 vth_s6 vth_s7 VSS rppd w=1u l=4.8u
xrvth_s7 vth_s7 vth_s8 VSS rppd w=1u l=4.8u
xrvth_a0 vth_s8 vth_a1 VSS rppd w=1u l=4.8u
xrvth_a1 vth_a1 VTH VSS rppd w=1u l=4.8u
xrvth_b0 vth_s8 vth_b1 VSS rppd w=1u l=4.8u
xrvth_b1 vth_b1 vth_b2 VSS rppd w=1u l=4.8u
xrvth_b2 vth_b2 vth_b3 VSS rppd w=1u l=4.8u
xrvth_b3 vth_b3 vth_b4 VSS rppd w=1u l=4.8u
xrvth_b4 vth_b4 vth_b5 VSS rppd w=1u l=4.8u
xrvth_b5 vth_b5 vth_b6 VSS rppd w=1u l=4.8u
xrvth_b6 vth_b6 vth_b7 VSS rppd w=1u l=4.8u
xrvth_b7 vth_b7 VTH VSS rppd w=1u l=4.8u
* straps between the units; left bare, these nodes carry no current in normal mode and stopped ngspice
* with 'timestep too small' in the running modulator
cwvth_s1 vth_s1 VSS 1f
cwvth_s2 vth_s2 VSS 1f
cwvth_s3 vth_s3 VSS 1f
cwvth_s4 vth_s4 VSS 1f
cwvth_s5 vth_s5 VSS 1f
cwvth_s6 vth_s6 VSS 1f
cwvth_s7 vth_s7 VSS 1f
cwvth_s8 vth_s8 VSS 1f
cwvth_a1 vth_a1 VSS 1f
cwvth_b1 vth_b1 VSS 1f
cwvth_b2 vth_b2 VSS 1f
cwvth_b3 vth_b3 VSS 1f
cwvth_b4 vth_b4 VSS 1f
cwvth_b5 vth_b5 VSS 1f
cwvth_b6 vth_b6 VSS 1f
cwvth_b7 vth_b7 VSS 1f

* VCMO buffer
* The load swings from open to 100 kohm at either rail with 0 to 1 nF. The bleed sinks the current of
* 100 kohm to vdd, and the loop is a Miller two-stage whose first-stage gain falls to about 5 above
* 20 kHz through R1 and C_lag, so that a 1 nF load makes the output pole dominant without a second
* low pole, while the DC gain stays high.
xmvcm_tail vcm_s x VSS VSS sg13_lv_nmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ half a unit, about 0.7 uA
xmvcm_fb vcm_d VCMO_FB vcm_s VSS sg13_lv_nmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ long for output resistance at 0.25 V drain-source
xmvcm_in vcm_o r065 vcm_s VSS sg13_lv_nmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmvcm_ld vcm_d vcm_d VDD VDD sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate level near the pass gate's, for a small systematic offset
xmvcm_lo vcm_o vcm_d VDD VDD sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrvcm_lag vcm_o vcm_lag VSS rhigh w=0.5u l=370u $ R1, about 1 Mohm
xcvcm_lag vcm_lag vcm_d cap_cmim w=80u l=80u $ C_lag, lag zero near 17 kHz
xrvcm_z vcm_o vcm_z VSS rhigh w=0.5u l=60u $ Miller zero
xcvcm_c vcm_z VCMO cap_cmim w=30u l=30u $ Miller capacitor, about 1.4 pF
xmvcm_pass VCMO vcm_o VDD VDD sg13_lv_pmos w=15u l=1u ad=5.1p as=5.1p pd=30.68u ps=30.68u
xmvcm_bleed VCMO x VSS VSS sg13_lv_nmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u m=8 $ eight units, above the 6.7 uA of 100 kohm to vdd at 1.32 V
cwvcm_o vcm_o VSS 5f
cwvcmo VCMO VSS 20f

* V_S for the auxiliary pairs
* The 0.125 V ladder tap plus a PTAT unit current through about 28 kohm (26 mV at 27 C) gives 0.151 V rising
* about 0.1 mV/K, which follows the auxiliary pair's third-harmonic null over temperature. It takes neither
* the trim code nor V_DS, because a V_S that follows either leaves the null. The auxiliary sources sink their
* current into V_S, so the output is an NMOS sink under a Miller loop, and two pull-up units keep it
* conducting at any input level.
xmvs_tail vs_s Y VDD VDD sg13_lv_pmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmvs_ref vs_o vtl_11 vs_s vs_s sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmvs_fb vs_d VS_FB vs_s vs_s sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmvs_ld vs_d vs_d VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmvs_lo vs_o vs_d VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmvs_sink VS vs_o VSS VSS sg13_lv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xrvs_z vs_o vs_z VSS rppd w=1u l=40u $ zero nulling
xcvs_c vs_z VS cap_cmim w=25u l=25u $ Miller compensation, about 1 pF
xmvs_pull VS Y VDD VDD sg13_lv_pmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u m=2 $ two units
xrvs_shift VS VSF VSS rppd w=1u l=113.5u
* The shift current is a PMOS unit turned around by an NMOS mirror. A direct copy of x, whose diode sits at
* 72 mV at fast_hot, came out 15% high there and made V_S rise 0.17 mV/K.
xmvs_shift_feed vs_n Y VDD VDD sg13_lv_pmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmvs_shift_diode vs_n vs_n VSS VSS sg13_lv_nmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmvs_shift VSF vs_n VSS VSS sg13_lv_nmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u
cwvs_n vs_n VSS 2f
cwvs_o vs_o VSS 3f
cwvs VS VSS 10f
cwvsf VSF VSS 2f

* triode replica
* Two copies of the int1 composite cell (main device and auxiliary stack), gates VREF/2 apart and centred on
* the 0.65 V input level: A has its main devices on 0.775 V and its auxiliary stacks on 0.525 V, B the
* reverse. I_A - I_B is then g1 VREF with the composite's own curvature, which is nearly symmetric, so
* the 25 mV shift that the plain pair needed would now read full scale about 2% high.
xmrepa DA r_top VSS VSS sg13_lv_nmos w=2.92u l=12u ad=0.9928p as=0.9928p pd=6.52u ps=6.52u m=2 $ two int1 main devices
xmrepb DB r0525 VSS VSS sg13_lv_nmos w=2.92u l=12u ad=0.9928p as=0.9928p pd=6.52u ps=6.52u m=2 $ two int1 main devices
xmrepxa_top DXA r0525 dxa_m VSS sg13_lv_nmos w=1.868u l=12u ad=0.6351p as=0.6351p pd=4.416u ps=4.416u m=2 $ two auxiliary stacks, whose middle nodes sit alike
xmrepxa_bottom dxa_m r0525 VS VSS sg13_lv_nmos w=1.868u l=12u ad=0.6351p as=0.6351p pd=4.416u ps=4.416u m=2
xmrepxb_top DXB r_top dxb_m VSS sg13_lv_nmos w=1.868u l=12u ad=0.6351p as=0.6351p pd=4.416u ps=4.416u m=2 $ two auxiliary stacks, whose middle nodes sit alike
xmrepxb_bottom dxb_m r_top VS VSS sg13_lv_nmos w=1.868u l=12u ad=0.6351p as=0.6351p pd=4.416u ps=4.416u m=2
xmrepa_cas ga rga DA VSS sg13_lv_nmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmrepb_cas gb rgb DB VSS sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ half of repa_cas, so both amplifier outputs sit alike
* The cascode gates sit at the level of their amplifier's load gates, which keeps the amplifiers free of
* systematic offset.
xmrepxa_cas ga rxa DXA VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmrepxb_cas gb rxb DXB VSS sg13_lv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
cwda DA VSS 3f
cwdb DB VSS 3f
cwdxa DXA VSS 3f
cwdxb DXB VSS 3f
cwdxa_m dxa_m VSS 2f
cwdxb_m dxb_m VSS 2f

* drain regulation A
xmrega_tail rega_s Y VDD VDD sg13_lv_pmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u m=2 $ two units
xmrega_ref rega_d VDS rega_s VDD sg13_lv_pmos w=48u l=6u ad=16.32p as=16.32p pd=96.68u ps=96.68u $ 288 um2 at 1 uA in weak inversion, its noise reaches the input about 8 times whatever g1
xmrega_fb rga RA_FB rega_s VDD sg13_lv_pmos w=48u l=6u ad=16.32p as=16.32p pd=96.68u ps=96.68u
xmrega_ld rega_d rega_d rega_ls VSS sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrega_lo rga rega_d rega_los VSS sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrrega_ld rega_ls VSS VSS rhigh w=0.5u l=45u $ lifts the load gates to the cascode gate level
xrrega_lo rega_los VSS VSS rhigh w=0.5u l=45u
xcrega rga VSS cap_cmim w=26u l=26u $ dominant pole, twice the first for twice the gm

* drain regulation B
xmregb_tail regb_s Y VDD VDD sg13_lv_pmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u m=2 $ two units
xmregb_ref regb_d VDS regb_s VDD sg13_lv_pmos w=28u l=5u ad=9.52p as=9.52p pd=56.68u ps=56.68u $ half of A's area for the gate current on V_DS, B's drain conductance being half of A's
xmregb_fb rgb RB_FB regb_s VDD sg13_lv_pmos w=28u l=5u ad=9.52p as=9.52p pd=56.68u ps=56.68u
xmregb_ld regb_d regb_d regb_ls VSS sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmregb_lo rgb regb_d regb_los VSS sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrregb_ld regb_ls VSS VSS rhigh w=0.5u l=45u $ lifts the load gates to the cascode gate level
xrregb_lo regb_los VSS VSS rhigh w=0.5u l=45u
xcregb rgb VSS cap_cmim w=26u l=26u $ dominant pole, twice the first for twice the gm

* auxiliary drain reference VSD = V_S + V_DS, as in sdm_int1
* A folded amplifier holds V_DS across R2, and a cascoded copy of its current flows through the matched R1
* from vsd into V_S. The simple amplifiers of the drain regulations have a gain of 30 to 70, which left
* vsd 6 to 14 mV off at fast_hot as V_DS moved with the code.
xmvsd_tail vsd_s Y VDD VDD sg13_lv_pmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmvsd_fb vsd_f1 R2_FB vsd_s vsd_s sg13_lv_pmos w=12u l=3u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmvsd_ref vsd_f2 VDS vsd_s vsd_s sg13_lv_pmos w=12u l=3u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmvsd_sink1 vsd_f1 x VSS VSS sg13_lv_nmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmvsd_sink2 vsd_f2 x VSS VSS sg13_lv_nmos w=20u l=2u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmvsd_nc1 vsd_x ncas vsd_f1 VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmvsd_nc2 vsd_o ncas vsd_f2 VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmvsd_pc1 vsd_x pcas vsd_h1 VDD sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmvsd_pc2 vsd_o pcas vsd_h2 VDD sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmvsd_pm1 vsd_h1 vsd_x VDD VDD sg13_lv_pmos w=4u l=12u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmvsd_pm2 vsd_h2 vsd_x VDD VDD sg13_lv_pmos w=4u l=12u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcvsd vsd_o VDD cap_cmim w=48u l=48u $ dominant pole
xmvsd_pa vsd_am vsd_o VDD VDD sg13_lv_pmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ long against flicker, its current noise moves both auxiliary drains
xmvsd_pac R2T pcas vsd_am VDD sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmvsd_pb vsd_bm vsd_o VDD VDD sg13_lv_pmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmvsd_pbc vsd pcas vsd_bm VDD sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrvsd2 R2T VSS VSS rhigh w=1u l=160u
xrvsd1 vsd VS VSS rhigh w=1u l=160u
cwvsd_o vsd_o VSS 3f
cwvsd vsd VSS 3f
cwr2t R2T VSS 3f
cwvsd_f1 vsd_f1 VSS 2f
cwvsd_f2 vsd_f2 VSS 2f

* auxiliary drain regulation A
* Narrow input pair, whose larger gate-source voltage leaves room under the tail for an output near 0.5 V, and
* longer load resistors, since the cascode gate sits V_S higher than in the main regulation.
xmregxa_tail regxa_s Y VDD VDD sg13_lv_pmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmregxa_ref regxa_d vsd regxa_s regxa_s sg13_lv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmregxa_fb rxa RXA_FB regxa_s regxa_s sg13_lv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmregxa_ld regxa_d regxa_d regxa_ls VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmregxa_lo rxa regxa_d regxa_los VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrregxa_ld regxa_ls VSS VSS rhigh w=0.5u l=130u
xrregxa_lo regxa_los VSS VSS rhigh w=0.5u l=130u
xcregxa rxa VSS cap_cmim w=18u l=18u $ dominant pole

* auxiliary drain regulation B
xmregxb_tail regxb_s Y VDD VDD sg13_lv_pmos w=8u l=16u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmregxb_ref regxb_d vsd regxb_s regxb_s sg13_lv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmregxb_fb rxb RXB_FB regxb_s regxb_s sg13_lv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmregxb_ld regxb_d regxb_d regxb_ls VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmregxb_lo rxb regxb_d regxb_los VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrregxb_ld regxb_ls VSS VSS rhigh w=0.5u l=130u
xrregxb_lo regxb_los VSS VSS rhigh w=0.5u l=130u
xcregxb rxb VSS cap_cmim w=18u l=18u $ dominant pole

* cascode biases of the subtracting mirrors
* The PMOS mirror devices get a unit current's drop on R_PM above a diode of their cascodes' current
* density, a PTAT 0.23 to 0.5 V from a ratio of rppd. The common pcas left them 0.16 V at slow_cold, in
* triode, and A's copy 0.2% short.
xmpcasm_sink pcasm vs_n VSS VSS sg13_lv_nmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ copy of the V_S shift diode, one unit
xmpcasm_diode pcasm pcasm pcasm_s VDD sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrpcasm VDD pcasm_s VSS rppd w=0.5u l=640u $ R_PM
cwpcasm pcasm VSS 5f
* The NMOS cascode gate is a diode of the mirror type at a lower current density under a diode of the
* cascodes' density, fed by an eighth of I_B, so it follows the mirror in every corner and crossing. The
* common ncas, a unit current on a narrow diode, left the diode-side cascode 32 mV at fast_hot.
xmncasm_feed ncasm gb VDD VDD sg13_lv_pmos w=11.25u l=22.5u ad=3.825p as=3.825p pd=23.18u ps=23.18u $ an eighth of pb1
xmncasm_diode ncasm ncasm ncasm_s VSS sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ the cascodes' current density
xmncasm_low ncasm_s ncasm_s VSS VSS sg13_lv_nmos w=33u l=15u ad=11.22p as=11.22p pd=66.68u ps=66.68u
cwncasm_s ncasm_s VSS 2f
cwncasm ncasm VSS 5f

* subtracting mirrors
* Low-voltage cascodes on every copy, because the larger replica current is twice I_DAC1. Each mirror
* device's noise reaches I_DAC1 whole, so the PMOS ones are 22.5 um long against flicker. Their gate
* current mostly cancels between the A and B sides, but that of the NMOS pair adds to I_DAC1 (1.5% at
* fast_hot with 500 um2), so the NMOS pair stays near 216 um2.
* The NMOS cascodes hold their sources to only about 3% of the drain difference, so the NMOS pair is
* square, which puts its diode 0.17 V below V_BN1 at slow_cold at most (0.2 V with 18/12 um). At fast_hot
* its threshold leaves no room for both cascode and mirror in saturation.
xmpa1 pa1_m ga VDD VDD sg13_lv_pmos w=90u l=22.5u ad=30.6p as=30.6p pd=180.68u ps=180.68u
xmpa1_cas ga pcasm pa1_m VDD sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=4 $ four units
xmpa2 pa2_m ga VDD VDD sg13_lv_pmos w=90u l=22.5u ad=30.6p as=30.6p pd=180.68u ps=180.68u
xmpa2_cas VBN1 pcasm pa2_m VDD sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=4 $ four units
xmpb1 pb1_m gb VDD VDD sg13_lv_pmos w=90u l=22.5u ad=30.6p as=30.6p pd=180.68u ps=180.68u
xmpb1_cas gb pcasm pb1_m VDD sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=4 $ four units
xmpb2 pb2_m gb VDD VDD sg13_lv_pmos w=90u l=22.5u ad=30.6p as=30.6p pd=180.68u ps=180.68u
xmpb2_cas nb pcasm pb2_m VDD sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=4 $ four units
xmnb1_cas nb ncasm nb1_m VSS sg13_lv_nmos w=64u l=2u ng=4 ad=21.76p as=21.76p pd=130.7u ps=130.7u $ four 16 um fingers, 2 um long for a higher intrinsic gain
xmnb1 nb1_m nb VSS VSS sg13_lv_nmos w=15u l=15u ad=5.1p as=5.1p pd=30.68u ps=30.68u
xmnb2_cas VBN1 ncasm nb2_m VSS sg13_lv_nmos w=64u l=2u ng=4 ad=21.76p as=21.76p pd=130.7u ps=130.7u $ four 16 um fingers, 2 um long for a higher intrinsic gain
xmnb2 nb2_m nb VSS VSS sg13_lv_nmos w=15u l=15u ad=5.1p as=5.1p pd=30.68u ps=30.68u
cwga ga VSS 5f
cwgb gb VSS 5f
cwnb nb VSS 5f

* DAC1 tail diode
* Cascoded and biased like the sdm_dac1 tail, so both tails see the same drain voltage.
xmdac1_diode dac1_d VBN1 dac1_s VSS sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=8 $ eight units, as the sdm_dac1 tail
* The degeneration is six 35 um segments in series, as sdm_dac1's tail is drawn. Each segment adds its two
* head resistances (35 ohm um / w each, with their own temperature coefficient), which left a single 210 um
* resistor 0.64% below the drawn one and I_DAC1 0.3 to 0.5% low.
xrdac1_deg0 dac1_s dac1_deg_1 VSS rppd w=2u l=35u
xrdac1_deg1 dac1_deg_1 dac1_deg_2 VSS rppd w=2u l=35u
xrdac1_deg2 dac1_deg_2 dac1_deg_3 VSS rppd w=2u l=35u
xrdac1_deg3 dac1_deg_3 dac1_deg_4 VSS rppd w=2u l=35u
xrdac1_deg4 dac1_deg_4 dac1_deg_5 VSS rppd w=2u l=35u
xrdac1_deg5 dac1_deg_5 VSS VSS rppd w=2u l=35u
xmdac1_cas VBN1 dac1_cas dac1_d VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmdac1_cb_copy dac1_cb_d VBN1 dac1_cb_s VSS sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdac1_cb_deg0 dac1_cb_s dac1_cb_deg_1 VSS rppd w=1u l=210u
xrdac1_cb_deg1 dac1_cb_deg_1 dac1_cb_deg_2 VSS rppd w=1u l=210u
xrdac1_cb_deg2 dac1_cb_deg_2 dac1_cb_deg_3 VSS rppd w=1u l=210u
xrdac1_cb_deg3 dac1_cb_deg_3 VSS VSS rppd w=1u l=210u
xmdac1_cb_p1 dac1_cb_d dac1_cb_d VDD VDD sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdac1_cb_p2 dac1_cas dac1_cb_d VDD VDD sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdac1_cb_diode dac1_cas dac1_cas dac1_cb_r VSS sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrdac1_cb_res0 dac1_cb_r dac1_cb_res_1 VSS rppd w=1u l=210u
xrdac1_cb_res1 dac1_cb_res_1 dac1_cb_res_2 VSS rppd w=1u l=210u
xrdac1_cb_res2 dac1_cb_res_2 dac1_cb_res_3 VSS rppd w=1u l=210u
xrdac1_cb_res3 dac1_cb_res_3 VSS VSS rppd w=1u l=210u
cwdac1_cas dac1_cas VSS 3f
cwvbn1 VBN1 VSS 15f

* DAC2 tail diode
* One eighth of the DAC1 diode, then 3:10 in the PMOS mirror, gives 0.0375 I_DAC1.
xmdac2_copy v2c_d VBN1 v2c_s VSS sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdac2_copy_deg0 v2c_s dac2_copy_deg_1 VSS rppd w=1u l=210u
xrdac2_copy_deg1 dac2_copy_deg_1 dac2_copy_deg_2 VSS rppd w=1u l=210u
xrdac2_copy_deg2 dac2_copy_deg_2 dac2_copy_deg_3 VSS rppd w=1u l=210u
xrdac2_copy_deg3 dac2_copy_deg_3 VSS VSS rppd w=1u l=210u
xmdac2_copy_cas v2d dac1_cas v2c_d VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdac2_feed v2d v2d VDD VDD sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=10 $ ten units
xmdac2_out VBN2 v2d VDD VDD sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=3 $ three units
xmdac2_diode dac2_d VBN2 dac2_s VSS sg13_lv_nmos w=0.3u l=5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrdac2_deg dac2_s VSS VSS rhigh w=0.5u l=225u
xmdac2_cas VBN2 dac2_cas dac2_d VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdac2_cb_copy dac2_cb_d VBN2 dac2_cb_s VSS sg13_lv_nmos w=0.3u l=5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrdac2_cb_deg dac2_cb_s VSS VSS rhigh w=0.5u l=225u
xmdac2_cb_p1 dac2_cb_d dac2_cb_d VDD VDD sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdac2_cb_p2 dac2_cas dac2_cb_d VDD VDD sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdac2_cb_diode dac2_cas dac2_cas dac2_cb_r VSS sg13_lv_nmos w=0.3u l=16u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrdac2_cb_res dac2_cb_r VSS VSS rhigh w=0.5u l=225u
cwdac2_cas dac2_cas VSS 3f
cwvbn2 VBN2 VSS 15f

.ends sdm_bias_open
