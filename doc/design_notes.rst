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

Open. The pair must be linearised before the SNDR row can be met. The model row stays pending with this
figure.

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

The noise bench gives 301 uV at tt against 60 uV. The steered DAC current is the largest part (281 uV): its
noise comes from the replica's drain regulation amplifiers, the DAC bias filter resistor, the PTAT core's diode
and R_P, and the subtracting mirrors, all of which reach the input through 1/g1 unfiltered in band. The balanced
part (87 uV) is flicker noise of int1's PMOS loads and regulation amplifiers. Open.

First integrator's DC gain at fast_hot
--------------------------------------

int1 reaches 64.7 dB at tt but 55.9 dB at fast_hot, below the 60 dB that the trim needs. Open.

Replica full scale at slow_cold
-------------------------------

I_DAC1 / (g1 VREF) is 0.992 at tt and 0.982 at slow_cold, outside the 1.5 % share of the DC-test budget. Open.

Whole-modulator run time
------------------------

The first whole-modulator runs took 280 to 330 time points per clock, against the 250 that the plan assumed,
and about 2 s of CPU per clock on an idle machine. The 128-clock hold is not cheap: with the comparator's clock
stopped it still takes 160 points per clock, 60 of them from d_cosim's events and most of the rest from the clock
edges through the kit buffers. A reltol of 1e-3 saves a third of the points but moved the integrator peaks by
9 mV in a 22-clock run, while 1e-5 agreed with 1e-4 to 0.1 mV, so we kept 1e-4. An Icarus image in d_cosim
cannot be run a second time after a reset, so the two DC inputs run as two ngspice processes side by side.
