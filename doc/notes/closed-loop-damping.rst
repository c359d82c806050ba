Too little damping with slow devices at the high supply
======================================================

1 Symptom
---------

With slow MOS at 0.55 V and 0 C (ss_0v55_0c: resistors, capacitors and HBT
at wcs), runs of the whole extracted core, recorded when the fault was
found and not repeated here, read 35.4 to 35.6 % overshoot on the 2 mV
differential step, against the 20 % limit, and a 16 mV
differential overload held for 3 ms and returned left out in a rail-to-rail
oscillation of about five oscillation periods that had not decayed 14 ms
later. The step bench on the drawn blocks of commit 5ac894a
(``signoff sim signoff/lerbio.toml step --corner ss_0v45_0c --at vdd=0.55``,
gear, ceiling 1/50 of the period) gave no figure: its final window still
moved by 1.37 mV after four runs on, so the step never settled.

The signed-off corners leave this crossing out, and no bench applied an
overload and its return.

2 Cause
-------

The loop needs several oscillation periods in one closed-loop time
constant. The stages track, but not exactly: the ratio of the oscillation
frequency to the closed-loop bandwidth was 26 at tt, 22 at ss_0v45_0c and
about 20 at ss_0v55_0c (3.2 periods in a time constant in those runs), where the four-high D2S stacks gain the most from
the higher supply. The overshoot rises steeply as that ratio falls (8.8 %
at 26, 20 % at 22), and a large output swing moves the D2S off its
operating point and sustains a limit cycle.

The integration also hid part of it: the gear rule damps ringing by itself.
At ss_0v45_0c on the drawing of commit 5ac894a the step bench read 19.93 %
with gear at 1/50 of the period and 20.24 % with the trapezoidal rule at
1/60 (exploration runs of the step bench with ``--method trap``).

3 Attempts
----------

Each line is one run of the step bench at ss_0v55_0c, trapezoidal at 1/60
of the period, on a copy of the project of commit 5ac894a whose routed
block extractions and schematics were edited alike (not drawn):

- C_M 3 um instead of 3.5 um: the step did not settle.
- C_MUL 10 um instead of 12 um: the step did not settle.
- D2S widths 0.75 times (NMOS 0.975 um, PMOS 0.34 um): 23.9 %.
- 0.6 times: 15.1 %, and the overload recovered, but 17.1 % on the step
  after it with 1.1 mV of ringing left.
- 0.55 times: 11.8 %, 11.2 % after the overload.
- 0.5 times: 8.4 %, 7.2 % after the overload, 0.6 mV left.

4 Fix
-----

The D2S inverters are half as wide (NMOS 0.65 um, PMOS 0.23 um; 0.225 um
draws off the kit's grid and failed LVS). Gm3, and with it the loop
crossover, halves, while the oscillation does not move, so the
oscillation is about 29 times the closed-loop bandwidth at ss_0v55_0c. The
open-loop gain rises a little (the stacks sit deeper in weak inversion).
The cost is bandwidth: the closed-loop bandwidth at ss_0v45_0c falls from
115 Hz to 60 Hz, further under the 150 Hz budgeted (listed as bandwidth),
and power falls from 65.9 to 57.3 nW at tt.

On the drawing of this design, trapezoidal at 1/60 (exploration runs of
the step and overload benches):

===================  =========  =============  ===========================
Corner               gain_db    overshoot_pct  after the 16 mV overload
===================  =========  =============  ===========================
tt                   26.108     0.003          26.125 dB, 0.015 % (1)
ss_0v45_0c           26.162     0.057
ff_0v55_70c          25.769     0.009          25.780 dB, 0.003 %
ss_0v55_0c           26.191     8.20           26.342 dB, 6.99 %
===================  =========  =============  ===========================

(1) tt at 0.55 V, where the overload row's supply puts it.

The gain after the overload at ss_0v55_0c reads 0.15 dB above the first
step because 0.56 mV of slow settling is still left in the window before
the second step. The crossings of ``doc/crossings.rst``, section 4, all met
gain, overshoot and open-loop gain on this design.

The step bench and the overload bench now integrate with the trapezoidal
rule. signoff/lerbio.toml judges the step and the overload at ss_0v55_0c
as rows of their own (gain_ss055_db, overshoot_ss055_pct,
overload_gain_db, overload_overshoot_pct).

5 Bench faults met on the way
-----------------------------

The overload bench first read its opening 2 mV step at ff_0v55_70c as
25.377 dB with 1.9 % overshoot, where the step bench read 25.769 dB
(exploration run on the drawing of this design). Cause: its idle window had
to be quiet in out alone, and the search there left sump - sumn still
drifting. Fix: the idle window must be quiet in sump - sumn too, as in the
step bench; the same run then read 25.770 dB.

The datasheet tool read a row with at = {vdd = 0.55} at its bare corner, so
it gave the ss_0v45_0c gain as gain_ss055_db and the overload rows as not
run (first datasheet from the build of the CI run of commit 8601073).
Cause: it looked a row up by corner name alone. Fix: it reads such a row
at its own place and run folder (``tools/datasheet.py``, ``at_place``,
with tests).
