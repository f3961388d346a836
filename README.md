# kaskade-sdm

kaskade-sdm is a hard macro for a sensor-interface chip on IHP SG13G2. It is a second-order, 1-bit
continuous-time sigma-delta modulator clocked at 1.28 MHz (OSR 64), built to reach 62 dB SNDR in a 10 kHz band
with a 0.5 V peak differential full scale, followed by a sinc3 decimator. Both integrators are Gm-C stages whose
transconductors are NMOS devices in triode with regulated drains, so Gm is beta times V_DS. A triode replica of
the input Gm sets the DAC current from the reference, so full scale tracks Gm, and a 4-bit trim of V_DS moves
every Gm and the replica together to trim the loop time constant in production.

```
             VINP/VINN                    VREF  CODE[3:0]
                 |                          |       |
                 v                          v       v
  DAC1 ---> [sdm_int1] ---> [sdm_int2] ---> [sdm_comp] ---> DOUT ---> [kaskade_cic] ---> DATA[15:0]
    ^       g1, C1  |        g2, C2  ^        StrongARM  |
    |               |                |        + SR latch |
    +--- [sdm_dac1] <---+--- [sdm_dac2] <----------------+
                        |
          [sdm_bias]  V_DS line, replica, VREF ladder, VCMO buffer, DAC bias
          [kaskade_ctrl]  reset hold, trim sequencer, code register
```

## Analog pins

| Pin | Function | Permitted source or load |
|---|---|---|
| VINP, VINN | differential input, 0.5 V peak full scale | common mode taken from VCMO |
| VREF | reference, 0.5 V | sets full scale with the replica |
| VCMO | buffered 0.65 V input common mode | 100 kohm or more to either rail, 0 to 1 nF |
| CLK | 1.28 MHz clock | digital levels |

## Production trim

The trim sets the first integrator's time constant tau1 (7.8125 us by design) once, and the code it writes is then
held over the supply and temperature range. The tester runs the trim at 27 C and 1.2 V; with the code held, tau1 then moves
from its 1.2 V value by +0.27 to +0.68 % at 1.08 V and by -0.38 to -0.90 % at 1.32 V at tt, ss and ff (trim bench
in the CI run of commit 028f3f4 below, extracted int1 and DAC1, schematic bias). It sets TRIM and TDIR
during reset, with code 8 on TC[3:0], and drives +VREF/16 (TDIR low) or -VREF/16 (TDIR high) at the input.
On trim entry kaskade_ctrl first holds int1 at zero for 16 clocks with DAC1's current dumped, so that int1's CMFB
takes up the loss of that current with the common mode free. It then holds int1 at 0.6 VREF (0.3 V) differential
from the reference ladder for 24 clocks and releases it, and DOUT changes when int1 crosses zero. With TRIM set
during reset, as here, the release comes on the 44th clock edge after RST_N rises; a TRIM raised in normal mode
releases on the 42nd edge after it, and a TDIR change on the 26th, since a TDIR change in trim mode starts the
threshold hold alone. The tester counts the clocks from the release to the first DOUT change, in both directions.
With t = (count - 0.5) T_clk for each ramp,

    tau1 = 1 / (9.466 * (1/t_up + 1/t_down) / 2)

and averaging the two rates cancels the comparator offset and the Gm offset to first order. The ratio 9.466 is
the held level over the ramp input. The held level sits 1.4 % inside 0.3 V, because the ramp input's Gm current
flows through the hold switches and the ladder taps, and a shrink of both start levels is not cancelled by the
averaging. The trim bench measured that level on the macro at tt, 1.08 V (-295.75 and +295.82 mV); at the trim's
1.2 V it reads -296.18 and +296.24 mV, 0.14 % higher, and the ramp's tau1 at code 8 there is 0.06 % from tau1 by
.ac. The code whose g1
brings tau1 closest to design is then written to TC[3:0]. The V_DS taps step by 0.72 x 1.0391^code, and g1 of
the composite input cell, measured at every code at tt (model/kaskade/trim_map.csv, written by make trim-map),
follows them to within 1.5 %. The procedure is in
`model/kaskade/trim.py`, and the trim bench runs it on the whole macro; the counts are 80 to 120 clocks.

