Design notes
============

Each entry is a design failure met on the way, with its cause and the fix or the reason it is still open.

Third harmonic of the triode pair
---------------------------------

The first integrator's third harmonic at -6 dBFS (0.125 V peak per side) came out at -52.5 dBc at tt and
-47.1 dBc at slow_cold, against the -70 dBc that the SNDR budget allows. The figures are from a .dc sweep of one
cosine period on the schematic, first with the whole sdm_int1 (int1_hd3 bench) and then with the bare pair and
its drains forced, which gave the same numbers, so the regulation loop adds nothing.

The cause is the pair's gate overdrive. At a 0.65 V input common mode the gates swing between 0.525 V and 0.775 V,
and the low end is in moderate inversion, where the channel conductance is far from linear in V_GS. The
distortion falls as the common mode rises (-63.8 dBc at 0.85 V and -73.2 dBc at 0.95 V, tt) and hardly moves
with V_DS (-55.2 dBc at 30 mV, -50.3 dBc at 180 mV). A 0.95 V common mode leaves no room for the replica's
upper gate and A_REF at 1.08 V, so raising it is no fix on its own.

Each output now also draws the current of an auxiliary triode device gated by the opposite input, with its
source on V_S and its drain held at V_S + V_DS. At 0.32 of the main W/L its cubic term cancels the main pair's,
and it takes back about 0.31 of the main pair's g, so the main pair went from 1/12 um to 1.46/12 um to keep g1
at 4 uS. V_S comes from sdm_bias (0.151 V at 27 C, rising with temperature) and never follows the trim code.
With sdm_bias's own V_DS and V_S, the int1_hd3 bench gives -80.0 dBc at tt at the code of the 27 C trim
(code 8), and -98.7 and -71.8 dBc at codes 0 and 15, and -81.5 dBc at fast_hot at its trimmed code 4 (-78.7
and -79.6 dBc at codes 0 and 15). At code 8, before the bench took the trimmed code, it gave -90.7 dBc at
slow_cold, and -75.2 and -80.7 dBc at codes 0 and 15 there (signoff sim, schematic). At slow_cold the trimmed code is not known yet: the small-signal deck of trimmed_code found no
operating point at one of its sixteen codes (ss, 1.08 V, 27 C) with the composite cell.

The auxiliary device is two 0.934/12 um devices in series. A single device of the same W/L at 0.467 um width,
or at 0.84/21.6 um, moved the null by 6 to 7 mV of V_S, because of the narrow-width effect of the model, while
the stack keeps the main device's width and gives 22 um2 of gate (about 0.8 mV threshold sigma). At g1 of 8 uS
both widths doubled (main 2.92/12 um, auxiliary 1.868/12 um), and int1_hd3 gives -82.7 dBc at tt (code 8) on the
extracted core.

VCMO buffer at small loads
--------------------------

The VCMO buffer had been compensated for a 10 nF pin load. With the permitted load of 100 kohm and no
capacitance it had no dominant pole and showed -3.8 degrees of phase margin at tt. It also could not sink the
6.7 uA that 100 kohm to vdd draws at 1.32 V, and its input pair, with only 0.25 V across it, left a 4 mV error.
We added Miller compensation to VCMO (about 1.4 pF with a zero resistor) and a lag network that lowers the first
stage's gain above 17 kHz, raised the bleed to eight units (about 11 uA, which costs 10 uW), and lengthened the
input pair to 4 um. The stability bench now gives 63 degrees at 1 nF and 131 degrees at 0 F at tt, and VCMO sits
within 2 mV of its tap over every permitted load and corner.

Bias loops could not be opened
------------------------------

A phase margin needs the loop broken without moving the operating point, and sdm_bias had its feedback inputs
inside. sdm_bias is now a wrapper around sdm_bias_open, whose feedback inputs are pins, and the stability bench
opens each loop of the open copy by Middlebrook's double injection. The integrators' CMFB and drain loops are
still estimated from the closed loop, because their feedback inputs are inside sdm_int1 and sdm_int2.

DAC bias filter corner
----------------------

The plan asked for a DAC bias corner near 5 kHz. At the tail's gate area, the gate current through the megohms
that 5 kHz needs on a practical capacitor would shift VBN1 by about 0.4 % at fast_hot, eight times the 0.05 %
allowed for such a node, so the filter stays at about 80 kHz (1 Mohm, 2 pF) with a bypass switch closed while
RST1 is high. The bench gives 0.027 % at fast_hot for this node.

Noise five times the limit
--------------------------

The first noise bench gave 301 uV at tt against 60 uV. The steered DAC current was the largest part (281 uV),
because noise on V_DS or anywhere in the replica path reaches I_DAC1 in proportion and is referred to the input
at VREF over V_DS, about 4.2. With a per-device listing taken from the inoise entries (the onoise entries of a
.noise run here do not add up to onoise_total), the PTAT core's PMOS diode led with 134 uV, then the PMOS
subtracting mirror and the V_DS feed (88 uV each) and the replica pair (75 uV). The balanced part (87 uV) was
flicker noise of int1's PMOS loads and regulation amplifiers.

We ran the PTAT core at 4 uA with a quarter of R_P, fed the V_DS ladder with 4 uA into a quarter of the
resistance, made the PMOS units longer, put the replica regulation pairs in weak inversion at 140 um2, enlarged
the PMOS subtracting mirror, int1's loads and its regulation amplifiers, and traded the DAC1 filter's 1 Mohm for
230 kohm on 5.4 pF, because its thermal noise reaches the input whole below the corner. The bench now gives
121 uV at tt, 170 uV at slow_cold and 96 uV at fast_hot, for about 10 uW more. The rest is white noise of about
ten devices in series, each carrying 1 to 4 uA, so 60 uV needs a smaller noise gain of the replica path or a
much larger bias current. Open.

Three side effects were met on the way. A single wide device is not N narrow units in the kit's model: one 32 um
core PMOS made its 8 um copies 28 % high, so the core uses four fingers of the copies' unit. A large NMOS
subtracting-mirror gate at fast_hot added its tunnelling current straight to I_DAC1 and took the replica ratio
to 0.969, so that mirror stays at 6/12 um. Longer int1 loads put about 8 pF on the CMFB node and took its margin
to 36 degrees at fast_hot, so the CMFB Miller capacitors were doubled and C1 trimmed to keep tau.

First integrator's DC gain at fast_hot
--------------------------------------

int1 reached 65 dB at tt but 54 to 56 dB at fast_hot, below the 60 dB that the trim needs. At fast_hot about
4 nS of the 6.7 nS per output came through the drain cascodes, whose regulation amplifier (a PMOS pair over a
cascoded NMOS mirror) reached a gain of only about 35 there: its output GN sat at 0.30 V, which left the mirror
cascode in triode and the PMOS input pair with 145 mV. Resizing that amplifier reached 56 dB at best.

