..
   ---------------------------------------------------------------------------
   cpu.rst   CPU time of the lerbio benches
   ---------------------------------------------------------------------------

==============================
CPU time of the lerbio benches
==============================

1 Cost of a run
===============

A whole-amplifier bench is a chain of transient runs of ngspice, one thread
each. Its CPU is the product of three counts: the oscillation periods that
it spans, the time points that the solver takes in each period, and the
cost of one time point. Every time point evaluates every MOS device of the
netlist, and one sg13_lv or sg13_hv PSP device costs about 18 us, so the
cost of a point follows the device count. The points a period are set by
the error control on the edges of the DigOTA, not by the timestep ceiling,
at reltol 1e-4 (about 95 a period). The fbnet devices that are static after
power-up are evaluated at every point too.

2 Before
========

The table gives one run of each bench at one corner on commit 476bb52, each
from ``signoff sim signoff/lerbio.toml BENCH --corner CORNER`` on the 8-core
AMD EPYC machine of the project, with other runs beside it. The columns are
printed by ``tools/cpu_table.py`` from the run folder. The hpf bench printed
no runs then, so its counts are not given.

=============  ===========  ======  ====  =======  ===========  ===========  =====
Bench          Corner       CPU s   Runs  Periods  Points a     CPU ms a     MOS a
                                                   period       point        point
=============  ===========  ======  ====  =======  ===========  ===========  =====
step           tt           115     8     286      97           4.1          230
typ            tt           1147    5     2915     94           4.2          230
mismatch       sample 1     144     9     276      116          4.5          230
mismatch       sample 2     177     9     348      112          4.5          230
idle           tt           153     1     137      286          3.9          230
startup        tt           34      2     57       117          5.0          230
hpf            tt           149
hpf            ss_0v45_0c   817
hpf            ff_0v55_70c  152
=============  ===========  ======  ====  =======  ===========  ===========  =====

At 0.4 to 0.5 CPU s a period, one 100 Hz cycle of typ (about 2,800 periods
at tt) alone took 19 CPU minutes. Two thirds of the devices evaluated at
every point (142 of 230) were in fbnet, most of them in the power-up path,
which is static once released. The idle run took three times the points a
period of the others, because it ran with a ceiling of a five-hundredth of
its span, far above a fiftieth of a period. At ss_0v45_0c the two stack
maps and one sweep took 88 % of the hpf bench (``doc/notes/hpf-run-time.rst``).

3 Changes
=========

The table lists what was changed. No row, corner, sample, fault or printed
figure was dropped, and no tolerance was loosened past what ``make reltol``
shows to be harmless.

=====================================  ==============================================
Change                                 Record
=====================================  ==============================================
fbnet from 142 to 73 MOS devices       ``doc/notes/powerup-device-count.rst``
typ at reltol 1e-3, in four pieces     ``doc/notes/electrode-timestep.rst``, section 7
A stopped run goes on from its stop    ``doc/notes/electrode-timestep.rst``, section 6
idle run behind a first pass           ``benches/amp.py``
hpf stack maps on 9 plateaus           ``doc/notes/hpf-run-time.rst``
=====================================  ==============================================

The same 40-period search deck of the step bench at tt took 17.3 CPU s
(3,878 points) with the old fbnet and 11.1 CPU s (3,808 points) with the
new one.

``make -j6 reltol`` runs the gated figures at each bench's reltol and ten
times tighter: step and two mismatch samples at 1e-4 against 1e-5, typ at
1e-3 against 1e-4. The table gives its six runs on commit 52b1c44 at tt
(schematic). That make run stopped before its table, because signoff sim
exits 1 on the missed cmrr_db row, so the table was printed by running
``tools/reltol_table.py`` on the six run folders by hand. The Makefile now
carries on past that exit, and a run without a figure fails the table.

=============  ===========  ===========  ===========  =======  ==========
Row            Where        Bench        Ten times    Change   Resolution
                            reltol       tighter
=============  ===========  ===========  ===========  =======  ==========
gain_db        tt           25.872 dB    25.871 dB    0.002    0.02
ol_gain_db     tt           62.72 dB     62.62 dB     0.10     1
overshoot_pct  tt           0.025 %      0.064 %      0.039    0.5
offset_mv      sample 1     21.657 mV    21.638 mV    0.019    0.1
offset_mv      sample 2     -1.087 mV    -1.082 mV    0.006    0.1
cmrr_db        sample 1     9.07 dB      9.03 dB      0.04     0.5
cmrr_db        sample 2     34.07 dB     33.78 dB     0.29     0.5
typ_gain_db    tt           25.8670 dB   25.8668 dB   0.0002   0.02
=============  ===========  ===========  ===========  =======  ==========