## Results

The core has g1 at 8 uS (C1 31.2 pF, I_DAC1 4 uA) with the auxiliary pair, and int1 and DAC1 are drawn. The figures
below come from one `.ci/run` on a clean clone of commit 028f3f4 with an empty HOME (3341 s of wall time, 411
CPU-minutes, 8 cores). Its `signoff run signoff/core.toml` ended SIGNOFF PASS and its `signoff run
signoff/kaskade.toml` SIGNOFF OPEN: every failed row there is in `signoff/pending`. int1 and DAC1 are simulated
from their extraction (capacitance only, couplings under 1 fF grounded, parallel fingers merged), the other blocks
from their schematics, at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V,
85 C, bcs passives). Each cell is the worst figure at that corner (signoff's values table labels every row
"schematic", because sdm_bias and the other undrawn blocks are in every run).

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| DC test error at +-0.4 FS, tt alone (dc_tt) | 0.02 FS | 0.00625 |  |  | extracted int1 and DAC1, other blocks schematic |
| DC test error at +-0.4 FS (dc_all) | 0.02 FS | 0.00625 | 0.009375 | 0.009375 | same |
| DC test swing margin (dc_swing) | 0 mV | 211.9 | 218.8 | 197.0 | same |
| tau1 with the code of the 27 C, 1.2 V trim held, at 1.08 V / 1.32 V, % (trim) | +-4 % | 0.314 / -0.537 | 2.731 / 2.070 | 1.584 / -0.004 | same |
| tau1 residual at -40 C / 85 C after the trim, worst at 1.08 V / 1.32 V, % (trim_temperature) | reported | -18.89 / -19.61 | 22.98 / 22.57 | 16.91 / -18.05 | same |
| Analog power, uW (power) | 250 uW | 206.8 |  |  | same |
| Core offset, worst of 40 samples, mV (offset) | 15 mV |  | 7.721 |  | extracted int1 and DAC1 |
| Comparator offset sigma, 30 samples, mV (comparator_offset) | 10 mV | 2.915 | 2.519 | 3.177 | schematic |
| Input noise 100 Hz to 10 kHz at the trimmed code, uV (noise) | 60 uV | 71.23 | 58.40 | 82.21 | extracted int1 and DAC1, .noise estimate |
| Phase margin, least of every loop, deg (stability) | 45 deg | 55.50 | 54.47 | 53.56 | extracted int1 and DAC1 |
| Phase margin of int1's V_SD reference loop, deg (own row, R43) | 45 deg | 58.24 | 54.47 | 61.58 | extracted int1 and DAC1 |
| Start-up settling, us (startup) | 100 us | 36.65 | 55.27 | 22.50 | extracted int1 and DAC1 |
| int1 DC gain, dB (own row, R4) | 60 dB | 74.80 | 74.81 | 66.13 | extracted int1 |
| Replica full scale I_DAC1 / (g1 VREF) (own row, R11) | 0.985 .. 1.015 | 0.9997 | 0.9970 | 1.0093 | extracted DAC1, schematic replica |
| int1 HD3 at -6 dBFS at the trimmed code, dBc (own row, R9) | -70 dBc | -81.83 | -91.84 | -82.56 | extracted int1 |
| int2 linear range, mV (own row, R1) | 320 mV | 496.6 | 427.7 | 494.9 | schematic int2 |
| Gate-leakage shift, % (own row, R15) | 0.05 % | 0.01901 | 0.008999 | 0.04532 | extracted int1, schematic bias |

The stability row holds every loop once: the bias loops and the VCMO buffer by double injection at a cut in
sdm_bias_open, the two CMFB loops estimated from their reference response, and each drain loop of both integrators
and int1's V_SD reference loop cut at its amplifier's output, with every device gated from there on the driven
side, and measured by double injection, at zero input and at the DC test's +-0.4 FS. The V_SD reference loop also
has a row of its own (vsd_reference_pm): 58.24, 54.47 and 61.58 degrees at its worst input at tt, slow_cold and
fast_hot, with the crossover near 0.54, 0.51 and 0.56 MHz. int1's main drain loops read 56.5, 57.8 and 53.6 degrees
at their worst case, the N side at +0.4 FS, and the last is the least of every loop.

