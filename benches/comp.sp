sdm_comp offset, hysteresis, delay, trim mux and reset hold

.param tclk=781.25n
.param vcm=0.55
.param nstep=10
.param first=13.5m
.param ratio=0.55
.param preset=30m
.param vstep=2m
.param vtrim=60m
.param frame0={tclk}
.param frame1={frame0+4*nstep*tclk}
.param tau={4*tclk/ln(1/ratio)}
.param edge=2n
.param lead=20n
.param fast=100p
.param win=160n
.param wslope=20n
.param starta={frame0+3*tclk/2}
.param startb={frame0+7*tclk/2}
.param gain={1n*first/(win+wslope)}

* supplies
vdda vdda 0 {vdd}
vcomp vddc 0 {vdd}

* clock through a kit inverter pair
* Rising edges at (k + 1/2) periods. The bench sources switch in 100 ps and the kit inverters shape
* the edges that the comparator sees. With 2 ns ramps about one run in twenty stopped with
* 'timestep too small' while a source-driven inverter was switching, and slower ramps failed more often.
vclk clks 0 pulse(0 {vdd} {tclk/2} {fast} {fast} {tclk/2-fast} {tclk})
rclk clks clkr 100
cclk clkr 0 5f
xck1 clka clkr vdda 0 sg13g2_inv_1
xck2 ckc clka vdda 0 sg13g2_inv_1

* threshold search
* Two searches run interleaved in frames of four clocks: +preset, test A, -preset, test B.
* A finds the threshold after a 1 decision, B after a 0. Each test moves its level toward the
* threshold by first*ratio^k, so after nstep frames it lies within first*ratio^nstep/(1 - ratio).
* Every level is applied 20 ns after a rising edge and has a whole period to settle.
vsel0 sel0 0 pulse(0 1 {frame0-tclk/2+lead} {edge} {edge} {tclk-edge} {4*tclk})
vsel1 sel1 0 pulse(0 1 {frame0+tclk/2+lead} {edge} {edge} {tclk-edge} {4*tclk})
vsel2 sel2 0 pulse(0 1 {frame0+3*tclk/2+lead} {edge} {edge} {tclk-edge} {4*tclk})
vsel3 sel3 0 pulse(0 1 {frame0+5*tclk/2+lead} {edge} {edge} {tclk-edge} {4*tclk})
vgate gate 0 pwl(0 1 {frame1-tclk/2+lead} 1 {frame1-tclk/2+lead+edge} 0)
vgw gw 0 pwl(0 1 {frame1+tclk/2} 1 {frame1+tclk/2+edge} 0)

* search levels, each moved in a window after its test decision
vwa wa 0 pulse(0 1 {frame0+3*tclk/2+100n} {wslope} {wslope} {win} {4*tclk})
vwb wb 0 pulse(0 1 {frame0+7*tclk/2+100n} {wslope} {wslope} {win} {4*tclk})
* Braces inside a B-source expression are pasted in without parentheses, so each is wrapped.
ca va 0 1n
ra va 0 1T
cb vb 0 1n
rb vb 0 1T
ba 0 va i=({gain})*exp(-(time-({starta}))/({tau}))*(1-2*v(q)/({vdd}))*v(wa)*v(gw)
bb 0 vb i=({gain})*exp(-(time-({startb}))/({tau}))*(1-2*v(q)/({vdd}))*v(wb)*v(gw)

* closing sequence about the found threshold
* V1 selected, then -vstep and +vstep for the delay, then -vstep under RST1 and after it
vtail tail 0 pwl(0 0 {frame1-tclk/2+lead} 0 {frame1-tclk/2+lead+edge} {-vstep}
+ {frame1+3*tclk/2+lead} {-vstep} {frame1+3*tclk/2+lead+edge} {vstep}
+ {frame1+5*tclk/2+lead} {vstep} {frame1+5*tclk/2+lead+edge} {-vstep})
bsd sd 0 v=v(gate)*(({preset})*(v(sel0)-v(sel2)) + v(sel1)*v(va) + v(sel3)*v(vb))
+ + (1-v(gate))*((v(va)+v(vb))/2 + v(tail))
esp sp 0 vol='{vcm}+0.5*v(sd)'
esn sn 0 vol='{vcm}-0.5*v(sd)'

