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

4 Second symptom, at reltol 1e-3
--------------------------------

With reltol raised from 1e-4 to 1e-3, runs of the whole amplifier stopped
with "Timestep too small ... trouble with node inp" in most mismatch
samples and in some runs at tt. Some mismatch samples stop at 1e-4 as well,
which the chgtol retry had hidden at about three times the cost of the run.

5 Cause
-------

At reltol 1e-3 most time points sit at the timestep ceiling (56 points a
vcm period against a ceiling of a fiftieth of a period, step bench at tt).
In a stopped run the last accepted points lie at the ceiling while the NAND
output of the extractor falls 0.11 V within one step, and no smaller step
converges after that. inp is named whatever else is changed: the stop stayed
with the lead's 47 nF branch removed, with a 1 pF or 10 pF pad capacitor on
each input (cap_cmim or ideal), with the body at mid-supply, with ideal
capacitors for every cap_cmim, with the balance devices, the power-up path,
the vmid copies or the Rf stacks left out, with KLU, with itl4 = 100 and
with reltol 2e-4 to 5e-4. Only a smaller ceiling, chgtol = 1e-16 or first
order gear got through. The node names the first node in the order of the
convergence test, not the device that fails.

6 Fix
-----

A stopped run is not run again from its start. ngspice still writes the
record and the node state up to the last accepted point, so the run goes on
from that state for three vcm periods with the step and the ceiling four
times lower, then with the ceiling as before for the rest of its span. The
lead sources are shifted to the new start (a PWL opened at its level there,
a sine with its phase moved on). A run that stops before its state is
known, such as a start-up run during its supply ramp, goes again with the
lower ceiling (``spice.finer_steps``). On a stopped first-pass deck of a
mismatch sample (13 periods, tt) the lower ceiling took 9.6 CPU s, against
16.9 s with chgtol = 1e-16 and 18.0 s with first order gear. chgtol = 1e-16
from the start would cost 2.6 times the run at tt (23.7 against 9.2 CPU s
for 40 periods). The pad capacitor and the body level were left as they
were, since neither removed the stop.

7 Tolerance that each bench keeps
---------------------------------

With stops made cheap, reltol 1e-3 still did not serve the mismatch bench.
Sample 1 (idle duty 32 %) rang 0.8 to 1.8 mV in the period means of out at
1e-3, so its step never stayed inside the 0.8 mV settling band and the
sample gave no value. At 1e-4 the same sample settles and gives the figures
of earlier runs to the last digit. The step, mismatch, start-up and idle
benches therefore stay at 1e-4. typ runs the centred amplifier at tt only,
and there 1e-3 gave 25.8672 dB against 25.8668 dB at 1e-4, in 719 CPU s
against 1147 s (``signoff sim`` at tt, schematic, before the smaller
power-up path). ``make reltol`` compares every gated figure of these benches
with a run ten times tighter.
