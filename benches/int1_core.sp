int1 alone: DC gain and g1

* supply and port biases as sdm_bias sets them at code 8
vdd vdd 0 {vdd}
bvds vdsref 0 v = 0.12*(temper+273.15)/300.15*0.979
rvds vdsref vds 10k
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
ibn vdd ibn 1u

* input at 0.65 V common mode through the driver's resistance
vinp inpref 0 dc 0.65 ac 0.5
vinn innref 0 dc 0.65 ac -0.5
rinp inpref vinp 1k
rinn innref vinn 1k

* outputs loaded by the DAC's common-mode current and int2's input pair
xdut vinp vinn outp outn vds vs vocm vth vtl rst1 trst dir ibn vdd 0 sdm_int1
idp outp 0 2u
idn outn 0 2u
cop outp 0 20f
con outn 0 20f

.control
op
let out_cm_error_mv = ((v(outp)+v(outn))/2 - v(vocm))*1e3
echo "out_cm_error_mv = $&out_cm_error_mv"

ac dec 5 1e-4 1e6
* points: 1e-4 Hz at 0, 10 kHz at 40
let gain = abs((v(outp)-v(outn))/(v(vinp)-v(vinn)))
let dc_gain_db = db(gain[0])
let tauac = 1/(2*pi*frequency*gain)
let tau_ac_us = tauac[40]*1e6
echo "dc_gain_db = $&dc_gain_db"
echo "tau_ac_us = $&tau_ac_us"
.endc
.end