The trim bench runs the procedure at 27 C and 1.2 V and holds its code: 8 at tt, 10 at ss with wcs passives and 5
at ff with bcs passives, with tau1 -0.061, +2.455 and +0.899 % from design at 1.2 V. It also prints the ramp's own
error at code 8 (-0.53 to -0.10 %) and the outputs' extremes in the 5 us after each release. The common mode stays
within 0.51 to 0.60 V there, but the outputs reach 0.362 to 0.751 V against the 0.38 to 0.72 V window of design
review R7, which is open in `signoff/pending`. The noise is
the one binding row of the built parts that the core misses, after two attempts (see the design notes).

### First cut at 4 uS

The figures below come from one `.ci/run` on a clean clone of commit a3c0418 with an empty HOME (1993 s of wall
time), whose `signoff run signoff/kaskade.toml` ended SIGNOFF OPEN. They are simulated on the schematics (no block
is drawn yet), at the three corners of the specification: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C) and
fast_hot (ff, 1.32 V, 85 C). Rows that are not met, and parts not built yet, stand in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| DC test error at +-0.4 FS (dc_tt, dc_all) | 0.02 FS | 0.0094 | 0.0016 | 0.0016 | schematic | met |
| DC test swing margin (dc_swing) | 0 mV | 213 | 231 | 196 | schematic | met |
| tau1 after the 27 C trim, at 1.08 V / 1.32 V (trim) | +-4 % | 0.7 / -1.5 | -0.4 / 0.7 | 2.3 / 0.4 | schematic | met on the schematic |
| tau1 residual at -40 C and 85 C after the trim (trim_temperature) | reported | -18.3 / -20.2 | -19.1 / 20.3 | -16.6 / -18.2 | schematic | stretch, reported |
| Analog power (power) | 250 uW | 115 | | | schematic | met |
| Core offset, worst of 40 samples (offset) | 15 mV | | 6.5 | | schematic | met on the schematic |
| Comparator offset sigma, 30 samples (comparator_offset) | 10 mV | 2.9 | 2.5 | 3.2 | schematic | met |
| Phase margin, every loop (stability) | 45 deg | 63.0 | 62.9 | 60.1 | schematic | met |
| Start-up settling (startup) | 100 us | 25.7 | 37.5 | 14.7 | schematic | met |
| Input noise, 100 Hz to 10 kHz, at the trimmed code (noise) | 60 uV | 71.4 | 57.4 | 84.5 | schematic, .noise estimate | unmet |
| Noise parts in uV: balanced / steered DAC1 weighted / V_DS line | reported | 56.6 / 41.5 / 13.1 | 44.1 / 33.2 / 15.9 | 67.8 / 49.3 / 10.3 | schematic, .noise estimate | reported |
| Steered DAC1 noise unweighted in uV, and the g1 that refers it | reported | 104.9, 3.96 uS | 85.9, 5.44 uS | 121.3, 3.15 uS | schematic, .noise estimate | reported |
| int1 DC gain (own row, R4) | 60 dB | 73.7 | 74.5 | 63.5 | schematic | met |
| Replica full scale I_DAC1 / (g1 VREF) (own row, R11) | 0.985 .. 1.015 | 1.002 | 0.988 | 1.000 | schematic | met |
| int1 HD3 at -6 dBFS (own row, R9) | -70 dBc | -52.5 | -48.0 | -55.8 | schematic | unmet |
| int2 linear range (own row, R1) | 320 mV | 497 | 428 | 495 | schematic | met |
| Gate-leakage shift (own row, R15) | 0.05 % | 0.005 | 0.002 | 0.030 | schematic | met |

The noise rows come from `signoff sim signoff/kaskade.toml noise` at each corner on the schematics, after the CI
run above. The bench runs at the code that the 27 C trim picks at the corner's process and supply (8, 13 and 4),
weights the steered DAC1 current's noise by the spectrum of the ideal loop's -6 dBFS bitstream, and refers it by
the g1 that it measures there.

The trim row is judged on the schematic because the core is not drawn yet, and the specification holds it to the
extracted core. The model rows, the decimator, the OpenROAD flow, the drawn core and the planted faults are not
built.

