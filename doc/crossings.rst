Crossings
=========

The locked corners pair the slow process with low supply and cold, and the fast process with high supply and
hot, with the passives on the same side. The specification's ranges also allow the crossings below, so each
block's shortest bench was run once at each of them with ``make crossings``. The corners live in
``sweeps/kaskade_sweeps.toml``, outside signoff/, because CI runs every configuration there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - res, cap
     - hbt
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - wcs

Results
-------

One run of ``make crossings`` on the schematics of commit 46202aa (blocks as at 003413d), one sample each,
without mismatch. A bench with a row of the specification or of the project is held to that row. The others are
held to what the block must do: int1's forced outputs reach +-0.19 V and stay within 0.38 to 0.72 V (a common-mode
error of 70 mV at most at 0.55 V), the comparator's trim mux and reset hold work, and each DAC's two switch states
carry the same current.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 44 16

   * - Block
     - Bench
     - Crossing
     - Figure
     - Verdict
   * - sdm_int1
     - int1_gain
     - ss_cold_high
     - dc_gain_db 79.9
     - works
   * - sdm_int1
     - int1_gain
     - ff_hot_low
     - dc_gain_db 62.4
     - works
   * - sdm_int1
     - int1_gain
     - ff_hot_wcs
     - dc_gain_db 63.5
     - works
   * - sdm_int1
     - int1_gain
     - ss_cold_bcs
     - dc_gain_db 74.6
     - works
   * - sdm_int1
     - int1_hd3
     - ss_cold_high
     - hd3_dbc -95.5 (auxiliary pair, g1 8 uS)
     - works
   * - sdm_int1
     - int1_hd3
     - ff_hot_low
     - hd3_dbc -83.7 (auxiliary pair, g1 8 uS)
     - works
   * - sdm_int1
     - int1_hd3
     - ff_hot_wcs
     - hd3_dbc -85.4 (auxiliary pair, g1 8 uS)
     - works
   * - sdm_int1
     - int1_hd3
     - ss_cold_bcs
     - hd3_dbc -75.4 (auxiliary pair, g1 8 uS)
     - works
   * - sdm_int1
     - cmfb_range
     - ss_cold_high
     - vod -0.200 .. 0.200 V, cm_error_mv 9.7, cmfb_gain_db 28.1
     - works
   * - sdm_int1
     - cmfb_range
     - ff_hot_low
     - vod -0.199 .. 0.199 V, cm_error_mv 19.6, cmfb_gain_db 15.3
     - works
   * - sdm_int1
     - cmfb_range
     - ff_hot_wcs
     - vod -0.200 .. 0.200 V, cm_error_mv 15.3, cmfb_gain_db 17.3
     - works
   * - sdm_int1
     - cmfb_range
     - ss_cold_bcs
     - vod -0.200 .. 0.200 V, cm_error_mv 11.3, cmfb_gain_db 25.1
     - works
   * - sdm_int2
     - int2_range
     - ss_cold_high
     - range_mv 418
     - works
   * - sdm_int2
     - int2_range
     - ff_hot_low
     - range_mv 485
     - works
   * - sdm_int2
     - int2_range
     - ff_hot_wcs
     - range_mv 495
     - works
   * - sdm_int2
     - int2_range
     - ss_cold_bcs
     - range_mv 428
     - works
   * - sdm_comp
     - comp
     - ss_cold_high
     - mux_ok 1, rst_ok 1, delay_ns 0.86, hysteresis_mv 0.12
     - works
   * - sdm_comp
     - comp
     - ff_hot_low
     - mux_ok 1, rst_ok 1, delay_ns 0.80, hysteresis_mv 0.12
     - works
   * - sdm_comp
     - comp
     - ff_hot_wcs
     - mux_ok 1, rst_ok 1, delay_ns 0.60, hysteresis_mv 0.12
     - works
   * - sdm_comp
     - comp
     - ss_cold_bcs
     - mux_ok 1, rst_ok 1, delay_ns 1.37, hysteresis_mv 0.12
     - works
   * - sdm_dac1, sdm_dac2
     - dac
     - ss_cold_high
     - dac1_error_pct 0, dac2_error_pct 0, delays 0.46 / 0.52 ns
     - works
   * - sdm_dac1, sdm_dac2
     - dac
     - ff_hot_low
     - dac1_error_pct 0, dac2_error_pct 0, delays 0.44 / 0.44 ns
     - works
   * - sdm_dac1, sdm_dac2
     - dac
     - ff_hot_wcs
     - dac1_error_pct 0, dac2_error_pct 0, delay 0.34 ns (DAC1), DAC2's delay measure failed (-1562 ns)
     - works
   * - sdm_dac1, sdm_dac2
     - dac
     - ss_cold_bcs
     - dac1_error_pct 0, dac2_error_pct 0, delays 0.68 / 0.72 ns
     - works
   * - sdm_bias
     - startup
     - ss_cold_high
     - settle_us 33.1 (bench at a 50 ns maximum step)
     - works
   * - sdm_bias
     - startup
     - ff_hot_low
     - settle_us 21.6
     - works
   * - sdm_bias
     - startup
     - ff_hot_wcs
     - settle_us 24.7
     - works
   * - sdm_bias
     - startup
     - ss_cold_bcs
     - settle_us 33.9
     - works
   * - sdm_bias
     - replica
     - ss_cold_high
     - ratio 0.9991 (commit 2e78149)
     - works
   * - sdm_bias
     - replica
     - ff_hot_low
     - ratio 1.0094 (commit 2e78149)
     - works
   * - sdm_bias
     - replica
     - ff_hot_wcs
     - ratio 1.0023 (commit 2e78149)
     - works
   * - sdm_bias
     - replica
     - ss_cold_bcs
     - ratio 0.9970 (commit 2e78149)
     - works
   * - sdm_bias
     - stability
     - ss_cold_high
     - phase_margin_deg 48.2 .. 138.2 (commit 6e2dc60)
     - works
   * - sdm_bias
     - stability
     - ff_hot_low
     - phase_margin_deg 54.1 .. 125.4 (commit 6e2dc60)
     - works
   * - sdm_bias
     - stability
     - ff_hot_wcs
     - phase_margin_deg 51.9 .. 142.8 (commit 6e2dc60)
     - works
   * - sdm_bias
     - stability
     - ss_cold_bcs
     - phase_margin_deg 53.0 .. 115.8 (commit 6e2dc60)
     - works
   * - sdm_bias
     - leak
     - ss_cold_high
     - leak_shift_pct 0.0015
     - works
   * - sdm_bias
     - leak
     - ff_hot_low
     - leak_shift_pct 0.032
     - works
   * - sdm_bias
     - leak
     - ff_hot_wcs
     - leak_shift_pct 0.034
     - works
   * - sdm_bias
     - leak
     - ss_cold_bcs
     - leak_shift_pct 0.0018
     - works