One step run at tt and reltol 1e-6 (``signoff sim ... -D reltol=1e-6``, on
the design before the smaller power-up path) gave 62.63 dB of open-loop
gain, against 62.63 dB at 1e-5 and 62.67 dB at 1e-4 on the same design. The
66.2 dB once read at 1e-6 (commit c772193) came from a step bench that did
not yet wait for sump - sumn to be quiet before the step, and the open-loop
reading now holds at the benches' reltol.

4 After
=======

The table gives the same benches in the whole CI run of commit 79f64f6
(``bash .ci/run`` in a clean clone, empty HOME, same machine), printed by
``python3 tools/cpu_table.py build/signoff/lerbio``. Its hpf rows count
periods for the runs with the OTA oscillating only, so no points a period
are given for them.

=============  ===========  ======  ====  =======  ===========  ===========  =====
Bench          Corner       CPU s   Runs  Periods  Points a     CPU ms a     MOS a
                                                   period       point        point
=============  ===========  ======  ====  =======  ===========  ===========  =====
step           tt           85      8     286      97           3.1          161
typ            tt           398     8     2973     56           2.4          161
mismatch       sample 1     103     9     272      121          3.1          161
mismatch       sample 2     124     9     353      112          3.2          161
idle           tt           47      3     161      98           3.0          161
startup        tt           20      2     60       108          3.1          161
hpf            tt           117     6
hpf            ss_0v45_0c   320     8
hpf            ff_0v55_70c  116     4
=============  ===========  ======  ====  =======  ===========  ===========  =====

The whole CI run took 17 minutes 41 seconds of wall time and 5,511 CPU s
(``/usr/bin/time`` around ``.ci/run``), against 107 minutes for a clean
clone of commit 476bb52 on a machine of the same kind. The command benches
of the spec stage and of both faults printed 4,649 CPU s in all, 2,707 s of
it in the 24 mismatch samples (87 to 232 s each). The longest run was typ,
at 398 CPU s. The mismatch samples are new draws, since the vmid copy is
one device with m = 10 and takes fewer random numbers.

5 The drawn blocks
==================

On the extraction of the drawn blocks a period costs more than on the
schematic: more points a period and more Newton iterations a point, since
every device count is the same. One 57-period piece of the typ run at tt
(extracted view, reltol 1e-3, run alone from its saved deck) took 23,016
iterations for 4,477 points at trtol 1, and 19,002 for 3,776 at trtol 2.
Device evaluation was 90 % of its CPU (ngspice ``rusage``). Dropping the
diffusion areas, doubling the timestep ceiling or device bypass changed the
CPU by under 5 %.

The whole-amplifier benches therefore run at trtol 2. The table compares
the step bench at both on the drawn blocks. The trtol 1 runs belong to one
``signoff run`` of the working tree on 7 cores, the trtol 2 runs to
``signoff sim`` runs with three others beside them, so their CPU is not
taken under the same load.

=============  ===========  ===========  ===========  ==========  ==========
Figure         Corner       trtol 1      trtol 2      CPU 1       CPU 2
=============  ===========  ===========  ===========  ==========  ==========
gain_db        tt           25.8084 dB   25.809 dB    139 s       97 s
gain_db        ss_0v45_0c   25.8734 dB   25.868 dB    166 s       126 s
gain_db        ff_0v55_70c  25.4076 dB   25.403 dB    187 s       123 s
overshoot_pct  tt           8.81 %       8.78 %
overshoot_pct  ss_0v45_0c   19.90 %      19.93 %
ol_gain_db     ff_0v55_70c  50.45 dB     50.37 dB
=============  ===========  ===========  ===========  ==========  ==========

The startup bench used to run each longer span again from 0 V. It now goes
on from the end of its record (``doc/notes/benches-on-the-drawing.rst``),
which took the slow corner from 705 to 457 CPU s.

The table gives the whole CI run of commit 60190a8 (``bash .ci/run`` in a
clean clone, empty HOME, same machine), printed by ``python3
tools/cpu_table.py build/signoff/lerbio``. The 24 mismatch samples took
127 to 196 CPU s each, 3,557 s in all.

==========================  ===========  ======  ====  =======  ===========  ===========
Bench                       Corner       CPU s   Runs  Periods  Points a     CPU ms a
                                                                period       point
==========================  ===========  ======  ====  =======  ===========  ===========
step                        tt           131     7     245      109          4.9
step                        ss_0v45_0c   159     11    269      126          4.7
step                        ff_0v55_70c  154     8     381      92           4.4
typ                         tt           622     7     2336     67           3.9
idle                        tt           55      3     132      111          3.8
startup                     tt           18      2     35       125          4.2
startup                     ss_0v45_0c   351     5     31       2836         4.0
startup                     ff_0v55_70c  76      1     216      85           4.1
hpf                         tt           304     6     325      252          3.7
hpf                         ss_0v45_0c   399     8     233      326          5.3
hpf                         ff_0v55_70c  166     4     336      218          2.3
hpf, rf_gates_to_vss        tt           164     6     316      251          2.1
hpf, rf_gates_to_vss        ss_0v45_0c   183     9     309      296          2.0
hpf, rf_gates_to_vss        ff_0v55_70c  143     4     332      214          2.0
startup, cmx_no_inverters   tt           12      5     0
startup, cmx_no_inverters   ss_0v45_0c   328     5     0
startup, cmx_no_inverters   ff_0v55_70c  33      5     0
==========================  ===========  ======  ====  =======  ===========  ===========

