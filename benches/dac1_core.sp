DAC1 alone: steered levels and data-edge delay

* supply and a tail bias like sdm_bias's DAC1 diode, 4 uA
vdd vdd 0 {vdd}
ibias vdd vbn 4u
xmd0 vbn vbn vds_deg 0 sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmd1 vbn vbn vds_deg 0 sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmd2 vbn vbn vds_deg 0 sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmd3 vbn vbn vds_deg 0 sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmd4 vbn vbn vds_deg 0 sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmd5 vbn vbn vds_deg 0 sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmd6 vbn vbn vds_deg 0 sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmd7 vbn vbn vds_deg 0 sg13_lv_nmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrd vds_deg 0 0 rppd w=2u l=210u

* data at 640 kHz through the latch's output resistance, real edges
vd d_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.7793u 1.5625u)
vdb db_src 0 pulse({vdd} 0 0.5u 2n 2n 0.7793u 1.5625u)
rd d_src d 2k
rdb db_src db 2k
cd d 0 5f
cdb db 0 5f
vtrim trim 0 0
vbyp byp 0 0

* outputs held at V_OCM, currents into the DAC
vop op_src 0 0.55
vmp op_src op 0
von on_src 0 0.55
vmn on_src on 0
xdac op on d db trim byp vbn vdd 0 sdm_dac1

.control
tran 0.2n 5u 0 2n
let vh = v(vdd)[0] / 2

* levels in the D = 1 and D = 0 halves of the third period
meas tran ip avg i(vmp) from=3.9u to=4.3u
meas tran in avg i(vmn) from=4.7u to=5.0u
let i_dac1_p_ua = ip * 1e6
let i_dac1_n_ua = in * 1e6
let dac1_mismatch_pct = 200 * (ip - in) / (ip + in)
echo "i_dac1_p_ua = $&i_dac1_p_ua"
echo "i_dac1_n_ua = $&i_dac1_n_ua"
echo "dac1_mismatch_pct = $&dac1_mismatch_pct"

* third rising and falling data edge to half of the OUTP current
let half = ip / 2
meas tran t_drise when v(d)=$&vh rise=1 td=3.6u
meas tran t_irise when i(vmp)=$&half rise=1 td=3.6u
meas tran t_dfall when v(d)=$&vh fall=1 td=4.35u
meas tran t_ifall when i(vmp)=$&half fall=1 td=4.35u
let delay_rise_ns = 1e9 * (t_irise - t_drise)
let delay_fall_ns = 1e9 * (t_ifall - t_dfall)
let delay_dac1_ns = max(delay_rise_ns, delay_fall_ns)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_dac1_ns = $&delay_dac1_ns"
.endc
.end
