# kaskade-sdm

kaskade-sdm is a hard macro for a sensor-interface chip on IHP SG13G2: a second-order, 1-bit continuous-time
sigma-delta modulator with a sinc3 decimator, aiming at 62 dB SNDR in a 10 kHz band at 1.28 MHz (OSR 64). Both
integrators are Gm-C stages with triode-MOS transconductors, and the loop time constant has a production trim.

## Set-up

The project needs ngspice, Icarus Verilog and the PDK under `$PDK_ROOT`, and the sign-off command `signoff`.
Only a run that ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that the rows in `signoff/pending`
are still open.

    make dc          # whole-modulator DC test at the typical corner
    .ci/run          # the tests and every sign-off configuration, as CI runs them

## Status

Open rows and parts are listed in `signoff/pending`, which CI prints.