## Drawn core

The core, sdm_int1 and sdm_dac1, is drawn by `layout/core.py` from the kit's PCells, and `make layout` writes
their GDS under build/layout (never committed). The script reads each block's devices from its subcircuit and
places them in rows, NMOS first and then each n-well's PMOS, with substrate and well ties within the kit's
latch-up distance. Every pin goes up or down on Metal2 to a Metal3 track of its net in the channel beside the row,
and a Metal2 strap left of the rows joins a net's tracks. The matching is placed by hand in the script. The main
input pair and the auxiliary pair are each in the order A B B A with dummies of their own size at both ends, the
DAC switch pair likewise, the loads, cascodes and amplifier pairs are interleaved, C1 is four units in the order
A B B A whose second half has its plates swapped so each output sees one bottom plate, and the two resistors of
the auxiliary drain reference are interleaved.

![Drawn DAC1](doc/core_layout.png)

`signoff/core.toml` checks both cells with the kit's DRC and LVS and simulates their extraction (capacitance only)
for two rows of its own, int1's DC gain alone and the DAC's data-edge delay. The cells lose their estimated wire
loads in their schematics, and `signoff/kaskade.toml` gives them their layout, so every bench that includes them,
the offset, noise and trim rows among them, simulates the extracted core. Two planted faults come with this: the
via stack to a capacitor's bottom plate left out of the script (caught by LVS), and the auxiliary pair on its own
side's input in the schematic and so in the drawn core (caught by the int1_hd3 row).

## Run time

A whole-modulator DC run takes about 270 time points per clock. On the schematics it took about 22 CPU-minutes per
input at tt. With int1 and DAC1 drawn and Magic's extraction simulated as it is, it took 47 CPU-minutes per
input (`signoff sim signoff/kaskade.toml dc --corner tt`, 2799 s of wall time for both inputs side by side), most
of the extra going into thousands of coupling capacitors of a few hundredths of a femtofarad. The whole-modulator
benches therefore simulate Magic's netlist with every coupling under 1 fF moved to ground at both ends
(`layout/couplings.py`, run by `make layout`), which keeps each net's total capacitance and took 29 % less time on
the first 25 us of the DC deck. At tt it gave the same stability, noise and int1 gain figures as Magic's own
netlist, and signoff/core.toml keeps Magic's netlist for its own rows. A trim run takes
9 to 22 CPU-minutes per supply, the longer ones being those that ran a stalled ramp again. ngspice still stops now
and then with "timestep too small" on a clock edge of the whole modulator, so the dc, trim and power benches run a
stalled deck again with another maximum step and print how many runs it took (runs_plus, runs_minus, ramp_runs,
runs). In the CI run of commit caed3a9 the two slow_cold trim points took three and four ramp runs for their two ramps, the
other trim points two, and every dc and power deck ran once. `.ci/run` ends by printing its wall time and the CPU
minutes of its children (user and system time, in all and for the signoff part alone), from which the time on a
machine with fewer cores can be estimated.

Magic writes each drawn finger as a device of its own, so `make layout` also merges the identical parallel fingers
of the grounded netlist into one kit device with m = N (`layout/fingers.py`, 343 MOS lines to 120 devices in
int1, 37 to 27 in DAC1), int2's schematic has its five identical unit pairs as m = 2, and sdm_bias its unit
repeats as m on the kit device (259 to 184 MOS). The whole modulator now simulates 453 MOS instead of 766, besides
the twelve kit buffers. The dc, power and trim-exit benches try maximum
steps of 14, 12 and 10 ns in turn, and the dc and power benches print their CPU seconds (cpu_s).

The trim ramps, the power run and the DC decks take `.options xtrtol=7`, which keeps ngspice from cutting trtol
to 1 for the whole circuit because of its XSPICE devices. An earlier run at slow_cold on the schematics (commit
003413d) read one bit apart at +0.4 FS with it, after stalls at 20 and 17 ns. The run below, on the merged core at
commit 64e8a52 with three decks at once on a machine shared with other runs, agreed at +0.4 FS at every corner;
its trtol 1 decks at -0.4 FS were stopped before they ended. On the netlist of the CI run of 23726f5, the dc bench
at tt at xtrtol=7 (`signoff sim`) gave the same means at both inputs as that run's trtol 1 decks (design notes,
"xtrtol on the DC decks"). `make dc-xtrtol` has not been run whole on the final core.

