* the whole modulator running at zero input, max_step set by the caller
.param vin_fs=0 code=8
.include $ROOT/benches/lib/modulator.spice
.include $ROOT/benches/lib/code_pins.spice
.csparam vsup={vdd}
.csparam max_step={max_step}
* The logic's XSPICE devices would cut trtol to 1 for the whole circuit, which costs 40 % more time points.
.options xtrtol=7

* zero input, reset released after two clocks, normal mode
vvin vind 0 {vin_fs*vref}
vrstn rstn_src 0 pwl(0 0 {2*tclk+tclk/4} 0 {2*tclk+tclk/4+2n} {vdd})
rrstn rstn_src rstn 1k
vtrim trim 0 0
vtdir tdir 0 0
.save v(rst1) i(vdda) i(vddd)

.control
let tclk = 781.25e-9
tran 781.25n 145u 0 $&max_step

* 32 clocks of the running loop, 16 clocks after the hold ends
let half = vsup/2
meas tran trel when v(rst1)=$&half fall=1
let t0 = trel + 16*tclk
let t1 = t0 + 32*tclk
meas tran idda avg i(vdda) from=$&t0 to=$&t1
meas tran iddd avg i(vddd) from=$&t0 to=$&t1
let analog_uw = -1e6*idda*vsup
let digital_uw = -1e6*iddd*vsup
echo "analog_uw = $&analog_uw"
echo "digital_uw = $&digital_uw"
.endc
.end
