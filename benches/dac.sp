DAC switching, output resistance and trim dump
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

* data at 640 kHz, real edges
vd d_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.7793u 1.5625u)
vdb db_src 0 pulse({vdd} 0 0.5u 2n 2n 0.7793u 1.5625u)
rd d_src d 500
rdb db_src db 500
vtrim trim_src 0 pwl(0 0 5u 0 5.002u {vdd})
rtrim trim_src trim 1k
vbyp byp 0 0

* outputs held at 0.55 V
vop1 op1_src 0 0.55
vmp1 op1_src op1 0
von1 on1_src 0 0.55
vmn1 on1_src on1 0
vop2 op2_src 0 0.55
vmp2 op2_src op2 0
von2 on2_src 0 0.55
vmn2 on2_src on2 0
xdac1 op1 on1 d db trim byp vbn1 vdd 0 sdm_dac1
xdac2 op2 on2 d db trim byp vbn2 vdd 0 sdm_dac2

.control
* output resistance: D is low at DC, so OUTN carries the current
dc von1 0.45 0.65 0.1 von2 0.45 0.65 0.1
let di1 = i(vmn1)[2] - i(vmn1)[0]
let di2 = i(vmn2)[2] - i(vmn2)[0]
let rout1_gohm = abs(0.2 / di1) / 1e9
let rout2_gohm = abs(0.2 / di2) / 1e9
echo "rout_dac1_gohm = $&rout1_gohm"
echo "rout_dac2_gohm = $&rout2_gohm"

tran 0.5n 8u
let vh = v(vdd)[0] / 2
* steered currents, D=1 window and D=0 window of the third period
meas tran ip1 avg i(vmp1) from=3.9u to=4.3u
meas tran in1 avg i(vmn1) from=4.7u to=4.9u
meas tran ip2 avg i(vmp2) from=3.9u to=4.3u
meas tran in2 avg i(vmn2) from=4.7u to=4.9u
let i_dac1_p_ua = ip1 * 1e6
let i_dac1_n_ua = in1 * 1e6
let i_dac2_p_ua = ip2 * 1e6
let i_dac2_n_ua = in2 * 1e6
let err1_pct = 200 * (ip1 - in1) / (ip1 + in1)
let err2_pct = 200 * (ip2 - in2) / (ip2 + in2)
echo "i_dac1_p_ua = $&i_dac1_p_ua"
echo "i_dac1_n_ua = $&i_dac1_n_ua"
echo "i_dac2_p_ua = $&i_dac2_p_ua"
echo "i_dac2_n_ua = $&i_dac2_n_ua"
echo "dac1_error_pct = $&err1_pct"
echo "dac2_error_pct = $&err2_pct"

* edge to half current, both directions
let h1 = ip1 / 2
let h2 = ip2 / 2
meas tran tr1 trig v(d) val=$&vh rise=3 targ i(vmp1) val=$&h1 rise=3
meas tran tf1 trig v(d) val=$&vh fall=3 targ i(vmp1) val=$&h1 fall=3
meas tran tr2 trig v(d) val=$&vh rise=3 targ i(vmp2) val=$&h2 rise=3
meas tran tf2 trig v(d) val=$&vh fall=3 targ i(vmp2) val=$&h2 fall=3
let delay1_ns = 1e9 * max(tr1, tf1)
let delay2_ns = 1e9 * max(tr2, tf2)
echo "delay_dac1_ns = $&delay1_ns"
echo "delay_dac2_ns = $&delay2_ns"

* trim mode dump
meas tran tp1 avg i(vmp1) from=6u to=8u
meas tran tn1 avg i(vmn1) from=6u to=8u
meas tran tp2 avg i(vmp2) from=6u to=8u
meas tran tn2 avg i(vmn2) from=6u to=8u
let dump1_na = 1e9 * (abs(tp1) + abs(tn1))
let dump2_na = 1e9 * (abs(tp2) + abs(tn2))
echo "trim_leak_dac1_na = $&dump1_na"
echo "trim_leak_dac2_na = $&dump2_na"
.endc
.end