| Corner, +0.4 FS | Mean, xtrtol=7 / trtol 1 | Swing margin (mV) | Points per clock | Runs |
|---|---|---|---|---|
| tt | 0.39844 / 0.39844 | 215.1 / 215.2 | 181.6 / 293.5 | 1 / 1 |
| slow_cold | 0.39844 / 0.39844 | 220.5 / 220.5 | 184.3 / 301.0 | 1 / 1 |
| fast_hot | 0.39844 / 0.39844 | 197.4 / 197.7 | 184.1 / 291.7 | 1 / 1 |

At -0.4 FS the xtrtol=7 decks gave -0.40625 at tt, -0.39844 at slow_cold and fast_hot, with swing margins of 216.5,
229.0 and 198.5 mV at about 182 points per clock. Read from the process list while the run went on, each xtrtol=7
deck took about 20 to 28 CPU-minutes there, and each trtol 1 deck about 40. The power bench at tt took 654 CPU-seconds (201.7 uW, one run, xtrtol=7).
Each bench's time-out is at least twice its CPU time, the dc bench's 180 minutes for its two decks.

The clean-clone `.ci/run` of commit 028f3f4 took 3341 s and 411 CPU-minutes on 8 cores, inside CI's 120 minutes
but over its 200 CPU-minutes and 45 minutes (commit 70645bb took 5947 s and 693 CPU-minutes). Its six dc decks ran
at xtrtol=7, 181 to 185 points per clock and one run each, in 21 to 25 CPU-minutes each. The six trim points took
20 to 43 CPU-minutes with three to five ramp runs; the ramps still stall now and then on a clock edge and run again
with another maximum step. The root of those stops is the next cut (design notes).

## Runs outside CI

Four make targets run what costs too much for every landing. Each uses `sweeps/kaskade_sweeps.toml`, a sign-off
configuration of its own that includes `signoff/kaskade.toml` and adds the crossing corners and three benches, or the
trim bench of `signoff/kaskade.toml`, and leaves its decks and logs under `build/`.

| Target | What it runs | Cost |
|---|---|---|
| `make trim-exit` | the DC test at tt straight after a code set in trim mode, both inputs side by side | 61 CPU-minutes, 31 minutes of wall time |
| `make trim-mismatch` | the trim bench over the first TRIM_SAMPLES (40) mismatch samples, ss, 27 C, 1.08 V | about 6 minutes and 12 CPU-minutes per sample, after one run without mismatch |
| `make crossings` | each block's shortest bench once at the four crossing corners | about 17 minutes on one core |
| `make dc-xtrtol` | the DC test's two inputs at xtrtol=7 and at trtol 1 at tt, slow_cold and fast_hot, three decks at once, with a table of means, swing margins, points per clock, CPU time and runs | about 7 CPU-hours, 2.5 hours of wall time on a shared machine |

