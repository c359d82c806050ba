The amplifier on its own extraction
===================================

1 Symptom
---------

The first runs of the step bench on the drawn blocks (extracted view: each
leaf's own extraction with the share of the routes between blocks that
``layout/routes.py`` adds, wire-estimate capacitors taken out of ip/) missed
rows that the schematic meets. The table gives the figures of ``signoff sim
signoff/lerbio.toml step`` at each corner, on the drawing as it first stood.

==================  ===========  ============  ============
Figure              tt           ss_0v45_0c    ff_0v55_70c
==================  ===========  ============  ============
gain_db             25.35 dB     no figure     24.69 dB
ol_gain_db          52.6 dB      no figure     44.2 dB
overshoot_pct       23.5 %       no figure     0.02 %
o2p ripple          388 mV       no figure     437 mV
oscillation         155 kHz      no figure     5.2 MHz
==================  ===========  ============  ============

At ss_0v45_0c the step did not settle in four runs. The startup bench at tt
and the core bench on the flat extraction never saw vcm oscillate: vcm sat at
vdd while the summing nodes stayed near 0 V. Before any of this, one
oscillation period of the whole amplifier cost about 35 CPU s, against
0.3 CPU s on the schematic.

2 Cause
-------

Five separate effects, found one after the other:

- Magic lists each of the 1,000 units of the strong vmid copy, and every
  other multiplied device, as a device of its own: fbnet held 4,290 MOS
  instead of 154 groups.
- o1p and o1n carry 31 to 33 fF of drawn wiring against the 2 fF estimate,
  so with C_M at 38 fF the first-stage load nearly doubled and the period
  with it.
- vcm, which swings rail to rail every half period, ran on Metal3 and
  Metal4 next to one side only: 3.7 fF into o1p against 0.5 fF into o1n, and
  5.4 fF into sump against 0.8 fF into sumn (flat extraction of lerbio). Each
  vcm edge kicked o1 differentially by about 40 mV, which the second stage
  took to the rails.
- The clock phases of the gate pump joined their trunks right of the
  array, 300 um away from the logic rows: 65 fF from fly1a to fly1b and
  103 fF from clock to clockb against 100 fF flying capacitors. The pump
  held boost near 0.3 V, the switches never closed, and the summing nodes
  stayed at 0 V, where the C-elements hold vcm high.
- The sumn and out tracks of the fbnet row ran side by side for 170 um,
  33 fF across Cf- in all, which takes 0.28 dB off the gain.

3 Fix
-----

The couplings below were read from Magic's flat extraction of lerbio, and
the run figures come from ``signoff sim`` runs, both on the working drawing
before commit 60190a8 (extracted view).

- ``layout/routes.py`` writes units of one size on the same nets back as
  one device with m and their mean diffusion area, as LVS merges them
  (tests/test_routes.py). A period costs 0.37 to 0.46 CPU s at the three
  corners (step bench, cpu_per_period_ms, C_M 9.0 fF, trtol 1).
- C_M is 18.9 fF (3.5 by 3.5 um), and the wiring adds about 33 fF to
  each of o1p and o1n. C_M trades the open-loop gain at ff_0v55_70c against
  the overshoot at ss_0v45_0c (table below); at 2.3 um the PCell's
  TopMetal1 is narrower than TM1.a.
- vss lines lie between every two gate tracks of cpair, and the trunks of
  digota are mirrored about vcm with the supplies between vcm and the inputs:
  vcm now couples 0.17 and 0.61 fF into o1p and o1n and 0.69 and 1.42 fF
  into sump and sumn.
- The delay and pump capacitors sit above the lower logic row, trunks of
  nets that the main row does not hold stand right of the rows that hold
  them, clear of the channel that takes the lerbio routes down to digota,
  and the ring and logic rows have tracks twice as far apart: fly1a to fly1b
  12 fF, clock to clockb 13 fF. The flat core starts at 48 us at tt (core
  bench) and the startup bench reads 48.5 us, both at C_M 9.0 fF.
