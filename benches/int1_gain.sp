int1 DC gain and small-signal time constant

* supplies and references
vdd vdd 0 {vdd}
vddi1 vddi1 0 {vdd}
vddi2 vddi2 0 {vdd}
bvds vdsref 0 v = 0.12*(temper+273.15)/300.15*0.979
rvds vdsref vds 10k
bvds2 vds2ref 0 v = 0.06*(temper+273.15)/300.15*0.979
rvds2 vds2ref vds2 10k
* V_S as sdm_bias makes it, about 0.151 V at 27 C rising 0.1 mV/K, from a buffer
bvs vsref 0 v = 0.151 + 1e-4*(temper - 27)
rvs vsref vs 1k
vocm ocmref 0 0.55
rocm ocmref vocm 10k
vth thref 0 0.70
rth thref vth 10k
vtl tlref 0 0.40
rtl tlref vtl 10k
vlow low 0 0
rrst low rst1 1k
rtrst low trst 1k
rdir low dir 1k
* int2 in reset, as in trim mode, where the DC gain counts. Running, its outputs hang on int1's offset
* times both gains, and ngspice found the operating point only by its transient fallback.
rrst2 vdd rst2 1k

* input at 0.65 V common mode
vinp inpref 0 dc 0.65 ac 0.5
vinn innref 0 dc 0.65 ac -0.5
rinp inpref vinp 1k
rinn innref vinn 1k

* integrator under test, loaded by int2 and the DAC stand-in
xa vinp vinn outp outn vds vs vocm vth vtl rst1 trst dir ibna vddi1 0 sdm_int1
ibna vdd ibna 1u
idap outp 0 2u
idan outn 0 2u
xa2 outp outn o2p o2n vds2 vocm rst2 ibna2 vddi2 0 sdm_int2
ibna2 vdd ibna2 1u
id2p o2p 0 0.075u
id2n o2n 0 0.075u
co2p o2p 0 10f
co2n o2n 0 10f

* g1: outputs held at V_OCM, same input
xg vinp vinn hp hn vds vs vocm vth vtl rst1 trst dir ibng vdd 0 sdm_int1
ibng vdd ibng 1u
vhp hp 0 0.55
vhn hn 0 0.55

* C1 as loaded: differential test current into the outputs, inputs quiet
xc cinp cinn cp cn vds vs vocm vth vtl rst1 trst dir ibnc vdd 0 sdm_int1
ibnc vdd ibnc 1u
vcinp cinp 0 0.65
vcinn cinn 0 0.65
icp 0 cp dc 1u ac 0.5
icn cp cn dc 0 ac 0
icn2 0 cn dc 1u ac -0.5
xc2 cp cn c2p c2n vds2 vocm rst2 ibnc2 vdd 0 sdm_int2
ibnc2 vdd ibnc2 1u
idcp cp 0 3u
idcn cn 0 3u
cc2p c2p 0 10f
cc2n c2n 0 10f

.control
op
let p_int1_uw = -i(vddi1)*v(vddi1)*1e6
let p_int2_uw = -i(vddi2)*v(vddi2)*1e6
let vocm_err_mv = ((v(outp)+v(outn))/2 - v(vocm))*1e3
let vod_mv = (v(outp)-v(outn))*1e3
echo "p_int1_uw = $&p_int1_uw"
echo "p_int2_uw = $&p_int2_uw"
echo "out_cm_error_mv = $&vocm_err_mv"
echo "out_diff_mv = $&vod_mv"

ac dec 5 1e-4 1e6
* points: 1e-4 Hz at 0, 10 Hz at 25, 10 kHz at 40, 100 kHz at 45
let h = (v(outp)-v(outn))/(v(vinp)-v(vinn))
let gain = abs(h)
let dc_gain_db = db(gain[0])
let gm = real((i(vhp)-i(vhn))/(v(vinp)-v(vinn)))
let g1_us = gm[25]*1e6
let ceff = 0.5/(2*pi*frequency*abs(v(cp)-v(cn)))
let c1_pf = ceff[45]*1e12
let tau_us = 2*c1_pf/g1_us
let tauac = 1/(2*pi*frequency*gain)
let tau_ac_us = tauac[40]*1e6
echo "dc_gain_db = $&dc_gain_db"
echo "g1_us = $&g1_us"
echo "c1_pf = $&c1_pf"
echo "tau_us = $&tau_us"
echo "tau_ac_us = $&tau_ac_us"
.endc
.end
