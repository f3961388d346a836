kaskade-sdm noise: input-referred noise of int1, dac1 and sdm_bias, 100 Hz to 10 kHz
.param code=8
.include $ROOT/benches/lib/core.spice
.options sparse

* both DAC1 switches on, so the tail splits evenly and int1 balances at zero input
vd d_in 0 0
vdb db_in 0 0
vrst rst1_in 0 0
vbyp byp_in 0 0

* DC servo for the operating point only, its corner lies at 1.6e-10 Hz
vsig vsig servo 0 ac 1
eservo servo 0 sv 0 -1000
esense v1d 0 out1p out1n 1
rsv v1d sv 1e9 noisy=0
csv sv 0 1

* second DAC1 steered into a fixed node, for the noise of the steered current
xbsd dsteer vdda vdda 0 sg13g2_buf_1
xbsdb dbsteer 0 vdda 0 sg13g2_buf_1
xdacs steerp steern dsteer dbsteer trimen byp vbn1 vdda 0 sdm_dac1
vsteerp steerp 0 0.55
vsteern steern 0 0.55
hsteer isteer 0 vsteerp 1

.control
* balanced point, the switch pair left out
* OSDI devices name their summed entry with a trailing space
noise v(out1p,out1n) vsig dec 20 100 10k 1
setplot noise2
let switch_p = "inoise_total_n.xdac1.xmswp.nsg13_lv_nmos "
let switch_n = "inoise_total_n.xdac1.xmswn.nsg13_lv_nmos "
let switches = sqrt(switch_p^2 + switch_n^2)
let vn_balanced = sqrt(inoise_total^2 - switches^2)
let vn_switch_pair_uvrms = 1e6*switches
echo "vn_switch_pair_uvrms = $&vn_switch_pair_uvrms"

* steered DAC current with its bias and replica path, referred by 1/g1
setplot noise1
noise v(isteer) vsig dec 20 100 10k 1
setplot noise4
let in_dac = onoise_total

* V_DS line weighted by the -6 dBFS input, 0.177 V rms over V_DS
noise v(vds) vsig dec 20 100 10k 1
setplot noise6
let vn_vds_line = onoise_total
op
let vds_dc = v(vds)
let g1 = 4e-6*vds_dc/0.12

let vn_dac = noise4.in_dac/g1
let vn_gm = 0.1768*noise6.vn_vds_line/vds_dc
let vn_total = sqrt(noise2.vn_balanced^2 + vn_dac^2 + vn_gm^2)
let vn_balanced_uvrms = 1e6*noise2.vn_balanced
let vn_dac_uvrms = 1e6*vn_dac
let vn_vds_uvrms = 1e6*vn_gm
let vn_uvrms = 1e6*vn_total
echo "vn_balanced_uvrms = $&vn_balanced_uvrms"
echo "vn_dac_uvrms = $&vn_dac_uvrms"
echo "vn_vds_uvrms = $&vn_vds_uvrms"
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