The whole run took 36 minutes 16 seconds of wall time and 8,856 CPU s, and
typ passed the 10 CPU minutes of one run. Two tolerances were then moved,
each checked against the figures of that run:

- typ runs at reltol 2e-3. A ``signoff sim`` run at tt gave 25.8081 dB for
  typ_gain_db, against 25.8076 dB at 1e-3, and took 536 CPU s. At 3e-3 its
  first piece stopped with 'timestep too small' seven times and took
  150 CPU s against 128 s at 2e-3, so that run was stopped there.
- The mismatch samples ran at reltol 3e-4 (``mismatch_reltol``) for one
  CI run. Samples 1 and 2, in one ``signoff sim`` run of two samples, had
  given offset_mv -5.055 and 11.900 mV against -5.063 and 11.905 mV at
  1e-4, and cmrr_db 8.63 and 38.10 dB against 8.52 and 38.14 dB, in 108 and
  112 CPU s each. In the whole CI run of commit 704e109, however, samples
  11, 12 and 18 did not settle after the differential step at 3e-4 (the
  output of sample 11 still moved by 2.2 to 3.6 mV in each run on, against
  a 0.5 mV band), so offset_mv and cmrr_db had no figure there and CI
  failed. These are the samples whose idle duty sits nearest the edge of
  the C-elements' window (28 % in sample 11). The mismatch samples are
  back at 1e-4.

The whole CI run of commit f2cbd65, the first with the model bench, took
35 minutes 28 seconds of wall time and 9,768 CPU s, 162.8 CPU minutes
against the 150 that CI is given. Its command benches printed 7,605 CPU s.
The model bench took 170, 266 and 227 CPU s at tt, ss_0v45_0c and
ff_0v55_70c, and 134 s at tt under the planted Rf fault. typ at 558 s was
the longest run. The overrun is listed in ``signoff/pending`` (ci_cpu).

The step benches moved to the trapezoidal rule at 1/60 of the period with
the closed-loop fixes (``doc/notes/closed-loop-damping.rst``). In
exploration runs on the drawing of commit 5ac894a the step bench took 85,
111 and 106 CPU s at tt, ss_0v45_0c and ff_0v55_70c with it, against 116,
152 and 153 s with gear at 1/50 in the CI run of commit 6195e21, with the same figures within 0.01
dB and 0.3 points of overshoot (gear read the ss overshoot lower). On the
drawing of the fixed design, two mismatch samples took 136 and 138 CPU s
with the trapezoidal rule against 159 and 163 s with gear, with figures
within 0.1 dB, but of 24 samples sample 11 (CMRR 3.3 dB) never settled its
differential step with it: its period means wandered by 0.4 mV, against a
0.5 mV band, where gear damps them. The mismatch bench stays with gear.
typ took 555 CPU s with the trapezoidal rule against 535 s with gear, so it
stays with gear too.

The whole CI run of commit 8601073 took 33 minutes 32 seconds of wall time
and 9,787 CPU s, 163.1 CPU minutes. Its command benches printed 7,853 CPU
s; the three rows added with the closed-loop fixes cost 492 CPU s (step at
ss_0v55_0c 123 s, overload 171 s, step_fine 198 s). typ at 478 s was the
longest run. The overrun is listed in ``signoff/pending`` (ci_cpu).

The lag phase of the power-up path (``doc/notes/powerup-offset.rst``) added
31 MOS devices to fbnet, 192 against 161 MOS a time point. Its whole CI run,
of commit e9020cd, took 13,640 CPU s (227.3 CPU minutes) and 1 hour 12
minutes of wall time while the 24 samples of ``make release`` ran on the same
cores; its runs took 2.0 to 5.8 CPU ms a time point against 1.9 to 4.6 in the
CI run of commit 31db424, which ran alone (10,339 CPU s), so the figures of
this run are high by an amount that no run separated. typ took 706 CPU s in
it, over the 10 CPU minutes of one run. With the pump running through the
lag phase, the startup bench at ss_0v45_0c took 676 CPU s in an exploration
run: the pump clock put 18 edges in 100 us against at most one of vcm and
set the time step. In the lag phase the pump regulates to a lower level and
stops, and the bench took 464 CPU s.