- sumn lies between the out track and vdd, and sump beside vss: sumn to out
  8.9 fF and sump to vmid 6.9 fF.

The table gives the step bench (extracted view) at each C_M that was run:
9.0 fF and 25 fF in ``signoff sim signoff/lerbio.toml step`` runs of the
working drawing, 18.9 fF in the whole CI run of commit 60190a8.

======================  =============  ==============  =============
Figure                  tt             ss_0v45_0c      ff_0v55_70c
======================  =============  ==============  =============
C_M 9.0 fF (2.4 um)
gain_db                 25.81 dB       25.87 dB        25.37 dB
ol_gain_db              61.7 dB        65.3 dB         49.8 dB
overshoot_pct           6.9 %          18.7 %          0.03 %
C_M 25 fF (4 um)
gain_db                 25.81 dB       not recorded    25.42 dB
ol_gain_db              62.0 dB        not recorded    50.6 dB
overshoot_pct           9.6 %          20.4 %          not recorded
C_M 18.9 fF (3.5 um)
gain_db                 25.81 dB       25.87 dB        25.403 dB
ol_gain_db              61.9 dB        65.5 dB         50.37 dB
overshoot_pct           8.8 %          19.93 %         0.01 %
o2p ripple              242 mV         197 mV          325 mV
oscillation             221 kHz        2.52 kHz        6.84 MHz
======================  =============  ==============  =============

At 9.0 fF ff_0v55_70c missed gain_db and ol_gain_db by a small margin, and
doubling the vcm drivers changed neither (49.6 dB). At 25 fF ss_0v45_0c
overshot its limit. At 18.9 fF every row of the step bench is met at every
corner, gain_db at ff_0v55_70c by 0.003 dB and overshoot_pct at ss_0v45_0c
by 0.07 %.

4 Start-up and power-up at ss_0v45_0c
-------------------------------------

Symptom. On the drawing the power-up path is slow at ss_0v45_0c: the
summing nodes come within 10 mV of vmid 993 us after the 10 us supply ramp
and 592 us after the 10 ms ramp (powerup bench, limit 200 us), and vcm
starts at 1261 us (startup bench, limit 1000 us) and 1263 us on the flat
core (core bench of the drawn-core configuration), in the whole CI run of
commit 60190a8. On the schematic at that
corner the summing nodes settle 89 us after the 10 us ramp and 0 us after
the 10 ms ramp, and vcm starts at 502 us (``signoff sim ... --schematic``
runs of the powerup and startup benches on the sources of commit 60190a8,
made before the whole-amplifier benches moved from trtol 1 to 2). At tt and
ff_0v55_70c both views meet the rows.

Cause. The pumped gates of the power-up switches. In debug runs of the flat
core at ss_0v45_0c, the wiring loads the pump: boost carries 104 fF, the
flying-capacitor nodes about 45 fF against their 100 fF, and the ring nodes
62 to 83 fF. boost rises to only 0.7 to 0.86 V, the switches conduct less,
and vmid sags while they pull sump and sumn up from 0 V.

Attempts, each run at ss_0v45_0c on the extraction:

1. The pump and delay capacitors moved beside the logic rows, trunks kept
   local and the ring tracks twice as far apart (the fixes of section 3):
   the start came down from no start to 1179 us (startup bench).
2. Ring devices of 26 um instead of 52 um, for a faster pump clock, with
   200 fF flying capacitors: no start within 800 us (debug deck of the flat
   core).
3. Pump devices 4 um wide and 200 fF flying capacitors: boost reached
   0.67 V at 100 us, sooner than before, but sump was still at 0.13 V at
   300 us (debug deck of the flat core, stopped there).

None was kept beyond the first. The three rows stay listed in
``signoff/pending`` with the figures above; the planted fault
cmx_no_inverters, whose row is osc_start_us, is listed with them, since
signoff judges a fault only against a row that holds without it.
