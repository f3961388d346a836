int2 linear range with the differential output forced across its swing

* supplies and references
vdd vdd 0 {vdd}
bvds2 vds2ref 0 v = 0.06*(temper+273.15)/300.15*0.979
rvds2 vds2ref vds2 10k
vocm ocmref 0 0.55
rocm ocmref vocm 10k
vlow low 0 0
rrst2 low rst2 1k

* input at int1's output CM, with a 1 mV differential step for g2
vstep step 0 0
binp inpref 0 v = 0.55 + v(step)/2
binn innref 0 v = 0.55 - v(step)/2
rinp inpref inp 1k
rinn innref inn 1k

* floating differential force, 1 Mohm each side, common mode left to the CMFB
* The loop current is half of i+ - i-, so g2 is twice its change.
vforce fa fb dc 0
rfa fa outp 1meg
rfb fb outn 1meg
rfloat fb 0 1e12
xdut inp inn outp outn vds2 vocm rst2 ibn vdd 0 sdm_int2
ibn vdd ibn 1u
id2p outp 0 0.075u
id2n outn 0 0.075u

.control
dc vforce 0 0.5 0.01
let i0 = i(vforce)
let cm0 = (v(outp)+v(outn))/2 - v(vocm)
alter vstep dc = 1m
dc vforce 0 0.5 0.01
let i1 = i(vforce)
let vd = dc1.v(outp) - dc1.v(outn)
let g2 = 2*(i1 - dc1.i0)/1m
let g2_us = g2[0]*1e6
let gerr = abs(g2/g2[0] - 1)
let gout = abs(deriv(dc1.i0))
let leak = gout/g2[0]
let cmerr = abs(dc1.cm0)

* largest differential output with g2 within 1%, leak under 1% of g2 and the CM within 20 mV
let k = 0
let range = 0
let count = length(vd)
while k < count
  if gerr[k] < 0.01 & leak[k] < 0.01 & cmerr[k] < 0.02
    let range = vd[k]
  else
    break
  end
  let k = k + 1
end
let range_mv = range*1e3
echo "g2_us = $&g2_us"
echo "range_mv = $&range_mv"
.endc
.end
