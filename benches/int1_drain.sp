int1 drain error of each regulation amplifier

* supplies and references
vdd vdd 0 {vdd}
bvds vdsref 0 v = 0.12*(temper+273.15)/300.15*0.979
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
vin inref 0 0.65
rinp inref vinp 1k
rinn inref vinn 1k

* outputs held at V_OCM, so that an untrimmed offset cannot rail them
xdut vinp vinn hp hn vds vocm vth vtl rst1 trst dir ibn vdd 0 sdm_int1
ibn vdd ibn 1u
vhp hp 0 0.55
vhn hn 0 0.55

.control
op
let drain_error_p_mv = (v(xdut.dp) - v(vds))*1e3
let drain_error_n_mv = (v(xdut.dn) - v(vds))*1e3
echo "drain_error_p_mv = $&drain_error_p_mv"
echo "drain_error_n_mv = $&drain_error_n_mv"
.endc
.end
