kaskade-sdm startup: bias settling after a 10 us supply ramp, sdm_bias with its next stages

* supply ramp through its source resistance, reference present from the start
vsup vdd_src 0 pwl(0 0 10u {vdd})
rsup vdd_src vdd 1
cdd vdd 0 100p
vref vref_src 0 0.5
rref vref_src vref 1k

* trim code 8, reset held while the bias settles
rt3 vdd t3 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
vlow low 0 0

.include $ROOT/benches/lib/bias_loads.spice

xbias vref t0 t1 t2 t3 vds vds2 vs vocm vth vtl vcmo vbn1 vbn2 ib1 ib2 vdd 0 sdm_bias
rcmo vcmo 0 100k
ccmo vcmo 0 1n
vmib1 ib1 ib1_load dc 0
vmib2 ib2 ib2_load dc 0
xloads vcmo vds vds2 vs vocm vocm vth vtl vbn1 vbn2 ib1_load ib2_load vdd vdd low vdd 0 bias_loads

.options method=gear reltol=1e-4 klu
.save v(vdd) v(vds) v(vds2) v(vs) v(vocm) v(vth) v(vtl) v(vcmo) v(vbn1) v(vbn2) i(vmib1) i(vmib2)
+ v(xbias.xloops.ns) v(xbias.xloops.r_top) v(xbias.xloops.vsd) v(xloads.x1.vsd) v(xloads.xdac1.gf) v(xloads.xdac2.gf)

.control
* At a 100 ns maximum step ngspice stopped with 'timestep too small' at 11.2 us at ss, 1.32 V and -40 C.
tran 10n 300u 0 50n

* Each node's final value is its value at 300 us. A node counts as settled from the last time it was
* outside 1% of that value. A node still moving by more than 0.2% over the last 60 us, a core that never
* started, or a transient that stopped short reads as 1000 us, so that it cannot pass.
let ramp_end = 10u
let tail_start = 240u
let worst = 0
let tailmask = time ge tail_start
let core_final = v(xbias.xloops.ns)[length(time) - 1]
let core_mv = 1e3*core_final
echo "core_mv = $&core_mv"
set names = ( vds vds2 vocm vth vtl vcmo vbn1 vbn2 core ref_top dac1_gate dac2_gate vs replica_vsd int1_vsd ib1 ib2 )
set nodes = ( vds vds2 vocm vth vtl vcmo vbn1 vbn2 xbias.xloops.ns xbias.xloops.r_top xloads.xdac1.gf xloads.xdac2.gf
+ vs xbias.xloops.vsd xloads.x1.vsd )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  set name = $names[$k]
  if $k = 16
    let wave = i(vmib1)
  end
  if $k = 17
    let wave = i(vmib2)
  end
  if $k lt 16
    let wave = v($nodes[$k])
  end
  let final = wave[length(time) - 1]
  let deviation = abs(wave - final)/abs(final)
  let last_out = vecmax(time*(deviation gt 0.01))
  let settle = max(last_out - ramp_end, 0)
  let drift = vecmax(deviation*tailmask)
  if drift gt 0.002
    let settle = 1e-3
  end
  let settle_node_us = 1e6*settle
  echo "settle_{$name}_us = $&settle_node_us"
  let worst = max(worst, settle)
end
if core_final lt 0.02 or time[length(time) - 1] lt 299.9u
  let worst = 1e-3
end
let settle_us = 1e6*worst
echo "settle_us = $&settle_us"
.endc
.end
