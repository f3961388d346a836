int1 drain error of each regulation amplifier, main and auxiliary

* supplies and references
vdd vdd 0 {vdd}
bvds vdsref 0 v = 0.12*(temper+273.15)/300.15*0.979
rvds vdsref vds 10k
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
vin inref 0 0.65
rinp inref vinp 1k
rinn inref vinn 1k

* outputs held at V_OCM, so that an untrimmed offset cannot rail them
xdut vinp vinn hp hn vds vs vocm vth vtl rst1 trst dir ibn vdd 0 sdm_int1
ibn vdd ibn 1u
vhp hp 0 0.55
vhn hn 0 0.55

.control
op
let drain_error_p_mv = (v(xdut.dp) - v(vds))*1e3
let drain_error_n_mv = (v(xdut.dn) - v(vds))*1e3
echo "drain_error_p_mv = $&drain_error_p_mv"
echo "drain_error_n_mv = $&drain_error_n_mv"

* auxiliary drains against V_S + V_DS, and the reference they follow
let aux_reference_error_mv = (v(xdut.vsd) - v(vs) - v(vds))*1e3
let aux_drain_error_p_mv = (v(xdut.ap) - v(xdut.vsd))*1e3
let aux_drain_error_n_mv = (v(xdut.an) - v(xdut.vsd))*1e3
let aux_drain_p_mv = v(xdut.ap)*1e3
echo "aux_reference_error_mv = $&aux_reference_error_mv"
echo "aux_drain_error_p_mv = $&aux_drain_error_p_mv"
echo "aux_drain_error_n_mv = $&aux_drain_error_n_mv"
echo "aux_drain_p_mv = $&aux_drain_p_mv"
.endc
.end
