int1 third harmonic from a DC sweep of the differential input

.param cm = 0.65
.param code = 0.979

* supplies and references
vdd vdd 0 {vdd}
bvds vdsref 0 v = 0.12*(temper+273.15)/300.15*code
rvds vdsref vds 10k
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

* one cycle of a 0.125 V peak cosine per side in 64 steps
vphase phase 0 0
binp inpref 0 v = cm + 0.125*cos(v(phase)*pi/32)
binn innref 0 v = cm - 0.125*cos(v(phase)*pi/32)
rinp inpref vinp 1k
rinn innref vinn 1k

* outputs held at V_OCM, differential current measured
xdut vinp vinn hp hn vds vocm vth vtl rst1 trst dir ibn vdd 0 sdm_int1
ibn vdd ibn 1u
vhp hp 0 0.55
vhn hn 0 0.55

.control
* planned input CM and code 8 first, then the scan over CM and V_DS
dc vphase 0 63 1
let idiff = i(vhn) - i(vhp)
let theta = v(phase)*pi/32
let first = sqrt(mean(idiff*cos(theta))^2 + mean(idiff*sin(theta))^2)
let third = sqrt(mean(idiff*cos(3*theta))^2 + mean(idiff*sin(3*theta))^2)
let hd3_dbc = 20*log10(third/first)
echo "hd3_dbc = $&hd3_dbc"
let gm_large_us = 2*first/0.25*1e6
echo "gm_large_us = $&gm_large_us"

alterparam cm = 0.55
alterparam code = 0.979
reset
dc vphase 0 63 1
let idiff = i(vhn) - i(vhp)
let theta = v(phase)*pi/32
let first = sqrt(mean(idiff*cos(theta))^2 + mean(idiff*sin(theta))^2)
let third = sqrt(mean(idiff*cos(3*theta))^2 + mean(idiff*sin(3*theta))^2)
let hd3_cm055_dbc = 20*log10(third/first)
echo "hd3_cm055_dbc = $&hd3_cm055_dbc"

alterparam cm = 0.60
alterparam code = 0.979
reset
dc vphase 0 63 1
let idiff = i(vhn) - i(vhp)
let theta = v(phase)*pi/32
let first = sqrt(mean(idiff*cos(theta))^2 + mean(idiff*sin(theta))^2)
let third = sqrt(mean(idiff*cos(3*theta))^2 + mean(idiff*sin(3*theta))^2)
let hd3_cm060_dbc = 20*log10(third/first)
echo "hd3_cm060_dbc = $&hd3_cm060_dbc"

alterparam cm = 0.70
alterparam code = 0.979
reset
dc vphase 0 63 1
let idiff = i(vhn) - i(vhp)
let theta = v(phase)*pi/32
let first = sqrt(mean(idiff*cos(theta))^2 + mean(idiff*sin(theta))^2)
let third = sqrt(mean(idiff*cos(3*theta))^2 + mean(idiff*sin(3*theta))^2)
let hd3_cm070_dbc = 20*log10(third/first)
echo "hd3_cm070_dbc = $&hd3_cm070_dbc"

alterparam cm = 0.75
alterparam code = 0.979
reset
dc vphase 0 63 1
let idiff = i(vhn) - i(vhp)
let theta = v(phase)*pi/32
let first = sqrt(mean(idiff*cos(theta))^2 + mean(idiff*sin(theta))^2)
let third = sqrt(mean(idiff*cos(3*theta))^2 + mean(idiff*sin(3*theta))^2)
let hd3_cm075_dbc = 20*log10(third/first)
echo "hd3_cm075_dbc = $&hd3_cm075_dbc"

alterparam cm = 0.65
alterparam code = 0.72
reset
dc vphase 0 63 1
let idiff = i(vhn) - i(vhp)
let theta = v(phase)*pi/32
let first = sqrt(mean(idiff*cos(theta))^2 + mean(idiff*sin(theta))^2)
let third = sqrt(mean(idiff*cos(3*theta))^2 + mean(idiff*sin(3*theta))^2)
let hd3_code0_dbc = 20*log10(third/first)
echo "hd3_code0_dbc = $&hd3_code0_dbc"

alterparam cm = 0.65
alterparam code = 1.28
reset
dc vphase 0 63 1
let idiff = i(vhn) - i(vhp)
let theta = v(phase)*pi/32
let first = sqrt(mean(idiff*cos(theta))^2 + mean(idiff*sin(theta))^2)
let third = sqrt(mean(idiff*cos(3*theta))^2 + mean(idiff*sin(3*theta))^2)
let hd3_code15_dbc = 20*log10(third/first)
echo "hd3_code15_dbc = $&hd3_code15_dbc"
.endc
.end
