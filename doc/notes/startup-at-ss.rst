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

Not mended. A power-up path that brings the summing nodes to mid-supply
within a few hundred us at ss_0v45_0c needs a switch with more than the
supply on its gate, or a charge path that does not pass a mid-supply level
through an NMOS. The row stays on the pending list with its figure.
