Power-up release from the supply slope
======================================

1 Failure
---------

The first slope detector pulled hold down with an sg13_lv_nmos mirror (W =
12 um, L = 1 um) of a diode fed by the slope capacitor. At ff_0v55_70c the
mirror passed about 2 nA with its gate at 0 V, more than the pull-up chain
supplied, so hold stayed low and the path never released. A later version
with an sg13_lv_pmos mirror of 28.5 um width held its diode about 0.1 V on
after the ramp, because the gate current of the wide mirror flowed out of
the diode node, and the mirror then passed 9 nA at ff.

2 Cause
-------

A long sg13_lv_nmos at ff and 70 C is close to depletion. The table gives the
drain current with the gate at 0 V and vdd on the drain, from raw ngspice
runs of single schematic devices, W = 0.15 um.

=============  ==========  ==========  ==========
Device         ff_0v55_70c tt          ss_0v45_0c
=============  ==========  ==========  ==========
lv_nmos 0.13   195 pA      2.2 pA      0.009 pA
lv_nmos 1      3170 pA     42 pA       0.43 pA
lv_pmos 4      7.7 pA      0.10 pA     0.006 pA
=============  ==========  ==========  ==========

3 Fix
-----

The slope capacitor returns to vss and feeds an sg13_lv_pmos diode, and an
sg13_lv_pmos mirror pulls rise up. The mirror gain of about 285 comes from a
long diode (L = 60 um) rather than a wide mirror, which keeps the mirror's
gate current small. The pull-down of rise is a chain of on sg13_lv_nmos
devices, whose current changes only about 5 times between ss_0v45_0c and
ff_0v55_70c, where an off or a gate-at-vss device changes 25 to 2000 times.
In a raw ngspice run of the detector alone (schematic), rise stays high for
ramps faster than about 18 V/s at ff_0v55_70c, which is a third of the
slope of a 10 ms ramp.

4 Open point
------------

The switches xswp and xswn are unchanged (sg13_lv_nmos, W = 0.15 um, L =
1 um). In raw ngspice runs of the switch alone (schematic, gate at 0 V, both
terminals at vmid and one moved by 40 mV) the channel and gate currents give
an off resistance of about 4.6 Tohm at tt and 0.07 Tohm at ff_0v55_70c,
which is not ten times Rf. An on resistance low enough to settle 21 pF in
200 us at ss_0v45_0c and an off resistance of ten times Rf at every corner
need more gate swing than vdd, because the subthreshold slope alone gives an
on to off ratio of about 3e6 at ss_0v45_0c.

5 Taken out and brought back
----------------------------

The first slope detector was taken out because of two faults found when it
ran inside the whole amplifier (exploration step runs at tt, schematic,
outside CI).

- Every whole-amplifier bench starts from initial conditions with uic. The
  device models' inner nodes start at 0 V, and the first 50 ps lifted rise
  to 0.33 to 0.41 V even with rise set to 0 V and 2 fF added on it. The
  path then stayed on for about 10 us.
- While the path is on, sumn was tied to out and the amplifier ran as a
  unity-gain buffer, whose loop crossover is 21 times that of the closed
  amplifier. The tracking design rings there (out moved from 165 mV to
  420 mV), so at release Cf- kept a wrong charge and out ran to the rail.

The detector is back with both mended. rise now only stops hold from
charging, and nothing pulls hold down, so a bench that starts with hold at
vdd keeps the path off whatever rise does. sumn returns to vmid and, through
a ten times longer chain, to out, which feeds back 1/21 of out as the
capacitors do (powerup-switch-leakage.rst). The switch off resistance of
section 4 is met by thick-oxide switches with a pumped gate.
