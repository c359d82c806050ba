..
   ---------------------------------------------------------------------------
   crossings.rst   bench figures at the corner crossings
   ---------------------------------------------------------------------------

==========================
lerbio at corner crossings
==========================

1 Corners
=========

The signed-off corners pair slow devices with a low supply and cold, and
fast devices with a high supply and heat. The seven corners of
``tools/crossings.toml`` cross them: fast devices at 0.45 V and 70 C, the
skewed sf and fs models at 0.45 V and 0.55 V and 27 C, and the slow and
fast corners with the opposite passive corner. No row is signed off here.
The figures are from the schematic.

2 Whole amplifier
=================

The step bench (``signoff sim tools/crossings.toml step --corner CORNER``)
was run once at each crossing on commit c772193, before the pumped power-up
path, and not since. It met the gain, overshoot and open-loop gain limits at
all seven. Power is judged at tt only, and ff_0v45_70c is the one crossing
above 400 nW.

=================  ========  ==========  ========  ========  =========  ========  =======
Corner             Gain      Overshoot   OL gain   fosc      Bandwidth  Power     CPU
=================  ========  ==========  ========  ========  =========  ========  =======
ff_0v45_70c        25.71 dB  0.01 %      55.8 dB   3.02 MHz  33.3 kHz   508 nW    554 s
sf_0v45_27c        25.82 dB  0.01 %      60.1 dB   33.8 kHz  3.23 kHz   23.3 nW   502 s
sf_0v55_27c        25.89 dB  1.8 %       63.8 dB   205 kHz   15.6 kHz   120 nW    1582 s
fs_0v45_27c        25.78 dB  0.05 %      58.3 dB   69.3 kHz  2.12 kHz   19.6 nW   1051 s
fs_0v55_27c        25.91 dB  0.19 %      66.1 dB   249 kHz   10.8 kHz   105 nW    747 s
ss_0v45_0c_bcs     25.89 dB  5.1 %       63.3 dB   3.72 kHz  103 Hz     0.89 nW   277 s
ff_0v55_70c_wcs    25.76 dB  0.02 %      57.4 dB   7.49 MHz  73.9 kHz   1988 nW   823 s
=================  ========  ==========  ========  ========  =========  ========  =======

3 Blocks
========

The frontend, output and powerup benches were run once at each crossing on
commit 36b4ec3 (``signoff sim tools/crossings.toml BENCH --corner
CORNER``). The frontend bench biases its inputs at a copy of the C-element
trip point. The output offset is that of the D2S stage alone, open loop,
which the amplifier's loop takes up.

=================  ==============  ===========  ==========  ============  =============  =============
Corner             Front-end fosc  Front gain   D2S gain    D2S offset    Power-up fast  Power-up slow
=================  ==============  ===========  ==========  ============  =============  =============
ff_0v45_70c        2949 kHz        29.4 dB      28.7 dB     -9.7 mV       27 us          0 us
sf_0v45_27c        138 kHz         32.1 dB      29.6 dB     59.9 mV       1000 us        1000 us
sf_0v55_27c        524 kHz         33.4 dB      31.1 dB     52.3 mV       399 us         0 us
fs_0v45_27c        113 kHz         30.8 dB      30.5 dB     -98.9 mV      63 us          0 us
fs_0v55_27c        431 kHz         31.8 dB      32.0 dB     -101.9 mV     40 us          0 us
ss_0v45_0c_bcs     3.57 kHz        33.7 dB      11.3 dB     -25.9 mV      1000 us        1000 us
ff_0v55_70c_wcs    7133 kHz        30.5 dB      30.2 dB     -18.8 mV      33 us          0 us
=================  ==============  ===========  ==========  ============  =============  =============

The power-up columns come from the power-up path of the first cut. The
pumped thick-oxide path that replaced it (commit 8c97cbb) was run at the
three crossings where the old one missed (commit fb4ae67). It settles in
95 us at ss_0v45_0c_bcs, but at sf_0v45_27c and sf_0v55_27c both ramps
still read 1000 us, the end of the run and a lower bound, against 200 us.
The other four crossings were not rerun with it.

The D2S gain at ss_0v45_0c_bcs is the same as at ss_0v45_0c (11.3 dB),
where the amplifier still reads 64.9 dB of open-loop gain in closed loop.


4 Closed loop on the drawing
============================

After the D2S width was halved and Cf set to 0.966 of a Cin unit
(``doc/notes/closed-loop-damping.rst``, ``doc/notes/fast-corner-gain.rst``),
the step bench was run once at each crossing below on the drawn blocks
(exploration runs of ``benches/amp.py step --method trap --share 60`` under
``signoff sim``, on the working tree that became the commit after 5ac894a).
Each met the gain, overshoot and open-loop gain limits. The skewed corners
at 0.55 V and 0 C and the 0 C and 70 C ends at both supplies were not in
the crossings before.

=================  ==========  ==========  ========  ==========  =========  ======
Corner             Gain        Overshoot   OL gain   fosc        Bandwidth  CPU
=================  ==========  ==========  ========  ==========  =========  ======
ss_0v55_0c         26.191 dB   8.20 %      68.4 dB   12.2 kHz    417 Hz     144 s
ss_0v55_70c        26.145 dB   0.001 %     64.6 dB   163 kHz     3.30 kHz   115 s
ss_0v45_70c        26.095 dB   0.004 %     61.4 dB   45.4 kHz    594 Hz     155 s
sf_0v55_0c         26.150 dB   3.36 %      65.7 dB   192 kHz     6.31 kHz   152 s
fs_0v55_0c         26.113 dB   0.35 %      62.8 dB   157 kHz     4.22 kHz   126 s
sf_0v55_27c        26.123 dB   0.19 %      63.5 dB   443 kHz     11.2 kHz   129 s
fs_0v55_27c        26.072 dB   0.001 %     60.5 dB   369 kHz     7.30 kHz   126 s
tt_0v55_0c         26.152 dB   2.08 %      65.7 dB   187 kHz     5.62 kHz   111 s
ff_0v55_0c         26.071 dB   0.001 %     60.9 dB   1.61 MHz    32.4 kHz   92 s
ff_0v45_0c         26.049 dB   0.002 %     59.8 dB   412 kHz     7.81 kHz   112 s
ff_0v45_70c        25.759 dB   0.010 %     51.8 dB   2.45 MHz    18.9 kHz   151 s
=================  ==========  ==========  ========  ==========  =========  ======

The overload bench (16 mV differential step held 60 oscillation periods or
ten time constants, returned, and the 2 mV step again) recovered at
ss_0v55_0c, tt at 0.55 V and ff_0v55_70c; the figures after the overload
are in ``doc/notes/closed-loop-damping.rst``.
