kaskade-sdm bias loops and the integrators' CMFB: phase margin of each

* supply, reference, trim code 8
vdd vdd 0 {vdd}
vref vref_src 0 0.5
rref vref_src vref 1k
vt3 t3_src 0 {vdd}
rt3 t3_src t3 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
vlow low 0 0

.include $ROOT/benches/lib/bias_loads.spice

* bias and integrators as built, with injection in series with the integrators' CMFB reference pins
xbias vref t0 t1 t2 t3 vds vds2 vs vocm vth vtl vcmo vbn1 vbn2 ib1 ib2 vdd 0 sdm_bias
rcmo vcmo 0 100k
ccmo vcmo 0 1n
vinj_ocm1 ocm1 vocm dc 0 ac 0
vinj_ocm2 ocm2 vocm dc 0 ac 0
xloads vcmo vds vds2 vs ocm1 ocm2 vth vtl vbn1 vbn2 ib1 ib2 low low low vdd 0 bias_loads

* the same with sdm_bias_open, each bias loop opened by a 0 V source in series and a 0 A source into
* its feedback input
xopen vref t0 t1 t2 t3 ovds ovds2 ovs ovocm ovth ovtl vcmo_o ovbn1 ovbn2 oib1 oib2 vdd 0
+ core_o core_f ref_o ref_f vcmo_f ra_o ra_f rb_o rb_f vs_o vs_f xa_o xa_f xb_o xb_f r2_o r2_f sdm_bias_open
vbrk_core core_f core_o dc 0 ac 0
ibrk_core 0 core_f dc 0 ac 0
vbrk_ref ref_f ref_o dc 0 ac 0
ibrk_ref 0 ref_f dc 0 ac 0
vbrk_vcmo vcmo_f vcmo_o dc 0 ac 0
ibrk_vcmo 0 vcmo_f dc 0 ac 0
vbrk_ra ra_f ra_o dc 0 ac 0
ibrk_ra 0 ra_f dc 0 ac 0
vbrk_rb rb_f rb_o dc 0 ac 0
ibrk_rb 0 rb_f dc 0 ac 0
vbrk_vs vs_f vs_o dc 0 ac 0
ibrk_vs 0 vs_f dc 0 ac 0
vbrk_xa xa_f xa_o dc 0 ac 0
ibrk_xa 0 xa_f dc 0 ac 0
vbrk_xb xb_f xb_o dc 0 ac 0
ibrk_xb 0 xb_f dc 0 ac 0
vbrk_r2 r2_f r2_o dc 0 ac 0
ibrk_r2 0 r2_f dc 0 ac 0
rocmo vcmo_o 0 100k
cocmo vcmo_o 0 1n
xoloads vcmo_o ovds ovds2 ovs ovocm ovocm ovth ovtl ovbn1 ovbn2 oib1 oib2 low low low vdd 0 bias_loads

* A 1e14 ohm shunt on every node, far below any AC admittance here, lets the operating point converge at ss,
* 1.32 V and -40 C, where it otherwise failed.
.options klu rshunt=1e14

.control
op

* Opening the loops must leave the operating point as it is.
let offset = 0
foreach node vds vds2 vs vocm vbn1 vbn2
  let offset = max(offset, abs(v({$node}) - v(o{$node})))
end
let offset = max(offset, abs(v(vcmo) - v(vcmo_o)))
let offset_uv = 1e6*offset
echo "open_offset_uv = $&offset_uv"

* the integrators' operating point, which must be balanced inside the output range
let int1_diff_mv = 1e3*(v(xloads.o1p) - v(xloads.o1n))
let int2_diff_mv = 1e3*(v(xloads.o2p) - v(xloads.o2n))
let int1_cm_mv = 500*(v(xloads.o1p) + v(xloads.o1n))
let int2_cm_mv = 500*(v(xloads.o2p) + v(xloads.o2n))
echo "int1_diff_mv = $&int1_diff_mv"
echo "int2_diff_mv = $&int2_diff_mv"
echo "int1_cm_mv = $&int1_cm_mv"
echo "int2_cm_mv = $&int2_cm_mv"

* bias loops
* Middlebrook's double injection: tv from the series voltage, ti from the shunt current, combined so that
* the loading at the break is exact. VCMO is taken at both ends of its load capacitance.
set loops = ( ref ra rb vcmo vcmo vs xa xb r2 )
set names = ( ref ra rb vcmo_0f vcmo_1nf vs replica_aux_a replica_aux_b aux_reference )
set loads = ( 1n 1n 1n 0 1n 1n 1n 1n 1n )
foreach k 1 2 3 4 5 6 7 8 9
  set brk = $loops[$k]
  set name = $names[$k]
  alter cocmo $loads[$k]
  alter @vbrk_{$brk}[acmag] = 1
  ac dec 20 1 1g
  set vplot = $curplot
  let tv = -v({$brk}_o)/v({$brk}_f)
  alter @vbrk_{$brk}[acmag] = 0
  alter @ibrk_{$brk}[acmag] = 1
  ac dec 20 1 1g
  alter @ibrk_{$brk}[acmag] = 0
  let ti = i(vbrk_{$brk})/(1 - i(vbrk_{$brk}))
  let tv = {$vplot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf_{$name}_hz when tdb=0 fall=last
  meas ac phase_{$name} find tph when tdb=0 fall=last
  let pm = 180 + phase_{$name}
  echo "phase_margin_deg = $&pm"
  echo "pm_{$name}_deg = $&pm"
end

* PTAT core
* Its positive loop gain is 1/(1 + gm R_P), about 0.3 in weak inversion, and only falls with frequency,
* so it has no crossover and no phase margin. The largest magnitude over frequency is printed instead.
alter @vbrk_core[acmag] = 1
ac dec 20 1 1g
set vplot = $curplot
let tv = -v(core_o)/v(core_f)
alter @vbrk_core[acmag] = 0
alter @ibrk_core[acmag] = 1
ac dec 20 1 1g
alter @ibrk_core[acmag] = 0
let ti = i(vbrk_core)/(1 - i(vbrk_core))
let tv = {$vplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = vecmax(mag(t))
echo "core_loop_gain = $&gain"

* integrator CMFB loops
* Their feedback inputs are inside sdm_int1 and sdm_int2, so each loop is estimated from the closed-loop
* response to its reference, T = H/(1 - H). The sense branch has a mirror pole that the reference branch
* lacks, so this is an estimate near the crossover. The drain loops are cut at a gate in stability.py.
set names = ( int1_cmfb int2_cmfb )
set sources = ( vinj_ocm1 vinj_ocm2 )
foreach k 1 2
  set name = $names[$k]
  alter @{$sources[$k]}[acmag] = 1
  ac dec 20 1 1g
  alter @{$sources[$k]}[acmag] = 0
  if $k = 1
    let h = (v(xloads.o1p) + v(xloads.o1n))/2/v(ocm1)
  end
  if $k = 2
    let h = (v(xloads.o2p) + v(xloads.o2n))/2/v(ocm2)
  end
  let t = h/(1 - h)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf_{$name}_hz when tdb=0 fall=last
  meas ac phase_{$name} find tph when tdb=0 fall=last
  let pm = 180 + phase_{$name}
  echo "phase_margin_deg = $&pm"
  echo "pm_{$name}_deg = $&pm"
end
.endc
.end