Each drain cascode is now driven by a folded-cascode amplifier. Its PMOS pair works into NMOS sinks, and GN sits
between an NMOS and a PMOS cascode, for a gain of 1300 to 2200. The drain cascodes went to 4/24 um, which lifts GN
to about 0.53 V, clear of the NMOS cascode; at 4/48 um their gate tunnelling cost more at fast_hot than the output
resistance gained. The CMFB sense, reference and replica devices went from 0.3/6 to 0.2/4 um at the same W/L
(0.15 um wide ones saturated at slow_cold or left the stability bench without an operating point). int1 now
reaches 73.7 dB at tt, 74.5 dB at slow_cold and 63.5 dB at fast_hot (int1_gain, signoff sim, schematic), for
3.2 uW more. g1 rose 1.7 % at fast_hot, because the old amplifier's gain and its 0.9 mV drain error had lowered
it; the trim takes that up. The gate tunnelling of int2's inputs (about 1.1 nS per output at fast_hot) is now
the largest load on int1's outputs.

Replica full scale at slow_cold
-------------------------------

I_DAC1 / (g1 VREF) was 0.992 at tt and 0.982 at slow_cold, outside the 1.5 % share of the DC-test budget. Most
of the shortfall is in the triode device, not in the copy: mobility degradation bends the I-Vg curve toward the
top gate, so the secant over 0.525 to 0.775 V falls short of the slope at 0.65 V by 1.5 % at slow_cold. Moving
both replica gates 25 mV down (0.75 and 0.50 V, still VREF/2 apart) cut that to 1.25 %, and the ratio is now
0.988 at slow_cold and 1.000 at tt and fast_hot. The margin at slow_cold is small.

Whole-modulator run time
------------------------

The first whole-modulator runs took 280 to 330 time points per clock, against the 250 that the plan assumed,
and about 2 s of CPU per clock on an idle machine. The 128-clock hold is not cheap: with the comparator's clock
stopped it still takes 160 points per clock, 60 of them from d_cosim's events and most of the rest from the clock
edges through the kit buffers. A reltol of 1e-3 saves a third of the points but moved the integrator peaks by
9 mV in a 22-clock run, while 1e-5 agreed with 1e-4 to 0.1 mV, so we kept 1e-4. An Icarus image in d_cosim
cannot be run a second time after a reset, so the two DC inputs run as two ngspice processes side by side.

Comparator hysteresis and input loss
------------------------------------

The first comparator bench showed 14 mV of hysteresis, because the NAND latch loaded the two StrongARM outputs
unequally depending on its state. Two inverters now sit between each StrongARM output and the latch, and the
hysteresis is below 0.12 mV. The input mux's resistance also isolated the input gates during evaluation, so the
pair lost about a quarter of the differential input and every referred offset grew by 1.3 times. About 100 fF of
MIM capacitance on each gate, after the mux, brings the loss to about 4 %. The offset sigma over 30 samples is
2.9, 2.5 and 3.2 mV at tt, slow_cold and fast_hot (schematic, comp bench).

Core offset definition
----------------------

A servo that balances each DAC state on its own drives the input to about 0.5 V, where one device of the pair
leaves triode at slow_cold and the mismatch is weighted as it never is in operation. The offset bench instead
holds int1's outputs together with a 0 V source, reads its current in both DAC states at zero input and at
10 mV, and solves for the input at which the sum is zero, as the loop does while the DAC toggles. The servo
method read about 1.3 times higher. With the present blocks the worst of 40 samples at slow_cold is 8.4 mV
(sigma 3.1 mV) by the bench's method and 11.0 mV by the servo method, both on the schematic.

Simulator stops at source-driven inverters
------------------------------------------

In about one run in twenty, ngspice stopped with "timestep too small" while a kit inverter driven straight from
a bench source was switching. gmin, itl4, sparse, rshunt, maxord and chgtol did not help, and slower source edges
made it worse. Bench sources now switch in 100 ps, and the kit inverters behind them shape the edges that the
circuit sees.

Trim start level and temperature residual
-----------------------------------------

The trim bench (schematic, signoff sim) found int1 held at 291 to 294 mV instead of 300 mV, with the same sign in
both directions, so the procedure read tau1 2.4 to 3.3 % short and every trimmed tau1 came out long, up to +5.2 %
at fast_hot and 1.32 V. While int1 is held, its CMFB cannot move the output common mode, and each output sources
0.5 to 0.8 uA into its tap. On VTH, above the node that A_REF regulates, A_REF takes it up. On VTL it lifts VTL
and lowers VTH, 9.6 ladder units times the current in all (8.8 mV at tt). The level was not lost at release. The
VTH port now passes 9.6 units of the ladder's own rppd (8 in series, then 2 beside 8), which makes the two sides
equal for any common-mode current. The held level is 298.9 to 300.3 mV, and the ramp reads tau1 within 0.9 % at
tt 1.2 V, ff 1.32 V and ss 1.08 V (signoff sim, schematic). The rest is the input's Gm current through the hold
path.

The temperature residual with the code found at 27 C is 17 to 24 %, because g1 falls about as T^-2 while the PTAT
V_DS cancels only T^-1. Open.

Simulator stops on clock edges of the whole modulator
------------------------------------------------------

Both slow_cold DC runs stopped with "timestep too small" on a rising clock edge (158 us and 193 us), and the trim
ramps did so about once in 100 to 300 clocks at every corner. A comparator with two kit buffers reproduces it in
seconds. The stop is a Newton failure at every step size from the first step after the edge, and it moved or
went away with the node capacitances and the maximum step, not with gmin, tolerances, trtol, the solver or the
integration method. Many logic nodes of sdm_comp, the DAC switch drivers and the macro's logic nets had no wire
load of their own. With estimated wire loads on all of them (1 to 3 fF inside the blocks, 5 to 10 fF on the nets
that cross the macro) the slow_cold DC run went through (signoff sim, schematic). The stops are rarer, not gone,
so the DC, trim and power benches run a stalled deck again with another maximum step and print how many runs
it took. Later the power run stopped in each of three attempts, each time naming a node of the new VTH series
units, which carry no current in normal mode and had no wire load. With 1 fF on each of them it ran at 14 and
20 ns maximum steps (schematic, tt).

Noise with the DAC weighted by the bitstream
--------------------------------------------

