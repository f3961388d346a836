* sdm_comp: StrongARM comparator with NAND SR latch and trim input mux
.subckt sdm_comp CLK RST1 INP INN V1P V1N TRIM_EN Q QB VDD VSS

* clock gate
* RST1 passes a latch that is open while CLK is low, so a change during CLK high takes effect at
* the next rising edge and never cuts an evaluation short.
xmc1n clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmc1p clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlin la clkb RST1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmlip la CLK RST1 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmla1n run la VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmla1p run la VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmla2n lf run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmla2p lf run VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlfn la CLK lf VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmlfp la clkb lf VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ck = CLK and run
xmgn1 ckn CLK mg VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgn2 mg run VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgp1 ckn CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgp2 ckn run VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* clock driver
* sized for the tail and four precharge gates with sub-ns edges
xmckn ck ckn VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmckp ck ckn VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* trim select complements
xmte1n teb TRIM_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmte1p teb TRIM_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmte2n te teb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmte2p te teb VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input mux
* wide gates because at 1.08 V and -40 C neither device of a gate is far above threshold at 0.55 V
xmsip gp teb INP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsipp gp te INP VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsin gn teb INN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsinp gn te INN VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmstp gp te V1P VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmstpp gp teb V1P VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmstn gn te V1N VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmstnp gn teb V1N VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* gate hold capacitors
* The mux resistance isolates the gates while the pair integrates, and the pair's own channel charge
* then took a quarter off the differential input, which raised every referred offset by 1.3.
* About 100 fF per gate holds the loss near 4 percent.
xcgp gp VSS cap_cmim w=8u l=8u
xcgn gn VSS cap_cmim w=8u l=8u

* StrongARM core
* input pair 8u x 0.5u = 4 um2 each, 2.8 mV of threshold mismatch
xmtail tail ck VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmin1 xp gp tail VSS sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmin2 xn gn tail VSS sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* latch pair at twice minimum length to keep its offset small after the pair's gain
xmln1 sb rb xp VSS sg13_lv_nmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmln2 rb sb xn VSS sg13_lv_nmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmlp1 sb rb VDD VDD sg13_lv_pmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmlp2 rb sb VDD VDD sg13_lv_pmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* precharge
xmrs sb ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrr rb ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrp xp ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrn xn ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output isolation
* Two inverters on each side give sb and rb the same load whatever the latch holds.
* Driven directly, the NAND inputs load the two sides unequally by their Miller charge, which
* showed as 14 mV of hysteresis.
xmis1n s sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmis1p s sb VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmir1n r rb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmir1p r rb VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmis2n sl s VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmis2p sl s VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmir2n rl r VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmir2p rl r VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* NAND SR latch
* sl low sets (P above N), rl low resets
xmnq1 ql sl mq VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnq2 mq qbl VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpq1 ql sl VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpq2 ql qbl VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnb1 qbl rl mb VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnb2 mb ql VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpb1 qbl rl VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpb2 qbl ql VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output drivers
* inverters keep the DAC and DOUT loads off the latch nodes, so Q is the complement of qbl
xmoqn Q qbl VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmoqp Q qbl VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmobn QB ql VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmobp QB ql VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* estimated wire loads
cwck ck VSS 5f
cwckn ckn VSS 2f
cwgp gp VSS 3f
cwgn gn VSS 3f
cwxp xp VSS 2f
cwxn xn VSS 2f
cwsb sb VSS 2f
cwrb rb VSS 2f
cwsl sl VSS 1f
cwrl rl VSS 1f
cwql ql VSS 2f
cwqbl qbl VSS 2f
* every other logic node carries its short local wire as well: left bare, a node with no more than
* its junctions let ngspice stop with 'timestep too small' on a clock edge at slow_cold
cwclkb clkb VSS 2f
cwla la VSS 1f
cwrun run VSS 2f
cwlf lf VSS 1f
cwmg mg VSS 1f
cwte te VSS 3f
cwteb teb VSS 3f
cwtail tail VSS 1f
cws s VSS 1f
cwr r VSS 1f
cwmq mq VSS 1f
cwmb mb VSS 1f
cwq Q VSS 2f
cwqb QB VSS 2f
.ends sdm_comp
