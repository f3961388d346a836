int1 CMFB range with the differential output forced across +-0.2 V

* supplies and references
vdd vdd 0 {vdd}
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
rrst2 low rst2 1k
vinp inpref 0 0.65
vinn innref 0 0.65
rinp inpref vinp 1k
rinn innref vinn 1k

* int1 loaded by int2 and the DAC stand-in
xdut vinp vinn outp outn vds vs vocm vth vtl rst1 trst dir ibn vdd 0 sdm_int1
ibn vdd ibn 1u
idap outp 0 2u
idan outn 0 2u
xint2 outp outn o2p o2n vds2 vocm rst2 ibn2 vdd 0 sdm_int2
ibn2 vdd ibn2 1u
id2p o2p 0 0.075u
id2n o2n 0 0.075u

* floating differential force, 1 Mohm each side, leaves the common mode to the CMFB
vforce fa fb dc 0
rfa fa outp 1meg
rfb fb outn 1meg
rfloat fb 0 1e12

* common-mode test current for the CMFB gain
icmp 0 outp dc 0 ac 1n
icmn 0 outn dc 0 ac 1n

.control
dc vforce -0.2 0.2 0.01
let vod = v(outp) - v(outn)
let cm_error = abs((v(outp)+v(outn))/2 - v(vocm))*1e3
let cm_error_mv = vecmax(cm_error)
let vod_min = vecmin(vod)
let vod_max = vecmax(vod)
echo "cm_error_mv = $&cm_error_mv"
echo "vod_min_v = $&vod_min"
echo "vod_max_v = $&vod_max"

* CMFB gain from the output CM to the load gates, at 1 Hz
set gaindb = 1000
foreach level -0.2 -0.1 0 0.1 0.2
  alter vforce dc = $level
  ac lin 1 1 1
  let gain = abs(v(xdut.z)/((v(outp)+v(outn))/2))
  let gdb = db(gain)
  if gdb < $gaindb
    set gaindb = "$&gdb"
  end
end
echo "cmfb_gain_db = $gaindb"
.endc
.end