The noise bench now runs at the code of the 27 C trim, measures g1 with int1's outputs held at V_OCM, and weights
the steered DAC1 current's .noise density (100 Hz to 8 fs) by the spectrum of the ideal loop's -6 dBFS bitstream.
With it the row reads 71.4, 57.4 and 84.5 uV at tt, slow_cold and fast_hot (signoff sim, schematic, .noise
estimate), against the specification's 60 uV. The weighted DAC part is 41.5, 33.2 and 49.3 uV, where the in-band
density alone gave 104.9, 85.9 and 121.3 uV. The balanced part alone is 56.6, 44.1 and 67.8 uV at g1 of 3.96,
5.44 and 3.15 uS, so the row stays unmet until g1 is raised to 8 uS. Of the 41.5 uV at tt, 38.9 uV comes from
the density below 50 kHz, which the 2 kHz tone (one eighth of the bitstream's power) mixes into the band, so a
lower DAC filter corner would take out only the remaining 14 uV. Open.

At fast_hot the first run of the 16-code sweep failed its own temperature check: an OSDI warning on stderr split
one of ngspice's "Doing analysis at TEMP" lines, so the log held 15 of them for 16 analyses. Each data file of the
sweep now carries the temperature of a supply resistor beside the transfer, and the check reads that. The trim
bench still reads the log line for its own runs and can fail the same way.

The DAC current over g1 VREF, from the same runs, is 1.002 at tt code 8, 0.963 at slow_cold code 13 and 1.038 at
fast_hot code 4. The replica row, which takes g1 from a unit device at code 8, reads 0.988 to 1.002. We have not
looked further.

Benches that named devices of a drawn block
-------------------------------------------

Once sdm_dac1 was drawn, every bench simulates its extraction, whose devices are numbered (X0, X1, ...) rather
than named. Two benches named them. The leak bench switched off the gate current of DAC1's tail, copy and bypass
devices by instance name, and the noise bench took the switch pair's entries out of the balanced sum by name, so
both stopped with ngspice errors. The leak bench now judges the DAC1 filter by the drop across its own resistor
in the running system, which only gate and switch leakage can cause (0.0017 % at fast_hot), and keeps VBN1 as a
node of its own against the reference system (0.026 %, the replica path's share that the filter node used to
carry). The noise bench finds the steering switches by their nets in the netlist that the run simulates, so the
four drawn fingers are left out as the two schematic devices were (balanced part 56.64 uV at tt on the extraction,
56.65 uV on the schematic).

Drawing rules met by the layout script
--------------------------------------

The first drawing of sdm_int1 failed the kit's DRC in three places. The gate contact was bridged to the poly at
the nominal gate position, but a PCell narrower than its 0.3 um contact heads centres the channel between them,
so the bridge came within 0.04 um of a head (Gat.d). The script now takes the poly from the placed cell. Pads at
half of a 0.934 um width fell off the 5 nm grid, so pin positions are snapped to 10 nm. The deck generates a
buried layer 1 um inside every n-well, and a well tie's own buried layer near the well's edge left a step under
1 um (NBL.a), so each well now reaches 1.5 um beyond its ties.

Wider time steps at slow_cold
-----------------------------

``.options xtrtol=7`` saved 40 % of the time points of the DC bench at tt with the same means, so the DC and power
benches were to take it after a run at slow_cold. There, each of the two DC decks with the option stopped with
"timestep too small" at the 20 ns and the 17 ns maximum step, on rising clock edges 31 to 83 clocks after the
reset hold (127.0, 140.2, 167.6 and 127.0 us), and ran through only at 14 ns. The same decks without the option
ran through at 20 ns. The run at +0.4 FS then gave 0.40625 against 0.39844, one bit of the window apart, while
the -0.4 FS means and the swing margins agreed within 2 mV. Counting the stalled attempts, the option saved no CPU
time at slow_cold (21.3 and 22.9 against 21.8 and 21.0 CPU-minutes). We do not know why the wider steps make the
clock-edge stop so much more likely at this corner. The DC and power benches keep trtol at 1, so CI's CPU time
is not cut yet (dc decks on the schematic, commit 003413d, figures in the run-time section of the README).

Small-signal tau1 under mismatch
--------------------------------

The first mismatch samples of the trim bench (ss, 27 C, 1.08 V) printed tau errors of 25 to 37 % after the trim,
while the ramps read tau1 at code 8 as the nominal run did and picked the same code. The bench's small-signal
deck leaves int1 open at DC in trim mode, which is harmless without mismatch, where V1 sits at zero by symmetry.
With mismatch the input offset times int1's DC gain drives the outputs to a rail, and the transfer at 1 kHz lost
its integrator shape (2.3 - 0.4j against -20.5j nominal). The mismatch sweep (``make trim-mismatch``) therefore
reads tau1 again from a copy of that harness with a bench servo that feeds -V1 back to the input, which holds V1
at the offset (about 2 mV). Without mismatch it gives the bench's tau1 to five digits at codes 8 and 13. A servo
gain of 1000 instead of 1 left the operating point at a false solution with the inputs at hundreds of volts. The
trim bench itself is unchanged, so its tau_error_pct is not to be read under mismatch.

Replica full scale at the passive crossings
-------------------------------------------

``make crossings`` gave I_DAC1 / (g1 VREF) of 1.057 with ff MOS and wcs passives and 0.974 with ss MOS and bcs
passives, outside 0.985 to 1.015, while the locked corners, whose passives follow the MOS, stay within 1.2 %. The
DC decks at the first of these gave errors of 0.025 FS at +0.4 FS and 0.017 FS at -0.4 FS (schematic). Some part of the path from the replica
to I_DAC1 follows a resistor or capacitor against the MOS devices, which we have not traced yet. Open, in
signoff/pending.

Auxiliary drain reference
-------------------------

The first auxiliary regulation amplifier had a second input pair that compared V_DS with ground, so that the
drain would sit V_DS above V_S. Each pair then took a whole V_DS (up to 0.18 V) across its inputs, which switches
a weak-inversion pair fully, and the drain sat 1 to 6 mV off with a code dependence of its own. A V_S + V_DS
reference (VSD) is now made once in sdm_int1 and once in sdm_bias: a folded amplifier holds V_DS across R2 and a
cascoded copy of its current flows through the matched R1 from VSD into V_S. The auxiliary amplifiers are then
single-pair folded cascodes like the main ones, and the int1_drain bench gives every drain within 0.21 mV of
its reference at the three corners (schematic, run by hand). In sdm_bias the same reference first used the
simple amplifier of the replica's drain regulation, whose gain of 30 to 70 left VSD 6 to 14 mV off at fast_hot
as V_DS moved with the code, so it is a folded cascode there too.

Slope of V_S
------------

V_S is the 0.125 V ladder tap plus a PTAT unit current through about 28 kohm of rppd. The current was first a
direct NMOS copy of the core's diode, which sits at 72 mV at fast_hot. The copy at 0.14 V of drain came out 15 %
high there, and V_S rose 0.17 mV/K. A PMOS unit turned around by a 16/4 um NMOS mirror gives 0.1511, 0.1427 and
0.1618 V at tt, slow_cold and fast_hot (0.12 mV/K), within 3 mV below and 6 mV above the line that the
single-device probe found, where the null at fast_hot lies above the line anyway.

Replica drain regulation headroom
---------------------------------

With the composite cell the replica's A side carries about 6 uA, and the drain cascodes at their first sizes
needed gates above what the simple regulation amplifiers could reach. Their PMOS input pairs sat 80 mV from
their tails, and DA fell 3 to 11 mV below V_DS. The cascodes are now sized so that their gates sit at the
amplifiers' load gate level, and the input pairs have their bodies on vdd, which raises the tails by about
0.1 V. The drains now sit within 0.3 mV of V_DS at code 8 at every corner.

Subtracting mirrors at slow_cold
--------------------------------

With the larger replica currents the NMOS subtracting mirror (6/12 um at 3.4 uA) ran at 0.11 V of drain, in
triode, and the PMOS mirror devices at 0.13 V, so that the copy side and the diode side drew different currents
and I_DAC1 came out 2.7 % low at slow_cold. The NMOS mirror is now 9/12 um and every mirror cascode is two
units in parallel (a single wide PMOS sits higher in this model). replica_full_scale is 0.998, 0.992 and 0.999
at tt, slow_cold and fast_hot (signoff sim, schematic), with I_A at 2.4 to 3.5 times I_DAC1.

int1 loads at the composite's current
-------------------------------------

The composite cell raised each load's current from 2.5 to 3.5 uA. At 48/18 um with one 20/2 um cascode each
load kept only 0.20 V at slow_cold, near its knee, and the loads' output conductance tripled, which took
int1's DC gain to 66.8, 65.6 and 61.0 dB. A wider single cascode sat higher in the model and made it worse.
The loads are now 72/18 um with two 20/2 um cascodes each, and int1_gain gives 73.0, 74.1 and 62.7 dB.

Auxiliary drain loop margin
---------------------------

The auxiliary regulation loops first had the main amplifiers' 7/7 um compensation capacitor. Their cascodes
are short (4/4 um), so they lack the main cascodes' large gate capacitance, and the stability bench gave
29 degrees at fast_hot. 30/30 um capacitors give 62 to 65 degrees. The VSD reference loops got 48/48 um
capacitors to vdd for 59 to 66 degrees.

int1_gain operating point
-------------------------

ngspice reached the operating point of the int1_gain deck only by its transient fallback, at every corner and
before the composite cell as well, and with the composite it failed at slow_cold. Starting values from a tt
solution did not help. The cause was int2, loaded on int1 and running: its outputs hang on int1's offset times
both integrators' gains. int2 is now held in reset, as it is in trim mode, where the DC gain counts, and the
operating point converges by gmin stepping at every corner.

Gate current on the auxiliary references
----------------------------------------

Larger PMOS current sources (8/16 um) in the VSD references, tried against flicker noise, drew enough gate
current at fast_hot from the folded amplifiers' outputs to shift R2 by 0.044 %, close to the 0.05 % row. They
are 4/8 um again.

Noise with the composite cell
-----------------------------

With the auxiliary pair the old noise deck gave 184 uV at tt against 122 uV before (schematic, code 8, the
steered DAC current counted whole). The regulation amplifiers now reach the input by g_ds of the main device
over the net g, about 3.7 instead of 2.5, the loads carry more current, and the replica's A side, which carries
about three times I_DAC1, puts its drain regulation's noise on I_DAC1 with about twice the old g_ds. V_S and VSD
noise do not cancel in the replica, because the two auxiliary stacks there sit at different gate levels. The
noise row is open and taken up with the amplifier scaling of the noise budget.

Run time of the extracted core
------------------------------

With int1 and DAC1 drawn, a whole-modulator DC run at tt took 47 CPU-minutes per input instead of 22 on the
schematics (`signoff sim signoff/kaskade.toml dc --corner tt`, 278 time points per clock, 2799 s of wall time for
both inputs side by side). About 40 % of each time point went into the 2,280 capacitors of Magic's extraction, most
of them couplings of a few hundredths of a femtofarad between Metal2 stubs and the Metal3 tracks they cross, which
fill in the circuit matrix. On the first 25 us of that deck, Magic's netlist took 126 CPU-seconds, the schematics
78 s, and Magic's netlist with every coupling under 1 fF moved to ground at both ends 90 s (under 0.2 fF, 105 s).
The whole-modulator benches now simulate that grounded netlist (`layout/couplings.py`, 425 of 1,545 capacitors
left in int1 and each net's total capacitance kept), and signoff/core.toml keeps Magic's own for its rows.

xtrtol=7 on the DC bench was tried once more on the extracted core at slow_cold. The -0.4 FS deck stopped with
"timestep too small" on a clock edge at 131.6 us at the 20 ns maximum step, as it did on the schematics, so the
DC and power benches keep trtol at 1.

The grounded netlist gave the same figures as Magic's at tt: stability 55.9 against 56.0 degrees, noise 96.9 uV
against 96.9 uV, int1_gain 73.4 dB against 73.4 dB.

Noise at g1 of 8 uS
-------------------

The noise row read 96.9 uV at tt on the extracted core with g1 at 4 uS (balanced part 73.6 uV, steered DAC1
current 61.6 uV weighted). Doubling g1, C1, the loads, the cascodes, I_DAC1 and the replica brought the balanced
part only to 68.3 uV, since the regulation amplifiers' noise reaches the input by g_ds,main / g_net whatever g1.
With four times their input gm and area it is 50.0 uV (per device at tt, schematic listing: loads 19.7 uV each,
amplifier inputs 14.6, main pair 14.3, amplifier mirrors 5.3, auxiliary amplifiers 4.9, each of the forty sinks
2.5).

The steered part fell only from 61.6 to 59.6 uV. Its in-band density counts in proportion to the -6 dBFS signal
and is flicker noise of the replica path: the A side's drain regulation (gate at 0.775 V, the largest g_ds), the
auxiliary reference VSD, the NMOS subtracting mirror, the B side's and the auxiliary B side's regulations, the
PMOS mirrors and the PTAT core. Like the int1 amplifiers, the replica's regulation amplifiers reach I_DAC1 by a
ratio of conductances that does not fall with g1, so a higher g1 does not cut them. Near fs/2, where the
bitstream counts whole, the degeneration resistor and the tail devices of DAC1 are now the largest terms.

Twice the current and area in the replica's A regulation (twice the current in B), the dominant-pole
capacitors doubled to keep the margin, the DAC1 tail filter at 32 kHz instead of 130 kHz, and longer VSD output
sources brought the steered part to 49.2 uV, and the row to 71.2 uV at tt (balanced 49.9, V_DS line 13.0 uV;
signoff sim, extracted core). Area beyond that runs into the gate-current rule: the input gates of the
regulation amplifiers sit on V_DS and on the replica drains, and scaling the measured shifts, the area that
flicker would need (about ten times) would move them by several tenths of a percent at fast_hot. The row stays
open. Cutting the replica path's in-band flicker needs a
change of structure, for instance chopping the replica's drain regulations, rather than larger devices.

Gate current on V_DS with the larger amplifiers
-----------------------------------------------

With the int1 amplifiers at 288 um2 per input and both replica regulations at 288 um2, the leak bench gave
0.0625 % at fast_hot on the replica drains, over the 0.05 % row, through V_DS. The B regulation went back to
140 um2 inputs (its drain conductance is half of A's, so its noise counts half) at twice the tail current, and
the V_DS tap switches went from 1 to 4 um, whose resistance added to the tap's. The bench gives 0.0446 % at
fast_hot and 0.019 % at tt.

Drain loop margin at four times the amplifier gm
------------------------------------------------

With four times the input gm, int1's drain loop kept 48 degrees at tt with the 7/7 um capacitors on GP and GN.
24/24 um capacitors give 53.5 degrees at tt and 53.1 degrees at fast_hot (stability bench, extracted int1).

Drain loop margin cut at the cascode gate
-----------------------------------------

The figures in the section above came from the stability bench's estimate T = H/(1 - H), taken from DP's response
to an injection in series with int1's VDS pin. That holds only where V_DS reaches DP through the loop alone, and
here it does not: the 1.7 pF input gates of the regulation amplifiers pull the tail and the V_DS line along with
DP. Cut at the cascode's gate and measured by double injection on the extracted core, the main drain loops read
41.9 to 43.0 degrees at tt at zero input, and 35.1 degrees at fast_hot on the N side with the DC test's +0.4 FS,
where that side's triode device carries less current. The old bench read 53.4 degrees on the same netlist as the
least of every loop.

The loop's AC response showed where the phase goes. The cascode follows its gate with a flat gain of about 0.46,
since its gate-source capacitance cancels the pole on DP. The amplifier adds about 27 degrees of lag at 1 MHz, from
the pole of the PMOS mirror on XP (two 8/12 um gates on 1 uA, near 2 MHz), with the crossover at 1.2 to 1.5 MHz.
Each change was tried on the extracted core, and the least of the six cases at fast_hot, the worst corner, is
given:

* GP and GN capacitors from 24 to 34 um, run at tt only: 42.2 degrees against 37.6 there, with the crossover only
  20 % lower, because the cascode gate and the wiring on GP are most of its capacitance;
* cascodes at the same W/L but 4/12 um: 26.6 degrees, since their gate capacitance was part of the dominant pole;
* mirror devices at 4/6 um: 38.1 degrees, and with 44 um capacitors 51.0 degrees, but the smaller mirror raised
  the noise row's balanced part from 49.9 to 51.5 uV at tt;
* capacitors of 48 um with the mirror as it was: 46.3 degrees;
* capacitors of 60 um: 52.7 degrees, with the crossover near 0.7 MHz, below the mirror pole.

The capacitors are now 60/60 um, which leaves the noise, the offset and the operating point as they were. The
auxiliary drain loops read 45.5 degrees at fast_hot at -0.4 FS on their 30/30 um capacitors, and 54.6 degrees on
38/38 um ones. The V_DS reference loop of the auxiliary drains reads 50.5 degrees at slow_cold and is unchanged.
The stability bench (benches/stability.py) now cuts each drain loop of both integrators at the cascode's gate, at
zero input and at +-0.4 FS, and keeps T = H/(1 - H) only for the CMFB estimates.

The whole-loop operating point of that bench failed at slow_cold with KLU and a 1e-14 S shunt on the netlist that
signoff writes, and converged on one with the cells in another order and one cut fewer. With a 1e-12 S shunt, or
with the sparse solver, it converged on both, so the bench tries those two settings in turn.

Auxiliary replica regulations with larger inputs
------------------------------------------------

The replica's auxiliary drain regulations were tried at four times their input area (8/16 um) against flicker.
Their feedback gates load the auxiliary drains, and the stability bench gave 28 degrees at tt on both loops.
They are 4/8 um again, at 60 degrees.

DAC1 filter capacitor
---------------------

A single 120/120 um capacitor for the 32 kHz filter failed the kit's DRC rule on the largest area of one MIM
device (5625 um2). The filter capacitor is four 60/60 um units in parallel.

Offset operating point at slow_cold
-----------------------------------

With the 8 uS core, three of the offset bench's 40 mismatch samples at slow_cold (5, 9 and 11) found no
operating point at zero input with the DAC on its second side: gmin stepping, source stepping and the
transient start all failed, while the first cut's core converged for the same samples. The deck now sets
rshunt to 1 Tohm, which let sample 5 converge and moved sample 1's offset by 0.03 uV.


Common mode at the trim release
-------------------------------

At the release of the trim hold, int1's common mode rose to 0.84 V and OUTN to 0.99 V for about 3 us, and V1
stepped about 15 mV toward zero, so every ramp at 1.08 V read tau1 about 4 % short (design review R31). A copy
of the trim bench's ramp deck, stopped 6.5 us after the release, shows the cause (tt, 1.08 V, upward ramp,
extracted int1). The load gates (Z) sat at 0.606 V when the hold began and at 0.611 V at its end, and settled
near 0.63 V about 5 us after the release. The step that Z must make comes from DAC1, not from a windup of the
CMFB. In reset, BYP steers DAC1's 4 uA into int1's outputs, and TRIM_EN dumps it on the very edge at which TRST
rises, so the loads must give up about 2 uA a side at the start of the hold. With both outputs on the taps, the
CMFB sees only the few millivolts across the hold switches. Z, an estimated 30 pF of load gate, moves a few millivolts
in the 8 clocks, and the surplus current flows into the taps until the release.

The runs below were made the same way (schematic int1 where noted, tt, 1.08 V). A longer reset before the trim
entry (10 clocks instead of 2) still gave 0.855 V, so the bench's short reset is not the cause. After a TDIR
change in trim mode, when Z had settled with DAC1 dumped, the common mode reached only 0.63 V (extracted), with
both outputs within 0.375 to 0.776 V. Three changes inside int1 did not help. The CMFB reference gates on VTL and
VTH during the hold gave 0.832 V against 0.833 V. Holding OUTP alone and leaving OUTN to the CMFB failed,
because the free output carries C1 and the CMFB could not bring it to its level within the hold (V1 at -353 mV
instead of -300 mV going up, and at -35 mV going down). The reference on the taps with an eight-fold sense
boost during the hold raised Z at the release from 0.463 to 0.468 V, against the 0.48 V needed, and the common
mode still reached 0.79 V.

One-side holding has a second cost. The held output then carries the whole Gm current of the ramp input (about
0.25 uA) into its tap, and the CMFB mirrors the tap's shift into the other output, so the start level falls by
twice the shift on both ramps. A common shift of both start levels cancels in the averaged rates to first order,
like a comparator offset, but a shrink toward zero on both ramps does not, and reads tau1 short by its own
fraction. With the hold switch and the VTL tap's Thevenin resistance (about 18 kohm) that is about 9 mV, or 3 %.
The VTH series units in sdm_bias are built for both outputs on their taps and stay right as long as both are
held.

The fix therefore belongs where DAC1's current leaves int1. On TRIM rising, kaskade_ctrl now holds int1 at zero
(RST1 high) with TRIM_EN already high for 16 clocks before the threshold hold, so that the CMFB takes up DAC1's
step with the common mode free. A TDIR change in trim mode starts the threshold hold alone, as before. The release
then comes on the 42nd clock edge after TRIM rises instead of the 10th (with the 24-clock threshold hold
below), and the trim ramps run 192 clocks. On the same
trim point (tt, 27 C, 1.08 V, extracted int1 and DAC1, `signoff sim signoff/kaskade.toml trim`) the common mode
now stays within 0.522 to 0.646 V in the 5 us after each release, against 0.53 to 0.85 V before. The ramp's own
error fell from -3.79 % to -1.28 %, and the trim row from 3.93 % to -0.15 % (code 9), in 2 ramp runs and 26.3
CPU-minutes.

The remaining ramp error was the start level. The 8-clock threshold hold started from zero and reached -295.7
and +295.7 mV at tt, and -292.6 mV at slow_cold, because C1 charges through the hold switches and the ladder taps
with a time constant of about 1.1 us at tt and 1.8 us at slow_cold. The hold is therefore 24 clocks. The level it
settles to is still 1.4 % inside 0.3 V at tt (-295.75 and +295.82 mV) and 1.7 % at slow_cold (-294.99 and
+295.07 mV), since the ramp input's Gm current flows through the same resistance during the hold. A shrink of
both start levels reads tau1 short by its own fraction and is not cancelled by the averaging, and at slow_cold,
1.08 V it made the procedure pick code 11, 4.22 % long, instead of code 12. The procedure's ratio of held level
to input is therefore 9.6 times 0.986, the level that the trim bench measures at tt. With that ratio the trim row
read 0.12 % at slow_cold, 1.08 V (code 12, ramp error -0.64 %) and 0.80 % at fast_hot, 1.32 V (code 4, ramp
error +0.29 %), `signoff sim signoff/kaskade.toml trim` on the merged core, extracted int1 and DAC1.

The outputs still leave the 0.38 to 0.72 V window for a short time after the release, reaching 0.357 and 0.729 V
at slow_cold, 1.08 V and 0.776 V at fast_hot, 1.32 V, while the common mode stays within 0.50 to 0.63 V. With both
outputs on the taps the CMFB again has no hold on the common mode for the 24 clocks and drifts a little. A CMFB
state held through the threshold hold, or buffered taps, would keep the outputs inside. Neither is built.
Parallel fingers of the extracted core
--------------------------------------

Magic writes each drawn finger as a device of its own, so the extracted int1 has 343 kit MOS lines that are 120
parallel devices, and DAC1 has 37 in 27. `layout/fingers.py` merges each group with the same model, w, l, gate,
bulk and pair of drain and source nets into one kit device with m = N and the mean junction areas and
perimeters, a finger with drain and source swapped taking its areas swapped. `make layout` writes the merged
netlists (`build/extracted/*_merged.spice`) from the grounded ones, and every bench in the modulator's
configuration simulates them. The core's own rows keep Magic's netlist.

An operating point of the int1_core deck at tt, run once on the grounded and once on the merged netlist of the
same extraction, gave the same supply current (50.873 uA in both), every drain current of the 92 devices above
1 nA within 6e-5 of the sum over its fingers (the listing's sixth digit), and every node within 17 uV. The
largest node difference is on the outputs of the open-loop integrator, 32 uV of differential output at 76 dB of
gain, or 5 nV at the input.

A merged device draws one mismatch sample with the sigma of its N fingers together, so the statistics stay and
the draws of a sample change. The offset bench at slow_cold over 40 samples gave 6.37 mV worst (sample 28, sigma
3.07 mV) with the merged int1 and DAC1 (`signoff sim signoff/kaskade.toml offset --corner slow_cold --samples 40`
at commit e031780), against 5.57 mV before the merge, both under the 15 mV row.

In the schematics that are simulated as drawn, int2's five pairs of identical units (the bias diode, the two
amplifier tails and the two CMFB VOCM pairs) are one kit device each with m = 2, 42 MOS to 37. The comparator and
DAC2 have no two devices on the same nets. int2_range gave the same figures at tt before and after (g2 1.9917 uS,
range 496.56 mV, schematic), and the leak bench, whose list of switched gates names the merged devices, 0.0191 %
at tt.

xtrtol on the merged core
-------------------------

The DC decks at xtrtol=7 from a 14 ns maximum step went through at the first attempt at tt, slow_cold and fast_hot
on the merged core (make dc-xtrtol, commit 64e8a52), where the schematics had stalled at 20 and 17 ns at
slow_cold. At +0.4 FS they gave the same means as trtol 1 at all three corners (102 of 256, 0.39844 FS) with
swing margins within 0.3 mV, at 182 to 184 time points per clock against 292 to 301. At -0.4 FS the xtrtol=7 decks
read -0.40625 at tt and -0.39844 at slow_cold and fast_hot. The trtol 1 decks at -0.4 FS had not finished when
this was written, so the DC bench stays at trtol 1 and the power run, whose figure is an average supply current,
takes xtrtol=7.
Replica full scale at every corner
----------------------------------

The replica bench read I_DAC1 / (g1 VREF) 0.9929 at tt, 0.9843 at slow_cold and 0.9903 at fast_hot, against
0.985 to 1.015. We traced the copy path stage by stage at the operating point (each stage's current against the
one before it, in percent, schematic sdm_bias with the extracted DAC1):

.. list-table::
   :header-rows: 1

   * - Stage
     - tt
     - slow_cold
     - fast_hot
     - Cause
   * - PMOS copy of A
     - 0.00
     - -0.22
     - 0.01
     - mirror at 0.16 V source-drain, in triode
   * - NMOS copy of B
     - +0.15
     - +0.26
     - +0.43
     - diode-side cascode at 32 mV at fast_hot, in triode
   * - DAC1 tail against its diode
     - -0.34
     - -0.50
     - +0.26
     - drawn degeneration in six segments
   * - A_REF offset on the replica gates
     - +0.07
     - -0.12
     - +0.41
     - load drains up to 47 mV apart

The NMOS error counts 1.5 to 2.5 times in I_DAC1 and the PMOS one 2.5 times, because the replica currents are
that many times their difference. Three changes were made, each at its cause.

- The drawn DAC1 tail has its 210 um degeneration in six 35 um segments, and every segment adds two head
  resistances (35 ohm um / w, with their own temperature coefficient of -950 ppm/K). The single resistor of the
  bias diode was 0.64% lower. The diode's degeneration is now six segments too.
- The PMOS subtracting mirrors got their own cascode bias, a unit current on an rppd above a diode of the
  cascodes' density. The drop is PTAT and a ratio of rppd, 0.23 V at slow_cold and 0.5 V at fast_hot.
- The NMOS mirror got its own cascode bias, a diode of the mirror type under one of the cascodes' type, fed by
  an eighth of I_B. A first cut fed it with a unit current, which is set by R_P, and the copy then read 0.6% off
  with ff MOS and wcs passives. The kit's NMOS cascodes hold their sources to only about 3% of a drain
  difference, so the mirror went from 18/12 um to 15/15 um, which puts its diode 0.08, 0.17 and -0.01 V below
  V_BN1 at tt, slow_cold and fast_hot (0.12, 0.20 and 0.06 V before). At
  fast_hot the mirror and its diode-side cascode cannot both be in saturation, because the long device's
  threshold falls to 74 mV.
The bench's g1 also came from a 2 mV .dc step, whose two points each settle V_DS within reltol. The same deck
read g1 0.1 to 0.3% apart with other tolerances, so g1 is now the small-signal slope from .ac.

After the changes, ``signoff sim signoff/kaskade.toml replica`` reads 0.9998 at tt, 0.9970 at slow_cold and
1.0084 at fast_hot, and 0.996 to 1.009 at the four crossings. At fast_hot most of what is left is the DAC1
tail, +0.63%, whose drain sits at 0.364 V there while V_BN1 is 0.356 V, so no diode-through-cascode copy in
sdm_bias can reach it. A lower cascode level in sdm_dac1's tail would take it out.

A_REF's offset stays. Its tail is a unit copy of x while its output devices carry the ladder current, so the two
load drains sit 47 mV apart at fast_hot and 23 mV at slow_cold. Cascoding the input pair on the 0.65 V tap cut
the offset from 1.5 to 0.3 mV at fast_hot, but it was taken out again for two reasons. With those cascodes the
trim_map deck's .dc at code 15 settled with int1's V_SD reference at 0.11 V and read g1 at 4.6 instead of 10.6
uS (the same deck without them reads 10.56 uS). Their gates also hang on the ladder that A_REF itself drives,
so with the ladder at zero the pair would carry no current; this state was not simulated. A cascode bias that
does not come from the ladder would keep the gain.
Clock-edge stops and the bridge input limit
-------------------------------------------

A whole-macro trim deck at tt and 1.08 V (1 ns clock edges, xtrtol=7, 20 ns maximum step) stops at 31.6409 us, 0.3
ns into a rising edge of CLK, each time it is run (three runs, 5 CPU-minutes each). The accepted points before the
stop are 100 and 200 ps apart, and the next step would take CLK through VDD/2. ngspice ends with "timestep =
2.5e-20: cause unrecorded", which is the minimum step (1e-11 of the maximum step) cut by eight after a failed
Newton solve. Had a node voltage failed the convergence test, ngspice would have named the node, so the last
iterations were flagged by a device while loading, without naming it. The kit's PSP and r3_cmc models have no
limiting functions and flag nothing. XSPICE clamps the change of every analog input of a code model to 0.1 V or a
quarter of its value from one iteration to the next and counts each clamp as non-convergence without naming the
instance. In the macro's decks the only code model with analog inputs is the adc_bridge that samples CLK, RSTN,
TRIM, TDIR and the code pins, and it drives no analog node, so its clamp can delay convergence but never changes a
solution.

With ``.options convabsstep=10`` the clamp never acts, and the same deck ran past the edge to its end at 34 us
(4.3 CPU-minutes, with convstep=1e9 as well and with convabsstep alone). This is not yet a proof. The option also
changes the iterations of the first steps, so the later time points move within the tolerances, and the same deck
also ran through when it was only paused at 31.64 us and resumed, or run at a 19 ns maximum step, both of which
move the points as well. A count of stops over many such variants with and without the option is still to be made
before the option goes into the whole-macro decks. The first 150 us of the tt DC deck at +0.4 FS with the option
(reset hold and 64 running clocks, extracted int1 and DAC1) ran without a stop in 15.5 CPU-minutes at 213.5 points
per clock, and so did the slow_cold deck at -0.4 FS with xtrtol=7 at the 20 ns maximum step (11 CPU-minutes, 137
points per clock), the setting that stopped at 131.6 us on the extracted core before. Without the option that deck
now runs through as well (26,364 against 26,363 time points), so it does not tell the two apart. With the clamp
tightened to 1 mV the trim deck ran for 9.5 CPU-minutes without a stop before it was ended, so the clamp alone
does not stop a Newton solve, and why it fails at that one edge is not known. These decks were written by signoff
sim on commit dfc45c8 and run by hand with ngspice, the trim deck from a harness that sets the clock's edge time.

The comparator with its kit buffers and the two DACs did not stop in 39 runs of 60 clocks at slow_cold, tt, tt at
1.08 V and fast_hot, at maximum steps of 10 to 20 ns, with trtol at 1 and 7, with and without the controller in
Icarus and with and without the wire loads of the comparator's logic nodes, so no small reproducer is kept.

Trim stalls and run time with the 60/60 um capacitors
-----------------------------------------------------

The clean-clone ``.ci/run`` of commit 23726f5, the first with the 60/60 um drain-loop capacitors, ended SIGNOFF
FAIL on one item. The upward trim ramp at fast_hot and 1.32 V stopped with "timestep too small" in each of its six
runs, at 32 to 100 us, on clock edges as before, so that point gave no value. The five other points ran with two
to six ramp runs each. Run by hand from that CI run's last deck (0.9 ns clock edge), the same ramp ran through at a
20 ns maximum step, and at 17 and 14 ns with ``.options convabsstep=10``, while 20 ns with that option stopped at
63.7 us. So the option does not stop the stalls, and the trim bench now tries the 20 ns step with the 0.9 ns edge
second and four more settings after the six it had. With that, ``signoff sim signoff/kaskade.toml trim --corner fast_hot --at
vdd=1.32`` on commit 31dc39b ran its two ramps in four runs and gave a tau1 error of 0.933 % after the trim.

The same run took 7712 s and 894 CPU-minutes, against 5028 s and 540 CPU-minutes for 0c65e0a. Its dc decks ran at
the same 291 to 302 points per clock in one run each but took 58 to 68 CPU-minutes each instead of 41 to 50, and
the capacitors add no device to the netlist, so the cause of the slower time points was not found. CI is now over
its 120 minutes too (``signoff/pending``).

tau1 over the supply after one trim
-----------------------------------

A chip is trimmed once, at 27 C and the production supply of 1.2 V, and its code is then held over the supply
range. The trim bench ran the procedure at the same supply at which it then measured tau1, so a shift of tau1 with
the supply after the trim never showed. It now runs the procedure at 1.2 V and measures tau1 by .ac at the run's
supply with the code held. On the bias as it was, at slow_cold's process with wcs passives at 27 C and 1.08 V, it
read +4.289 % against the 4 % limit: the trim at 1.2 V picked code 11 and left tau1 +0.563 % from design there,
and with that code held tau1 rose 3.705 % from 1.2 to 1.08 V (signoff sim of the trim bench on the bias before the
change, 78 CPU-minutes in five ramp runs).

Cause: V_DS followed the supply. At tt and code 8 it was 112.4, 116.1 and 119.5 mV at 1.08, 1.2 and 1.32 V, and the
voltage on R_P moved almost as much (67.9, 70.1 and 72.0 mV), so the PTAT current itself moved. The eight-unit side
of the core pair had its drain at V(Y), 0.5 V and more, and moved with the supply, while the diode side sat at
V(x), 0.14 V. The eight units' drain-induced barrier lowering added to their ln(8) a part that grew with the
supply, about 10 mV of the 70 mV on R_P. The PMOS mirror's share, from its longer 16 um devices, is below 0.2 %.

Fix: each side of the pair got an NMOS cascode, 1:8 like the pair, with the diode side's cascode connected as a
diode, so that the gate-source step between the two cascodes matches I_P R_P and both pair drains sit near V(x)
at every supply. The shorter R_P (290 to 249.1 um) brings I_P back to 4 uA, now that the drain effect no longer
adds to ln(8). sdm_bias alone at 27 C and code 8 (an .op sweep of VDD, schematic): V_DS 116.36, 116.81 and 117.30 mV
at 1.08, 1.2 and 1.32 V at tt (+-0.4 %), 114.98, 115.38 and 115.76 mV with ss and wcs, 117.61, 118.32 and 119.25 mV
with ff and bcs. At 1.2 V the three processes now give 115.4, 116.8 and 118.3 mV, against 113.0, 116.1 and 119.1 mV
before, since the drain effect also moved with the process. Over temperature at tt, 1.2 V, V_DS is 91.6, 116.8 and
140.6 mV at -40, 27 and 85 C (90.9, 116.1 and 140.8 before), so the PTAT slope is kept. The trim taps, the replica
and the copies of the core current are unchanged.

With the change, ``signoff sim signoff/kaskade.toml trim --corner tt --at temp=27 --at vdd=1.08,1.32`` gave code 8
from counts of 95 and 95, tau1 -0.105 % from design at 1.2 V and, with the code held, +0.270 % at 1.08 V and
-0.581 % at 1.32 V (each run 49 CPU-minutes in three ramp runs). Rows rerun at tt on the new bias by signoff sim:
replica full scale 0.99973 (tt), 0.99703 (slow_cold), 1.0093 (fast_hot), against 0.9998, 0.9970 and 1.0084;
startup 36.7 us (34.9); stability 52.25 degrees least (52.37), the core's positive loop gain 0.345 (0.296); noise
71.23 uV (71.07), its V_DS line 14.4 uV (13.0).

The clean-clone CI run of commit 70645bb then gave, with the code held: tt code 8, +0.270 % at 1.08 V and -0.581 %
at 1.32 V; ss with wcs code 10, +2.690 and +2.029 % (+2.414 % at 1.2 V, where the 3.9 % code step leaves up to
half a step); ff with bcs code 5, +1.536 and -0.052 % (+0.851 % at 1.2 V). The held rows stayed met at every
corner; those that moved most were the core offset (worst of 40 samples 5.16 mV against 8.77), start-up at
slow_cold (55.3 us against 52.8) and the least phase margin at slow_cold (49.2 degrees against 50.6, the auxiliary
drains' V_SD reference at +0.4 FS). Noise read 71.23, 58.40 and 82.21 uV against 71.07, 59.10 and 81.57 uV.

xtrtol on the DC decks
----------------------

CI ran over its 120 minutes (7712 s, 894 CPU-minutes for commit 23726f5), and its six dc decks at trtol 1 took
58 to 68 CPU-minutes each. The dc bench now runs at xtrtol=7. On the netlist of that CI run (before the core
cascodes), ``signoff sim signoff/kaskade.toml dc --corner tt`` at xtrtol=7 gave the same means as the CI run's
trtol 1 decks at both inputs (0.39844 and -0.40625 FS) and a swing margin of 213.58 mV against 213.39, at 182
time points per clock against 294, in 2709 and 2578 CPU-seconds against 4098 and 3919. At slow_cold and
fast_hot the only comparison on one netlist is the +0.4 FS one of commit 64e8a52 (the same means at all three
corners); at -0.4 FS the xtrtol=7 decks of that commit and the trtol 1 decks of 23726f5 read alike (-0.39844 at
both corners), but on netlists that differ in int1's drain-loop capacitors. ``make dc-xtrtol`` has not been run
whole on the final core (signoff/pending).


One more attempt at the trim stalls: the controller's d_cosim output delay raised from 1 to 10 ns, so that the
co-simulation would rarely cut the analog step back to its output time. Of five ramp decks that had stalled
(tt and slow_cold at 1.2 V, fast_hot at 1.32 V, written by signoff sim and the CI run of 23726f5 and run by hand),
two ran through and three stalled at other clock edges, as a change of the maximum step does, so the delay is not
the cause and stays at 1 ns.

V_SD reference loop cut whole
-----------------------------

The stability bench cut the auxiliary drains' V_SD reference loop at xmva's gate alone and left xmvb, the copy
that drives R1, on VO. The path through xmvb then stays closed inside the driver and lifted the reading: on the
extracted core at slow_cold that cut read 49.2 degrees in the CI run of 70645bb. The bench now moves every device
whose gate is on a cut net to the driven side, and fails on a MOS line of the cell that it can't read. Cut so (xmva
and xmvb, `signoff sim signoff/kaskade.toml stability --corner slow_cold` on the layout of cfe3fa3), the loop read
41.76, 41.77 and 41.80 degrees at zero, +0.4 and -0.4 FS. The other loops were as before (least 57.28 degrees, the
auxiliary P drain at -0.4 FS).

The cause was the drawn core's wiring. The amplifier's sinks sat at the right end of the row of the main P sinks,
its input pair in a well at the right of the auxiliary sinks' row, and R1, R2 and xcvo at the right end of the
capacitor row. The drawing joins a net that is in more than one channel by a strap at the cell's left edge, so each
amplifier node ran 500 to 700 um of Metal3 across the cell, beside its partner: in the extraction FV1 carried 306 fF
(149 fF of it to FV2), FV2 317 fF, XV 335 fF, R2T 319 fF (126 fF to VSD) and VO 398 fF, which brought the poles on
XV and R2T near the 480 kHz crossover.

The fix keeps the circuit and its sizes and draws the reference where its nets are short: R1 and R2 (still A B B
A) and xcvo at the left end of the capacitor row, the amplifier's sinks and cascodes, its input pair and its tail,
mirror, driver and copy at the left end of the tails' row, and its mirror cascodes first in the cascode row. The
other amplifiers' mirrors now come before their tails in that row, so that their own nodes do not lengthen. In the
new extraction FV1 carries 34 fF, FV2 29 fF, XV 112 fF, R2T 108 fF and VO 156 fF; the nets that grew most are VDS
(+103 fF, to 227 fF), the four regulation amplifiers' tails (+35 to +105 fF) and OUTP and OUTN (+27 and +16 fF on
31.3 pF). The cell is 214,946 um2 against 222,854. `signoff run signoff/core.toml --only drc,lvs` passes.

With it the V_SD reference loop reads 58.26, 58.24 and 58.28 degrees at tt (zero, +0.4, -0.4 FS), 54.49, 54.47 and
54.51 at slow_cold (crossover 515 kHz) and 61.59, 61.58 and 61.61 at fast_hot (557 kHz), against 41.8 at slow_cold
before; each from the stability bench's decks on the extracted core. The least of the other loops is 53.56 degrees
(int1's main N drain at fast_hot and +0.4 FS, 53.4 before). A larger xcvo was not needed.

On the new extraction the whole-loop operating point under KLU with a 1e-12 S shunt fell into ngspice's
transient fallback at tt and -0.4 FS and had not ended after 17 CPU-minutes, while the sparse solver with a
1e-14 S shunt converged in each of the nine cases in under two minutes, with the same margins as KLU where both
converged (within 0.01 degrees). The bench now tries the sparse solver first.

The first clean-clone CI run with the redrawn cell (commit e1d2a65) failed one deck: the dc bench's -0.4 FS deck at
fast_hot stalled at 1.00 to 1.40 ns, at the controller's first output event, in all three of its maximum-step
attempts, with ngspice's warning that d_cosim had scheduled an output at a negative delay (-2 ps). The maximum step
does not change the steps at the start, so the attempts could not help. By hand, that deck with gmin 1e-13,
abstol 1e-13, chgtol 1e-15, vntol 1e-7 or KLU stalled at the same point, and with rshunt=1e14 it ran past it with
no warning, as did the other five dc decks. The dc decks now carry that shunt (1e-14 S from every node to ground).
The trim ramps start the same way and ran through on this netlist, so they are unchanged.

The clean-clone CI run of commit 028f3f4 then ended green (core SIGNOFF PASS, kaskade SIGNOFF OPEN, 3341 s, 411
CPU-minutes). Figures against the CI run of 70645bb: V_SD reference loop 58.24, 54.47 and 61.58 degrees at its
worst input at tt, slow_cold and fast_hot (a row of its own now); least of every loop 55.50, 54.47 and 53.56 degrees
(52.25, 49.17 and 53.38 with the old cut); noise 71.23, 58.40 and 82.21 uV (71.23, 58.40 and 82.21); dc_all
0.00625, 0.009375 and 0.009375 FS (the same); swing margin 211.9, 218.8 and 197.0 mV (212.0, 218.2 and 199.1); trim
with the code held +0.314 / -0.537, +2.731 / +2.070 and +1.584 / -0.004 % (each about 0.04 % higher, as the longer
OUTP and OUTN tracks add 27 and 16 fF to C1's 31.3 pF); startup 36.65, 55.27 and 22.50 us; int1 HD3 -81.83, -91.84
and -82.56 dBc; int1 gain, replica, int2 range, power and gate leakage as before within their last digit. The worst
of the 40 offset samples read 7.72 mV against 5.16 (RMS of the 40, 3.17 mV), and 8.77 mV in the CI run of
23726f5. The redrawn cell's extraction lists its devices in another order, which likely gives each sample other
mismatch values; that was not checked.
