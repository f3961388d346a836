* one side of the DC test after a code set in trim mode, pins and stop time set by the caller
.include $ROOT/benches/lib/modulator.spice
.csparam vsup={vdd}
.csparam side={vin_fs}
.csparam max_step={max_step}
.csparam tstop={tstop}

vvin vind 0 {vin_fs*vref}
rrstn rstn_src rstn 1k
rtrim trim_src trim 1k
vtdir tdir 0 0
.save v(dout) v(rst1) v(trimen) v(tco0) v(tco1) v(tco2) v(tco3)
.save v(xafe.out1p) v(xafe.out1n) v(xafe.out2p) v(xafe.out2n)

.control
let tclk = 781.25e-9
tran 781.25n $&tstop 0 $&max_step
rusage totcputime
let points_per_clock = length(time)*tclk/tstop
echo "points_per_clock = $&points_per_clock"

* sequence of the control logic
let half = vsup/2
let high = 0.75*vsup
meas tran first_release when v(rst1)=$&half fall=1
meas tran trim_rise when v(trimen)=$&half rise=1
meas tran code_load when v(tco2)=$&high rise=1
meas tran trim_fall when v(trimen)=$&half fall=1
meas tran trel when v(rst1)=$&half fall=2
meas tran tco0_v find v(tco0) at=$&trel
meas tran tco1_v find v(tco1) at=$&trel
meas tran tco2_v find v(tco2) at=$&trel
meas tran tco3_v find v(tco3) at=$&trel
echo "first_release = $&first_release"
echo "trim_rise = $&trim_rise"
echo "code_load = $&code_load"
echo "trim_fall = $&trim_fall"
echo "release = $&trel"
echo "tco0_v = $&tco0_v"
echo "tco1_v = $&tco1_v"
echo "tco2_v = $&tco2_v"
echo "tco3_v = $&tco3_v"

* bits at n tclk after the second release, as in the DC test
let first = floor(trel/tclk) + 2 + 16
let last = first + 255
set first = "$&first"
set last = "$&last"
let bitv = v(dout)
linearize bitv
let bits = bitv[$first, $last]
let mean_fs = 2*mean(bits)/const.vsup - 1
let error_fs = abs(mean_fs - const.side)
echo "mean_fs = $&mean_fs"
echo "mean_error_fs = $&error_fs"
setplot tran1

* least margin of the integrator outputs to 0.25 V .. vdd - 0.2 V after the second release
meas tran lo1p min v(xafe.out1p) from=$&trel to=$&tstop
meas tran hi1p max v(xafe.out1p) from=$&trel to=$&tstop
meas tran lo1n min v(xafe.out1n) from=$&trel to=$&tstop
meas tran hi1n max v(xafe.out1n) from=$&trel to=$&tstop
meas tran lo2p min v(xafe.out2p) from=$&trel to=$&tstop
meas tran hi2p max v(xafe.out2p) from=$&trel to=$&tstop
meas tran lo2n min v(xafe.out2n) from=$&trel to=$&tstop
meas tran hi2n max v(xafe.out2n) from=$&trel to=$&tstop
compose lows values lo1p lo1n lo2p lo2n
compose highs values hi1p hi1n hi2p hi2n
let low = vecmin(lows)
let top = vecmax(highs)
compose margins values low-0.25 vsup-0.2-top
let swing_margin_mv = 1e3*vecmin(margins)
echo "swing_margin_mv = $&swing_margin_mv"
.endc
.end
