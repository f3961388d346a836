Full-scale check: I_DAC1 against g1 VREF of the int1 composite cell
.options method=gear

* supply, reference and trim code 8
vdd vdd 0 {vdd}
vref vref_src 0 0.5
rref vref_src vref 1k
vt3 t3_src 0 {vdd}
rt3 t3_src t3 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
xbias vref t0 t1 t2 t3 vds vds2 vs vocm vth vtl vcmo vbn1 vbn2 ib1 ib2 vdd 0 sdm_bias
xload1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
rcmo vcmo 0 100k
ccmo vcmo 0 10n

* both DACs steering to OUTP, outputs at 0.55 V
vd d 0 {vdd}
vdb db 0 0
vtrim trim 0 0
vbyp byp 0 {vdd}
vop1 op1_src 0 0.55
vmp1 op1_src op1 0
vop2 op2_src 0 0.55
vmp2 op2_src op2 0
von on 0 0.55
xdac1 op1 on d db trim byp vbn1 vdd 0 sdm_dac1
xdac2 op2 on d db trim byp vbn2 vdd 0 sdm_dac2

* int1 composite cell: main device with its drain at V(VDS), auxiliary stack from V(VS) with its drain at
* V(VS) + V(VDS). Both take the swept gate, and g1 is the main slope less the auxiliary one, as the
* cross-coupled pair gives it for a differential input.
edrain drain_src 0 vds 0 1
vmu drain_src drain 0
eaux aux_src 0 vol='v(vds) + v(vs)'
vma aux_src aux_drain 0
vgate gate 0 dc 0.65 ac 1
xunit drain gate 0 0 sg13_lv_nmos w=2.92u l=12u ad=0.9928p as=0.9928p pd=6.52u ps=6.52u
xaux1 aux_drain gate aux_mid 0 sg13_lv_nmos w=1.868u l=12u ad=0.6351p as=0.6351p pd=4.416u ps=4.416u
xaux2 aux_mid gate vs 0 sg13_lv_nmos w=1.868u l=12u ad=0.6351p as=0.6351p pd=4.416u ps=4.416u

.control
* g1 is the small-signal slope from .ac at the operating point. A 2 mV .dc step read it up to 0.3% apart
* between runs, because each sweep point settles V_DS afresh within reltol.
op
let idac1 = i(vmp1)
let idac2 = i(vmp2)
let vref_v = v(vref)
let vds_mv = v(vds) * 1000
let vs_mv = v(vs) * 1000
ac lin 1 1 1
let g1 = real(i(vmu)) - real(i(vma))
let i_dac1_ua = op1.idac1 * 1e6
let g1_us = g1 * 1e6
let ratio = op1.idac1 / (g1 * op1.vref_v)
let i_dac2_ratio = op1.idac2 / (0.0375 * op1.idac1)
let vds_mv = op1.vds_mv
let vs_mv = op1.vs_mv
echo "i_dac1_ua = $&i_dac1_ua"
echo "g1_us = $&g1_us"
echo "ratio = $&ratio"
echo "i_dac2_ratio = $&i_dac2_ratio"
echo "vds_mv = $&vds_mv"
echo "vs_mv = $&vs_mv"
.endc
.end
