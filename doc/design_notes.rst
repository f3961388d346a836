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
