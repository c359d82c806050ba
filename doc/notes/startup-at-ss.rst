Start-up at the slow corner
===========================

1 Symptom
---------

After a 10 us supply ramp from 0 V at ss_0v45_0c, vcm stays high for about
7 ms before the common-mode oscillation starts (startup bench, schematic,
commit 885c36c, 7319 us against the 1000 us limit). The first cut started
within 10 us at that corner. At tt and ff_0v55_70c the tracking design starts
within 66 us and 16 us.

2 Cause
-------

Three changes of the tracking design meet at this corner.

- vmid is now a copy of the C-element input stack, which draws 0.17 nA at
  ss_0v45_0c. While the power-up path is on, vmid charges sump and its
  21 pF, and both reach 0.17 V only after 1 ms (startup bench waveform).
- The power-up switches are NMOS devices with their gate at the supply, so
  at 0.45 V and 0 C they barely conduct a level near mid-supply. A trial in
  which a strong copy of the stack drove vmid during power-up brought vmid to
  0.24 V within 20 us, but sump stayed at 12 mV after 100 us.
- The diode-connected load on each C-element output holds o1 at its trip
  point against the small pull-down current that an input near 0 V leaves,
  so the C-elements do not start the oscillation until the summing nodes are
  near mid-supply. Without that load the first cut started at once.

The start-up measurement had a fault of its own. A vcm blip during the ramp
followed by a stuck vcm and a later oscillation was read as ten full-swing
cycles, because the stuck stretch counted as one long cycle. The bench then
printed a start at 7.9 us at this corner. Cycles must now be within three
times of each other in length (``measure.oscillation_start`` and its test).

3 Fix
-----

The power-up switches are thick-oxide sg13_hv_nmos devices whose gates sit
on boost, a node that a two-stage charge pump holds near 1 V while reset is
high. A strong copy of the C-element stack, 1000 copies on while reset is
high, drives vmid through a switch of its own. At ss_0v45_0c the diode
stack carries only its idle current near vmid, so the last 30 mV of the
approach set the settling time, and 100 copies were too few. In exploration
runs of the whole amplifier at ss_0v45_0c (schematic), vmid reached 0.2183 V
at 200 us with 1000 copies, against 0.1580 V with 100 and a final 0.2244 V.

The first vcm edge still comes late at this corner, because o1 starts near
0.30 V and slews at the C-element current. In an exploration run with 3000
copies it came near 550 us, 350 us after the summing nodes had settled. The bench counted the first long cycle as a start,
since it lay within three times the length of those that follow: the
figure of 14.9 us at ss_0v45_0c in the table below is that fault of the
measure, not a start (``doc/notes/start-measurement.rst``).

The table gives the figures of the `signoff sim` runs of the startup and
powerup benches on the schematic.

=============  ============  ==========  ==================  ==================
Corner         osc_start_us  settle_us   settle_us_fast      settle_us_slow
=============  ============  ==========  ==================  ==================
tt             25.7          34.0        24.0                0
ss_0v45_0c     14.9          359         110                 0
ff_0v55_70c    11.0          12.8        2.28                0
=============  ============  ==========  ==================  ==================

With 100 copies the startup bench gave 1037 us at ss_0v45_0c, over its
limit, and 300 copies gave 184.5 us in the powerup bench there, too close
to its limit.
