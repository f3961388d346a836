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

## Results

The figures below come from one `signoff run signoff/kaskade.toml` on the schematics (no block is drawn yet),
at the three corners of the specification: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff,
1.32 V, 85 C). Rows that are not met, and parts not built yet, stand in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| DC test error at +-0.4 FS (dc_tt, dc_all) | 0.02 FS | 0.0016 | no value, see below | 0.0094 | schematic | met at tt and fast_hot |
| DC test swing margin (dc_swing) | 0 mV | 214 | no value | 196 | schematic | met at tt and fast_hot |
| Analog power (power) | 250 uW | 112 | | | schematic | met |
| Core offset, worst of 40 samples (offset) | 15 mV | | 8.4 | | schematic | met on the schematic |
| Comparator offset sigma, 30 samples (comparator_offset) | 10 mV | 2.9 | 2.5 | 3.2 | schematic | met |
| Phase margin, every loop (stability) | 45 deg | 63.0 | 62.9 | 60.1 | schematic | met |
| Start-up settling (startup) | 100 us | 25.7 | 37.5 | 14.7 | schematic | met |
| Input noise, 100 Hz to 10 kHz (noise) | 60 uV | 121 | 170 | 96 | schematic, .noise estimate | unmet |
| int1 DC gain (own row, R4) | 60 dB | 65.3 | 67.6 | 54.0 | schematic | unmet at fast_hot |
| Replica full scale I_DAC1 / (g1 VREF) (own row, R11) | 0.985 .. 1.015 | 1.002 | 0.988 | 1.000 | schematic | met |
| int1 HD3 at -6 dBFS (own row, R9) | -70 dBc | -52.5 | -48.1 | -55.0 | schematic | unmet |
| int2 linear range (own row, R1) | 320 mV | 497 | 428 | 495 | schematic | met |
| Gate-leakage shift (own row, R15) | 0.05 % | 0.005 | 0.002 | 0.030 | schematic | met |

At slow_cold both DC runs stopped with "timestep too small" on a clock edge, so dc_all and dc_swing have no value
there yet. The trim and model rows have no bench in sign-off yet, and the decimator, the OpenROAD flow, the drawn
core and the planted faults are not built. A whole-modulator DC run takes about 270 time points per clock and
about 25 minutes per corner for the two inputs side by side.

## Set-up

The project needs ngspice with its d_cosim code model for Icarus, Icarus Verilog, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with NumPy, and the sign-off command `signoff`, which judges every row of the
specification. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that what failed is
listed in `signoff/pending`, which CI prints.

    make dc          # whole-modulator DC test at the typical corner
    .ci/run          # the tests and every sign-off configuration, as CI runs them

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks | one SPICE subcircuit per analog block, and kaskade_afe, which wires them |
| rtl | kaskade_ctrl in SystemVerilog, and its wrapper for ngspice's d_cosim |
| benches | ngspice decks and command benches, one per row or block check |
| model | the Python loop mapping, trim procedure and bench helpers |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review and design notes |