* second-integrator-like source impedance
rsp sp inp 20k
rsn sn inn 20k
cfloat inp inn 1.95p
cinp inp 0 0.2p
cinn inn 0 0.2p

* first-integrator outputs for the mux check
vv1p s1p 0 {vcm+vtrim/2}
vv1n s1n 0 {vcm-vtrim/2}
rv1p s1p v1p 20k
rv1n s1n v1n 20k
cv1p v1p 0 0.5p
cv1n v1n 0 0.5p

* trim select and reset through kit inverters
* TRIM_EN high for the first closing clock, RST1 high for the first period and the fourth and fifth closing clocks
vtrim ts 0 pwl(0 {vdd} {frame1-tclk/2+lead} {vdd} {frame1-tclk/2+lead+fast} 0
+ {frame1+tclk/2+lead} 0 {frame1+tclk/2+lead+fast} {vdd})
rtrim ts tsr 100
ctrim tsr 0 5f
xte trim_en tsr vdda 0 sg13g2_inv_1
vrst rs 0 pwl(0 0 {tclk} 0 {tclk+fast} {vdd} {frame1+5*tclk/2+lead} {vdd}
+ {frame1+5*tclk/2+lead+fast} 0 {frame1+9*tclk/2+lead} 0 {frame1+9*tclk/2+lead+fast} {vdd})
rrst rs rsr 100
crst rsr 0 5f
xrs rst1 rsr vdda 0 sg13g2_inv_1

xdut ckc rst1 inp inn v1p v1n trim_en q qb vddc 0 sdm_comp

* loads: two DAC drivers on each side, DOUT buffer on Q
xlq1 lq1 q vdda 0 sg13g2_inv_1
xlq2 lq2 q vdda 0 sg13g2_inv_1
xlq3 dout q vdda 0 sg13g2_buf_1
xlb1 lb1 qb vdda 0 sg13g2_inv_1
xlb2 lb2 qb vdda 0 sg13g2_inv_1
cwq q 0 5f
cwqb qb 0 5f

.control
save v(q) v(qb) v(ckc) v(sd) v(va) v(vb) v(xdut.ck) v(vdda) i(vcomp)
let t = 781.25e-9
let nstep = 10
let f0 = t
let f1 = f0 + 4*nstep*t
let tstop = f1 + 6.2*t

tran 10n $&tstop 0 50n
let vsupply = mean(v(vdda))
let vh = vsupply/2

* thresholds after a 1 (A) and after a 0 (B)
let tend = f1 + 0.4*t
meas tran trip_a find v(va) at=$&tend
meas tran trip_b find v(vb) at=$&tend
let offset_mv = 1e3*(trip_a + trip_b)/2
let hysteresis_mv = 1e3*(trip_b - trip_a)
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* delay from the CLK pin at vstep beyond the threshold
let td1 = f1 + 1.2*t
meas tran dfall trig v(ckc) val=vh rise=1 td=$&td1 targ v(q) val=vh fall=1 td=$&td1
let td2 = f1 + 2.2*t
meas tran drise trig v(ckc) val=vh rise=1 td=$&td2 targ v(q) val=vh rise=1 td=$&td2
let delay_ns = 1e9*max(drise, dfall)
echo "delay_ns = $&delay_ns"

* trim mux: Q follows V1 while TRIM_EN is high, then the main input again
let tm1 = f1 + 1.2*t
let tm2 = f1 + 2.2*t
meas tran qm1 find v(q) at=$&tm1
meas tran qm2 find v(q) at=$&tm2
let mux_ok = (qm1 gt vh) * (qm2 lt vh)
echo "mux_ok = $&mux_ok"

* reset hold: no evaluation and Q held high while RST1 is high, then Q follows the input
let tr0 = f1 + 3.2*t
let tr1 = f1 + 5.3*t
let tr2 = f1 + 6.1*t
meas tran ckmax max v(xdut.ck) from=$&tr0 to=$&tr1
meas tran qr1 find v(q) at=$&tr1
meas tran qr2 find v(q) at=$&tr2
let rst_ok = (ckmax lt 0.1*vsupply) * (qr1 gt vh) * (qr2 lt vh)
echo "rst_ok = $&rst_ok"

* supply power over the search
meas tran icomp avg i(vcomp) from=$&f0 to=$&f1
let power_uw = -1e6*icomp*vsupply
echo "power_uw = $&power_uw"
.endc
.end
