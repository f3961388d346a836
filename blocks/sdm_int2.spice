* sdm_int2: second Gm-C integrator, triode transconductor with regulated drains
.subckt sdm_int2 INP INN OUTP OUTN VDS2 VOCM RST2 IBN VDD VSS

* bias from IBN
xmb0 IBN IBN VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmb1 BP IBN VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmb2 CP IBN VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbp BP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2 $ two units, as each tail
xmcb CP CP VDD VDD sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* triode pair
* One device per side at V_DS/2 gives g2 = 2 uS, since two in parallel would double g2 and halve tau2.
* W/L equals the int1 unit at a quarter of its area, because gate tunnelling here loads int1's outputs.
xm1p DP INP VSS VSS sg13_lv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm1n DN INN VSS VSS sg13_lv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* drain cascodes, the P device draws from OUTN
xmcp OUTN GP DP VSS sg13_lv_nmos w=4u l=3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcn OUTP GN DN VSS sg13_lv_nmos w=4u l=3u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* regulation amplifier, P side
xmtp TP BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2 $ tail of two 0.5 uA units
xmap1 XP VDS2 TP TP sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmap2 GP DP TP TP sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmmp1 XP XP VSS VSS sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmmp2 GP XP VSS VSS sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcgp GP VSS cap_cmim w=8u l=8u

* regulation amplifier, N side
xmtn TN BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2 $ tail of two 0.5 uA units
xman1 XN VDS2 TN TN sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xman2 GN DN TN TN sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmmn1 XN XN VSS VSS sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmmn2 GN XN VSS VSS sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcgn GN VSS cap_cmim w=8u l=8u

* cascoded PMOS loads
xmlp LP Z VDD VDD sg13_lv_pmos w=12u l=3u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmln LN Z VDD VDD sg13_lv_pmos w=12u l=3u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmkp OUTP CP LP VDD sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmkn OUTN CP LN VDD sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* CMFB cascode bias
xmrb VBC BP VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmbc VBC VBC CB VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmq CB VOCM VSS VSS sg13_lv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2 $ two sense-pair units, a copy of both CMFB branches

* CMFB sense branch, small gates to keep C2 the dominant capacitance
xmsp CS OUTP VSS VSS sg13_lv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsn CS OUTN VSS VSS sg13_lv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmcs YS VBC CS VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmps YS YS VDD VDD sg13_lv_pmos w=8u l=3u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* CMFB reference branch
xmr CR VOCM VSS VSS sg13_lv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2 $ two units against the sense pair's two
xmcr Z VBC CR VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpr Z YS VDD VDD sg13_lv_pmos w=8u l=3u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* CMFB Miller compensation
xczp Z OUTP cap_cmim w=10u l=10u
xczn Z OUTN cap_cmim w=10u l=10u

* C2, less the Miller and sense-gate loading
xc2 OUTP OUTN cap_cmim w=35u l=35u

* reset switch
xirb RST2B RST2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xirt RST2B RST2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsrn OUTP RST2 OUTN VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsrp OUTP RST2B OUTN VDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* estimated wire loads
cwop OUTP VSS 10f
cwon OUTN VSS 10f
cwdp DP VSS 2f
cwdn DN VSS 2f
cwgp GP VSS 2f
cwgn GN VSS 2f
cwz Z VSS 3f
cwys YS VSS 2f
cwcs CS VSS 2f
cwcr CR VSS 2f
cwvbc VBC VSS 2f
.ends sdm_int2
