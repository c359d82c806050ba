Power-up detector held at reset by its own gate leakage
=======================================================

1 Failure
---------

The power-up path of fbnet releases the summing nodes when the node hold,
charged from vdd by one off sg13_lv_pmos (W = 0.15 um, L = 4 um), passes the
trip point of a detector inverter. With a thin-oxide detector (sg13_lv, W =
0.15 um, L = 0.13 um) hold stayed at about 1 mV at tt, 27 C, so reset stayed
at vdd and the switches never opened.

2 Cause
-------

The lag device supplies about 72 fA at tt. The detector PMOS, with its gate
at 0 V and its channel at vdd, passes about 78 fA of gate current out of hold,
so hold settles where the two currents balance.

3 Fix
-----

The detector uses sg13_hv_pmos and sg13_hv_nmos (W = 0.3 um, L = 0.5 um).
Their gate current is negligible, and the thick-oxide inverter still trips at
about 0.28 V from a 0.5 V supply. With this change, in a raw ngspice run of
the schematic detector alone, hold reaches 0.42 V in 5 s and reset falls to
0 V within 20 s at tt.
