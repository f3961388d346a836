core input-referred offset, DAC steered to each side

* The offset is the input at which int1's differential current, averaged over the two DAC states,
* is zero. A 0 V source across int1's outputs holds their difference at zero, leaves the common mode
* to the CMFB and carries that current. Each state is taken at zero input and at vstep, and the zero
* of their sum is found by a linear step, because the input never leaves a few tens of millivolts.
* A servo that balances each state alone would drive the input to full scale, where the pair
* leaves triode at slow_cold and overstates the offset by up to a half.

.param code=8
* Three mismatch samples at slow_cold found no operating point at zero input with the DAC on its second side,
* where gmin and source stepping and the transient start all failed. 1 Tohm from every node lets them converge
* and moved the offset of a sample that converged without it by 0.03 uV.
.options rshunt=1e12
.include $ROOT/benches/lib/offset_core.spice

vin vsig 0 0
vshort out1p out1n 0

* DAC data and reset through the harness buffers
vd d_in 0 {vdd}
vdb db_in 0 0
vrst rst1_in 0 0

.control
let vstep = 10m

* D = 1
op
let i1_zero = i(vshort)
let vsupply = v(vdda)
let vds_d1 = v(vds)
let cm_d1 = (v(out1p) + v(out1n))/2 - v(vocm)
alter vin dc = $&vstep
op
let i1_step = i(vshort)

* D = 0
alter vd dc = 0
alter vdb dc = $&op1.vsupply
op
let i0_step = i(vshort)
alter vin dc = 0
op
let i0_zero = i(vshort)
let cm_d0 = (v(out1p) + v(out1n))/2 - v(vocm)

* linear step to the zero of the summed current
let g1 = (op2.i1_step - op1.i1_zero)/vstep
let g0 = (op3.i0_step - i0_zero)/vstep
let vos = -(op1.i1_zero + i0_zero)/(g1 + g0)
let vos_signed_mv = 1e3*vos
let vos_mv = abs(vos_signed_mv)
let g1_us = 1e6*abs(g1 + g0)
let i_dac1_ua = 1e6*abs(op1.i1_zero - i0_zero)
let cm_error_mv = 1e3*max(abs(op1.cm_d1), abs(cm_d0))

* A failed operating point can leave the bias off or the outputs railed, so the figure is printed
* only when V_DS, the output common mode, both slopes and the steered current are in range.
let ok = (op1.vds_d1 gt 0.05) * (op1.vds_d1 lt 0.25) * (cm_error_mv lt 50)
let ok = ok * (g1*g0 gt 0) * (g1_us gt 1) * (abs(g1 - g0) lt 0.1*abs(g1))
let ok = ok * (i_dac1_ua gt 1) * (i_dac1_ua lt 8)
echo "g1_us = $&g1_us"
echo "i_dac1_ua = $&i_dac1_ua"
echo "cm_error_mv = $&cm_error_mv"
echo "op_ok = $&ok"
echo "vos_signed_mv = $&vos_signed_mv"
if ok eq 1
  echo "vos_mv = $&vos_mv"
end
.endc
.end
