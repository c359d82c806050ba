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
