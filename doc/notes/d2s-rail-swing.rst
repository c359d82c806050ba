D2S output stage with rail-to-rail inputs
=========================================

1 Symptom
---------

The output stage meets its gain and transconductance budgets when o2p and
o2n sit near mid-supply, and fails when they are driven as rail-to-rail
square waves. The output bench (benches/output.sp) shows both cases. The
table lists the square-wave figures at 300 kHz with equal duty cycles.

=============  ===============  ===============  =================
Corner         out (V)          Supply (nA)      Gain from duty (dB)
=============  ===============  ===============  =================
tt             0.486            486              -20
ss_0v45_0c     0.439            172              -24
=============  ===============  ===============  =================

The output sits against vdd, the supply current is more than twice the
200 nA budget at tt, and the averaged output barely moves with the duty
cycle difference.

2 Cause
-------

Each inverter is sized so that its PMOS and NMOS pass equal current at
half the supply, which puts the trip point at vdd/2 and the devices in weak
inversion. With a full gate swing the currents no longer match. From
|Vgs| = 0.25 V to 0.5 V the sg13_lv_pmos current rises about 200 times,
while the long sg13_lv_nmos used here rises about 12 times. The PMOS on
current of INV1A is then about 16 times the NMOS on current, so out is
pulled to vdd, and the on devices are in or near triode, where their output
conductance is too high for gain. A sizing balanced at the rails instead
(PMOS 16 times weaker) still left out at 0.44 V with 220 nA at tt, and
moved the trip point 77 mV below vdd/2.

3 Fix
-----

In the whole amplifier o2p and o2n do switch nearly rail to rail, and the
signal is carried by the time skew between them, so the stage was
redesigned for full-swing inputs. Every inverter is now balanced at full
gate drive (|Vgs| = vdd) from the narrow-device table (``make tables``),
with W = 0.15 um devices: NMOS 160 um and PMOS 12 um long in INV1B and
INV2B (19 nA on current at tt), NMOS 320 um and PMOS 23 um long in INV3B
and INV1A (9.6 nA). A first balanced sizing with 68 nA on current gave too
much transconductance, and the closed loop went into a limit cycle of
about 40 mV on out. At 17 nA in INV3B and INV1A the step overshoot was
26 %, and halving that current brought it to about 8 % at tt (step bench,
schematic). The sizes are printed with their reasons by
``sizing/sizes.py``.