Cases that miss or stop
-----------------------

Each case below that still misses is listed in signoff/pending. The blocks were not changed for them, and the
two benches that stopped were mended.

Replica full scale against the passives. I_DAC1 / (g1 VREF) read 1.057 with ff MOS and wcs passives and 0.974
with ss MOS and bcs passives on the earlier 4 uS core, against 0.985 to 1.015 in the replica_full_scale row, and the
two decks of the dc bench, run by hand at ff_hot_wcs on that core (20 ns maximum step), gave errors of 0.025 and
0.017 FS against the DC test's 0.02 FS. On the 8 uS core the copy path was traced stage by stage (design notes,
replica full scale at every corner). The DAC1 diode's degeneration did not match the drawn DAC1 tail's head
resistances, and both subtracting mirrors' cascode biases left a mirror or a cascode in triode at an extreme. With
those mended, ``signoff sim sweeps/kaskade_sweeps.toml replica`` gives 0.9970 to 1.0094 at the four crossings
(table above), where the bench now takes g1 from .ac. ``make crossings`` now also runs the dc bench at
ff_hot_wcs and ss_cold_bcs, one corner at a time. ``signoff sim sweeps/kaskade_sweeps.toml dc --corner
ff_hot_wcs`` on commit 853a540, whose A_REF cascodes were taken out again afterwards (full scale 1.0004 there
against 1.0023 now), gave means of 0.40625 and -0.39062, an error of 0.0094 FS against 0.02 FS, with 212.3 mV of
swing margin (280 time points per clock, more than 55 CPU-minutes a deck). The DC test was not run on the final
sdm_bias, nor at ss_cold_bcs.

Third harmonic of int1. With the bare pair the crossings gave -48.0 dBc with ss MOS and -55.8 dBc with ff MOS.
With the auxiliary pair and g1 at 8 uS, ``signoff sim sweeps/kaskade_sweeps.toml int1_hd3`` at each crossing gave
-95.5, -83.7, -85.4 and -75.4 dBc (ss_cold_high, ff_hot_low, ff_hot_wcs, ss_cold_bcs) on the core of commit
caed3a9, int1 extracted, so the row is met there too. The other blocks' rows in the table were not run again
after the auxiliary pair and the 8 uS core, except start-up and stability at ss_cold_high.

Start-up at ss, 1.32 V, -40 C. ngspice stopped with "timestep too small" at 11.2 us, just after the 10 us supply
ramp, with a singular matrix at an internal node of an rppd in the V_DS ladder. A copy of the deck with a 50 ns
instead of a 100 ns maximum step ran through and settled in 33.6 us, so the bias starts at this crossing. The
startup bench now takes the 50 ns step, and ``signoff sim sweeps/kaskade_sweeps.toml startup --corner
ss_cold_high`` gave 33.1 us on the blocks of commit 03b8305 (int1 and DAC1 extracted).

Stability at ss, 1.32 V, -40 C. The stability bench found no operating point (gmin stepping, source stepping and
the transient fallback all failed, at node vref). A copy with ``.options noopiter`` failed the same way, and one
with more gmin and source steps gave no numbers. A copy with ``.options rshunt=1e14``, which puts 10 fS from every
node to ground, found the operating point and gave phase margins of 62.0 to 138.3 degrees over the same nine
loops, the least again for the VCMO buffer at 1 nF. The stability bench now carries that option, and ``signoff
sim sweeps/kaskade_sweeps.toml stability --corner ss_cold_high`` gave 54.7 to 138.3 degrees on the blocks of
commit 03b8305 (int1 and DAC1 extracted, with the auxiliary pair and its loops), the least for int1's drain
regulation.

Those figures came from the bench's old estimate of the drain loops. With each drain loop cut at its cascode's gate
at zero input and +-0.4 FS, ``signoff sim sweeps/kaskade_sweeps.toml stability`` at the four crossings on commit
6e2dc60 (int1 and DAC1 extracted, 60/60 um drain-loop capacitors) gave the figures in the table. The least is the
auxiliary drains' V_SD reference loop (48.2 degrees at ss_cold_high), and int1's main drain loops read 54.1 to
57.2 degrees at their worst case, the N side at +0.4 FS.

The DAC bench's delay measure for DAC2 at ff_hot_wcs triggered on the wrong edge and printed -1562 ns. The
delays are not held to any limit, and the switch-state currents, which are, agree.

The int1_gain bench at code 8 also shows how far the trim must reach at the passive crossings: tau1 is 10.07 us
(1.29 of design) with ff MOS and wcs passives at 85 C, and 5.82 us (0.745) with ss MOS and bcs passives at -40 C.
