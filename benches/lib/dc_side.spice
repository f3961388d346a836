* one side of the DC test, vin_fs set by the caller
.include $ROOT/benches/lib/modulator.spice
.include $ROOT/benches/lib/code_pins.spice
.csparam vsup={vdd}
.csparam side={vin_fs}
.csparam max_step={max_step}

* input from VCMO, reset released after two clocks, normal mode
vvin vind 0 {vin_fs*vref}
vrstn rstn_src 0 pwl(0 0 {2*tclk+tclk/4} 0 {2*tclk+tclk/4+2n} {vdd})
rrstn rstn_src rstn 1k
vtrim trim 0 0
vtdir tdir 0 0
.save v(dout) v(rst1) v(xafe.out1p) v(xafe.out1n) v(xafe.out2p) v(xafe.out2n)

.control
let tclk = 781.25e-9
tran 781.25n 320u 0 $&max_step
rusage totcputime
let points_per_clock = length(time)*tclk/320e-6
echo "points_per_clock = $&points_per_clock"

* bits at n tclk, half a clock after the comparator's edge
let half = vsup/2
meas tran trel when v(rst1)=$&half fall=1
let first = floor(trel/tclk) + 2 + 16
let last = first + 255
set first = "$&first"
set last = "$&last"
let bitv = v(dout)

* linearize makes a plot of its own, so the indices go across as variables
linearize bitv
let bits = bitv[$first, $last]
let mean_fs = 2*mean(bits)/const.vsup - 1
let error_fs = abs(mean_fs - const.side)
echo "mean_fs = $&mean_fs"
echo "mean_error_fs = $&error_fs"
setplot tran1

* least margin of the integrator outputs to 0.25 V .. vdd - 0.2 V while the loop runs
meas tran lo1p min v(xafe.out1p) from=$&trel to=320u
meas tran hi1p max v(xafe.out1p) from=$&trel to=320u
meas tran lo1n min v(xafe.out1n) from=$&trel to=320u
meas tran hi1n max v(xafe.out1n) from=$&trel to=320u
meas tran lo2p min v(xafe.out2p) from=$&trel to=320u
meas tran hi2p max v(xafe.out2p) from=$&trel to=320u
meas tran lo2n min v(xafe.out2n) from=$&trel to=320u
meas tran hi2n max v(xafe.out2n) from=$&trel to=320u
compose lows values lo1p lo1n lo2p lo2n
compose highs values hi1p hi1n hi2p hi2n
let low = vecmin(lows)
let high = vecmax(highs)
compose margins values low-0.25 vsup-0.2-high
let swing_margin_mv = 1e3*vecmin(margins)
echo "swing_margin_mv = $&swing_margin_mv"
.endc
.end
