Time step on the electrode node
===============================

1 Symptom
---------

Whole-amplifier runs stopped with "Timestep too small ... trouble with node
inp" at random points of the run, at every corner, with or without a
stimulus edge. Raising abstol to 1e-12 did not help.

2 Cause
-------

The electrode model put an ideal 47 nF capacitor straight onto the input
node, in parallel with 51 kohm and in series with the 20 pF input
capacitors. The truncation-error control of ngspice failed on that node
when the DigOTA switched.

3 Fix
-----

A 1 kohm lead resistance is placed in series with the 47 nF of each lead.
The runs that had stopped then finished. At 100 Hz the extra resistance
changes the source impedance by well under 1 %, and stimulus edges are
raised-cosine ramps over 1 us.
