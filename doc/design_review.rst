Design review
=============

The plan was reviewed three times before the first transistor work (R1 to R18) and four times after it (R19 to R40),
each time by reviewers who had no part in it and got only the requirements, the plan and, in the later rounds, the
first design's figures. They worked concrete cases through it by hand, with a behavioural loop model and with
single-device runs of the kit's models, and reported only faults they could show. R41 to R43 came from later checks of
the extracted core. Every finding below was fixed in the plan or in the design, and none eased a requirement. The
last column says whether the covering test or run exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - On a -2 dBFS record with both integrator gains 18 % high (cold, after a 27 C trim), x2 peaks near 15, which
       takes int2's outputs out of range at 1.08 V with the first scaling (a2 = 0.1).
     - high
     - a2 = 0.04 (C2 = 1.95 pF, tau2 = 1.953 us), states sized on that record.
     - ``int2_range`` row at every corner; the model's ``stable`` row.
     - row yes, model no
   * - R2
     - A drain error of a regulation amplifier reaches the input multiplied by (Vov - V_DS) / V_DS, about 3 at
       slow_cold, and the first offset budget had no line for it.
     - high
     - V_DS raised to 0.12 V, amplifier inputs of 35 um2 or more, a budget line of its own.
     - ``offset`` row (40 samples, slow_cold); int1_drain bench.
     - yes
   * - R3
     - The DAC current is a mirrored difference of replica currents, so the replica, its amplifiers and the
       mirrors reach the input, 56 to 95 uV before flicker.
     - high
     - Degenerated DAC tails, a low-passed DAC bias, an excess-noise budget.
     - ``noise`` row with its parts and the per-device listing in the log.
     - yes
   * - R4
     - The trim ramp spans 9.6 times its input, and a finite int1 DC gain speeds up both ramps (4.7 % at 40 dB),
       which averaging does not cancel.
     - high
     - Cascoded loads, int1 DC gain of 60 dB or more at every corner; tau after trim measured small-signal.
     - ``int1_dc_gain`` row; ``trim`` row.
     - yes
   * - R5
     - Equal V_DS steps are 5.2 % of V_DS at code 0, so the residual there alone is 2.6 %.
     - medium
     - Geometric codes, x0.72 times 1.0391 per code, residual at most 1.95 %.
     - Unit test of the code map at codes 0, 7 and 15; ``trim`` row at fast_hot.
     - yes
   * - R6
     - The Gm current through a 40 kohm tap shifts the trim start by 1.7 %, and an offset leaves a product term
       after averaging.
     - medium
     - 20 uA reference ladder (taps of 10 kohm or less), taps symmetric around V_OCM; VTH passes 9.6 ladder
       units, so the common-mode current of the held outputs moves both taps alike.
     - ``trim`` row; the trim procedure over mismatch samples as a make target (``make trim-mismatch``).
     - row yes; sweep partial, 8 of 40 samples at ss, 27 C, 1.08 V, worst -1.16 %, schematic, commit ec9c31c
   * - R7
     - With outputs at 0.55 +- 0.15 V and slow_cold thresholds, neither a PMOS nor an NMOS sense pair has range.
     - high
     - Triode-sense CMFB, every output within 0.38 ... 0.72 V in every mode.
     - cmfb_range bench; CMFB phase margins in ``stability``.
     - yes
   * - R8
     - Leaving trim set int1 to its trim start while int2 ran, so the loop started from x1 = -6.
     - medium
     - TRIM falling resets both integrators and holds them (128 clocks since R12); separate RST1 and RST2.
     - kaskade_ctrl testbench (trim case); a DC test straight after trim (``make trim-exit``).
     - bench yes; run yes, 0.0062 FS and 202 mV of swing margin at tt, schematic, commit 46202aa
   * - R9
     - Mobility degradation and moderate inversion of the triode pair at +-0.125 V per side give a third
       harmonic in band that the loop does not suppress.
     - high
     - Input CM and V_DS from a transistor sweep at each corner, -70 dBc budget, the pair linearised if it misses.
     - ``int1_hd3`` row at every corner; the model's ``sndr`` row.
     - row yes (met with the auxiliary pair, R21), model no
   * - R10
     - The run time was counted for one run, while the rows need about 54 whole-modulator-equivalent runs.
     - medium
     - Run table, offset on the core alone, each fault on its shortest bench.
     - Points per clock printed by the dc bench; CI wall time printed by .ci/run.
     - yes
   * - R11
     - With replica gates VREF/4 apart the larger replica current is up to 3.6 times the difference, so a 1 %
       copy error is 3.6 % of full scale.
     - medium
     - Gates VREF/2 apart with a 2x replica (at 0.75 and 0.50 V, so that the secant matches g1 better),
       cascoded subtracting mirrors.
     - ``replica_full_scale`` row; ``dc_all`` row.
     - yes
   * - R12
     - A code change in normal mode moved Gm at once while the DAC bias followed a 10 Hz filter, and a reset
       released before the bias settled held the same error.
     - high
     - No slow filter; 128-clock hold after RST_N and after TRIM falls; a code register that loads only in reset
       or trim mode.
     - kaskade_ctrl testbench (hold, early release, code change in normal mode); a whole-circuit DC test right
       after a code set in trim mode (``make trim-exit``, code 8 to 12).
     - bench yes; run yes, 0.0062 FS and 202 mV of swing margin at tt, schematic, commit 46202aa
   * - R13
     - At the balanced point of a .noise run the V_DS noise and the DAC tail noise are common mode and vanish.
     - high
     - One unfiltered V_DS line for Gm and replica; the noise bench adds the steered DAC current and the V_DS line
       weighted for -6 dBFS.
     - ``noise`` row, printing its three parts at every corner.
     - yes
   * - R14
     - VCMO was a bare ladder tap, so a 100 kohm load raised full scale by 16 %.
     - high
     - VCMO buffer outside A_REF's loop, permitted load 100 kohm or more and 0 to 1 nF.
     - dc, stability and startup benches load VCMO with 100 kohm and 1 nF; ``stability`` prints the buffer's
       margin at 0 and 1 nF.
     - yes
   * - R15
     - Gate leakage through a 318 Mohm filter resistor shifts V_DS by 28 %.
     - high
     - No slow filters; every high-impedance node driving a gate shifts by less than 0.05 %.
     - ``gate_leakage`` row at every corner.
     - yes
   * - R16
     - A code change late in the hold, or on a multi-bit edge, is taken a clock before the loop runs.
     - medium
     - The register loads only while the synchronised RST_N is low or TRIM_EN is high, after two agreeing clocks.
     - kaskade_ctrl testbench (code changes on the last four clocks of a hold, 7 to 8 edge).
     - yes
   * - R17
     - The run-time table assumed a quarter of the measured time points per clock.
     - high
     - Comparator clock stopped in reset, the two DC runs side by side, devices without need removed.
     - Points per clock printed by the dc bench; CI wall time.
     - yes
   * - R18
     - The balanced .noise point adds the noise of a half-on DAC switch pair, which never exists in operation.
     - medium
     - Both switches fully on, and the pair's own entries left out of the balanced sum.
     - ``noise`` bench prints the left-out part as vn_switch_pair_uvrms.
     - yes
   * - R19
     - The noise bench counted the steered DAC current at its in-band density, although the bitstream multiplies
       it, and referred it by an assumed g1 of 4 uS x V_DS / 0.12 V, which is wrong at slow_cold.
     - high
     - The steered current's density from 100 Hz to 8 fs is weighted by the spectrum of the ideal loop's
       -6 dBFS bitstream and referred by the g1 measured at the corner and trimmed code.
     - Unit tests of the weighting; ``noise`` row at every corner, printing the unweighted figure beside it.
     - yes
   * - R20
     - The balanced part alone was 57 uV at tt with g1 = 4 uS, an excess of about 80 in power over 4kT/g1.
     - high
     - g1 = 8 uS with C1 31.3 pF and I_DAC1 4 uA, loads and amplifiers scaled with it; 12 uS if 8 uS leaves
       less than 10 % margin.
     - ``noise`` row with its parts at every corner; ``power`` row.
     - row yes (unmet at 8 uS, 71.2 uV at tt); 12 uS not built, since the steered part does not fall with g1
   * - R21
     - The bare triode pair gives -52, -47 and -56 dBc at -6 dBFS at a 0.65 V input CM, at any size or V_DS.
     - high
     - An auxiliary triode device per output, gate on the opposite input, source raised to V_S, about 0.32 of
       the main W/L, whose cubic term cancels the main pair's.
     - ``int1_hd3`` row at every corner; the model's ``sndr`` row.
     - row yes (met), model no
   * - R22
     - After the 27 C trim, tau1 moves 17 to 20 % at -40 C and 85 C, and both integrator gains reach 1.23 times
       design at slow_cold.
     - medium
     - The model runs each corner at its temperature with the code that a 27 C trim picks there.
     - ``trim_temperature`` row (reported); the model's ``stable`` and ``sndr`` rows.
     - row yes, model no
   * - R23
     - CI took 36 minutes before the model, the faults and the extracted core.
     - medium
     - See R29.
     - .ci/run prints its wall time.
     - yes
   * - R24
     - One bit of the 256-bit DC window is 0.0078 FS against the agreement row's 0.01 FS.
     - medium
     - The model starts from the same reset state and 16-clock start and takes the corner's delay, offsets,
       hysteresis, time constants and full scale.
     - The model's ``agreement`` row at every corner.
     - no
   * - R25
     - With the composite cell, replica gates still 25 mV below the input CM read full scale 1.7 to 2.7 % high.
     - high
     - Replica of the composite cell with gates at 0.775 and 0.525 V, cascoded subtracting mirrors sized for a
       copy-error gain of about 3.6.
     - ``replica_full_scale`` row at every corner.
     - yes
   * - R26
     - A V_S that follows the trim code or the PTAT V_DS leaves the HD3 null (-55 to -61 dBc), and a fixed V_S
       meets -70 dBc at every corner only within 2 mV.
     - high
     - V_S buffered from the VREF ladder and the PTAT current ahead of the trim, rising about 0.1 mV/K through
       0.151 V at 27 C; auxiliary devices sized for under 1 mV of threshold mismatch.
     - ``int1_hd3`` row at the trimmed code at every corner and at the crossings.
     - yes
   * - R27
     - A regulation amplifier's noise reaches the input by g_ds,main / g_net (3.7 at tt) whatever g1, so doubling
       g1 alone leaves the balanced part at 63 uV.
     - high
     - About four times the first cut's amplifier input gm and area, their gate current held under R15.
     - ``noise`` row with its per-device listing; ``offset`` row.
     - row yes (unmet); amplifiers at four times their gm and area built
   * - R28
     - The composite's g is no longer proportional to V_DS across codes (-1.5 % at code 0, +1.7 % at code 15),
       which the trim's code map assumed.
     - medium
     - The code map takes g(code) / g(8) measured on the composite at tt, or the procedure ramps again at the
       chosen code.
     - ``trim`` row at every corner and supply; the trim mismatch sweep.
     - yes
   * - R29
     - With the model bench and a model fault, CI needs about 500 CPU-minutes, 60 to 69 minutes on 8 cores.
     - medium
     - xtrtol=7 on the DC, power and model runs once a slow_cold run agrees; .ci/run prints its CPU-minutes.
     - .ci/run's wall time and CPU-minutes; the dc rows unchanged.
     - CPU-minutes printed yes; xtrtol=7 not adopted (slow_cold stalled on the schematics and on the extracted
       core); couplings under 1 fF grounded in the extracted core
   * - R30
     - CI took 5307 s and 496 CPU-minutes, and the dc bench at tt passed its 80-minute time-out, because a
       whole-modulator run simulated 766 MOS (Magic's fingers as devices of their own) with every bench at once.
     - high
     - Identical parallel fingers of the extracted core merged into one kit device with m = N before simulation
       (``layout/fingers.py``), unit repeats of the simulated schematics as m on the kit device, xtrtol=7 on the
       power run and on the dc decks once ``make dc-xtrtol`` agrees, time-outs at twice each bench's CPU time.
     - ``tests/test_fingers.py``; int1's operating point merged against unmerged; the offset row after the merge;
       .ci/run's printed cores, wall time and CPU-minutes.
     - yes
   * - R31
     - In trim mode the common mode rose to 0.84 V for about 3 us at the release and V1 stepped 15 mV toward zero,
       so every ramp at 1.08 V read tau1 about 4 % short. The cause is DAC1's current leaving int1's outputs on the
       edge that enters trim mode, while both outputs sit on the taps.
     - high
     - kaskade_ctrl holds int1 at zero with DAC1 dumped for 16 clocks on trim entry, so the CMFB settles with the
       common mode free, then holds the threshold for 24 clocks. The procedure takes the held level that the trim
       bench measures (1.4 % inside 0.6 VREF at tt).
     - ``trim`` row at six points, with the outputs' extremes in the 5 us after each release and the ramp's own
       error printed; the kaskade_ctrl testbench's trim case.
     - yes
   * - R32
     - Replica full scale read 0.9843 at slow_cold and 1.057 at the crossing of ff MOS with wcs passives.
     - medium
     - The copy path traced stage by stage in sdm_bias and mended where a stage left saturation or followed a
       passive (design notes, replica full scale).
     - ``replica_full_scale`` row at every corner; ``make crossings``.
     - yes
   * - R33
     - Noise 71 / 59 / 82 uV after two attempts, spread over many devices of int1 and of the replica chain.
     - high
     - One redesign, budgeted from the fast_hot listing (R37).
     - ``noise`` row at every corner with its per-role listing.
     - row yes (unmet); the redesign is not built
   * - R34
     - Gate-current shot noise is 14 uV of the balanced part and grows with the gate area that lowers flicker.
     - medium
     - Each large device at the optimum that the listing shows.
     - The noise bench's listing by kind.
     - no
   * - R35
     - Rows once met went back to signoff/pending when the 8 uS core missed them, so CI passed with them missed.
     - high
     - Such a row never goes back to pending, and the change that misses it is mended before it lands.
     - CI, with every met row out of signoff/pending.
     - yes
   * - R36
     - A model bench that printed the agreement row would repeat every transistor DC run.
     - medium
     - The agreement figure is the dc bench's (dc.model_agreement_fs), from the model's DC test beside its own
       transistor runs.
     - ``agreement`` row at every corner.
     - no, the model is not built
   * - R39
     - Merging and xtrtol alone leave the run-time table at about 270 CPU-minutes, above 200.
     - high
     - Further cuts in order of yield (stalled decks at their root, sdm_bias's trim decode and repeated mirrors);
       .ci/run prints its core count beside its wall time and CPU-minutes.
     - .ci/run's printed figures.
     - printed yes; the stall's root not found yet
   * - R40
     - One bit of the DC window is 0.0078 FS, and the agreement row's 0.01 FS is spent by int1's input offset and
       by xtrtol's one-bit shift at slow_cold.
     - medium
     - The model starts from the transistor run's states and takes the offset from block benches; the dc decks
       run at xtrtol=7, and ``make dc-xtrtol`` compares them with trtol 1 at all six points.
     - ``make dc-xtrtol``; the agreement row.
     - make dc-xtrtol yes, not run whole on the final core; model no
   * - R41
     - Cut at the cascode gate, int1's drain loops had 35 degrees at fast_hot with +0.4 FS; the bench's
       H/(1 - H) estimate read 53.
     - high
     - GP and GN capacitors 60/60 um, auxiliary ones 38/38 um.
     - ``stability`` cuts each drain loop at zero and +-0.4 FS.
     - yes
   * - R42
     - Trimmed once at 27 C and 1.2 V, tau1 read +4.3 % at ss, 1.08 V: the core pair's drain effect moved V_DS
       +-3 % with the supply.
     - high
     - A 1:8 cascode pair on the PTAT core, R_P 249.1 um.
     - ``trim`` trims at 1.2 V and holds the code at 1.08 and 1.32 V.
     - yes
   * - R43
     - Cut with xmvb left closed, the V_SD reference loop read 49.2 degrees at slow_cold, and 41.8 cut whole: 0.3 pF
       of wiring on each amplifier node.
     - medium
     - Amplifier, R1, R2, xcvo drawn at their rows' left ends.
     - ``vsd_reference_pm`` row.
     - yes