The trim-exit bench (`benches/trim_exit.py`) drives kaskade_ctrl through d_cosim with real edges. It releases
reset with code 8 on TC[3:0], runs the 128-clock hold and ten clocks of the loop, raises TRIM at clock 140, sets
code 12 on the pins at clock 150 while TRIM is high, and lowers TRIM at clock 166. After the 128-clock hold that
follows, it reads the DC test's 256-bit window after the 16-clock start. It checks the sequence from the logic's
outputs (the hold ends, TRIM_EN, the code register's load and code 12 at the release) and fails if any event is
out of place. The run at tt on the schematics of commit 46202aa (blocks as at 003413d) gave the following.

| Figure | +0.4 FS | -0.4 FS |
|---|---|---|
| Mean of the window | 0.39844 | -0.40625 |
| Error against the input | 0.0016 FS | 0.0062 FS |
| Swing margin | 204.6 mV | 202.4 mV |
| Release after TRIM fell | clock 295.5, 128 clocks after trim mode ended | same |
| Time points per clock, runs | 248.9, 1 | 249.6, 1 |

The worst error, 0.0062 FS, is within the 0.02 FS of the DC test, so the loop starts cleanly after trim mode is
left with a new code (design review R8 and R12).

The trim mismatch sweep runs the trim bench through `signoff sim signoff/kaskade.toml trim --corner slow_cold
--at temp=27 --at vdd=1.08 --samples N -j 1`, which draws sample k with seed k from the kit's mismatch models and
also runs the corner once without mismatch. Under mismatch the trim bench's own small-signal tau1 is not valid
(int1 is open at DC there, and its offset drives it to a rail, see the design notes), so the sweep reads tau1 at
the code found and at code 8 again from a harness with a DC servo on int1, in each sample's own folder and with
its own header. The ramp error is tau1 from the two ramps at code 8 against that small-signal tau1. The run
below is the first 8 samples of 40 (`make trim-mismatch TRIM_SAMPLES=8`), on the schematics as at commit
003413d (no block changed on this branch), with the servo decks of commit ec9c31c. The 40-sample run is not
complete.

| Sample | Code | Counts up / down | Ramp runs | CPU-minutes | tau1 error after the trim | Ramp error | Trim bench's own figure |
|---|---|---|---|---|---|---|---|
| 1 | 13 | 107 / 126 | 2 | 12.1 | -0.85 % | -0.08 % | +36.9 % (not valid) |
| 2 | 13 | 106 / 128 | 2 | 10.5 | -0.47 % | -0.18 % | +28.9 % (not valid) |
| 3 | 13 | 127 / 107 | 2 | 10.7 | -0.49 % | +0.03 % | +37.2 % (not valid) |
| 4 | 13 | 103 / 131 | 2 | 12.3 | -1.16 % | -0.09 % | +25.4 % (not valid) |
| 5 | 13 | 104 / 132 | 2 | 11.9 | -0.45 % | +0.09 % | +12.6 % (not valid) |
| 6 | 13 | 108 / 123 | 2 | 10.7 | -0.71 % | -0.79 % | +41.8 % (not valid) |
| 7 | 13 | 114 / 116 | 2 | 12.4 | -1.16 % | -0.27 % | +45.0 % (not valid) |
| 8 | 13 | 114 / 120 | 3 | 13.7 | -0.19 % | +0.40 % | +42.9 % (not valid) |

The worst tau1 error after the trim is -1.16 % (sample 7), within the +-4 % of the trim row, and the largest
ramp error is -0.79 %, so the averaged ramps cancel the offsets that make the counts differ by up to 28 clocks.
The run without mismatch gave -0.41 % at code 13 with a ramp error of -0.21 %, and every sample picked code 13 as
well. The servo decks take the sample's draw from the same seed in a second ngspice run, and the small ramp errors
agree with that draw being the same.

The crossings and their results are in the document on crossings (doc/crossings.rst).

## Set-up

The project needs ngspice with its d_cosim code model for Icarus, Icarus Verilog, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with NumPy, and the sign-off command `signoff`, which judges every row of the
specification. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that what failed is
listed in `signoff/pending`, which CI prints.

    make dc              # whole-modulator DC test at the typical corner
    make dc-xtrtol       # DC test at xtrtol=7 and at trtol 1 at three corners, side by side
    make trim-exit       # DC test after a code set in trim mode, typical corner
    make trim-mismatch   # trim procedure over mismatch samples (TRIM_SAMPLES=40)
    make crossings       # block benches at the crossing corners
    .ci/run              # the tests and every sign-off configuration, as CI runs them

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks | one SPICE subcircuit per analog block, and kaskade_afe, which wires them |
| rtl | kaskade_ctrl in SystemVerilog, and its wrapper for ngspice's d_cosim |
| benches | ngspice decks and command benches, one per row or block check |
| model | the Python loop mapping and per-clock loop, trim procedure and trimmed code, DAC noise weighting, bench helpers |
| signoff | the sign-off configuration, the locked limits and the pending list |
| layout | the script that draws the core and its picture, and the two that prepare its extraction for the modulator's benches |
| sweeps | the configuration and runners of the make targets outside CI |
| doc | design review, design notes and the crossings |
