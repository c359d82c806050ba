No gain margin at the fast corner
=================================

1 Symptom
---------

At ff_0v55_70c the README gave gain_db 25.403 dB against the 25.4 dB
floor (step bench, gear with trtol 2 at 1/50 of the oscillation period,
CI run of commit 60190a8). Runs of the whole extracted core at finer
steps, recorded when the fault was found and not repeated here, read
25.391 dB: trapezoidal at 1/60 and 1/120 of the period gave 25.3910 and
25.3914 dB, and gear 25.3988, 25.3923 and 25.3913 dB at 1/60, 1/120 and
1/240. The bench passed only because gear at its ceiling read the gain
about 0.008 dB high. On the drawn blocks the step bench with the
trapezoidal rule read 25.400 dB at 1/60 and 25.409 dB at 1/120
(exploration runs on commit 5ac894a).

2 Cause
-------

About 50.2 dB of open-loop gain at ff_0v55_70c leaves some 24 dB of loop
gain, so the closed-loop gain sat about 0.55 dB under the 25.95 dB of the
capacitor ratio with its parasitics. The ratio put the ideal gain near the
middle of 26.0 +/- 0.6 dB, so the fast corner, with the least loop gain,
sat on the floor and the slow corners (25.87 dB) near the middle.

3 Fix
-----

Cf+ and Cf- are now 25.38 um squares, 0.966 of a Cin unit (970 fF against
1004 fF from the kit's area and perimeter terms), which lifts every
corner's gain by about 0.3 dB. They sit centred in their slots of the
common-centroid array, and the array's plate tabs reach into plates up to
1 um smaller than the slot, so the array keeps its plan and routes. The
halved D2S of ``doc/notes/closed-loop-damping.rst`` also raised the
open-loop gain at ff_0v55_70c from 50.3 to 51.9 dB.

On the drawing of this design (exploration runs of the step bench,
trapezoidal), ff_0v55_70c reads:

=========================  ========  ===========
Ceiling (of the period)    gain_db   ol_gain_db
=========================  ========  ===========
1/60                       25.7686   51.94
1/120                      25.7768   52.09
1/240                      25.7751   52.06
1/480                      25.7766   52.09
=========================  ========  ===========

From 1/120 on, halving the ceiling moves the gain by 0.0017 and then
0.0015 dB, up and down: the figure scatters by about 0.002 dB from run to
run there, so a move under 0.001 dB was not reached, and the time-step
error at 1/120 is under that scatter. The margin over the 25.4 dB floor is
0.38 dB. The other corners read 26.108 dB (tt), 26.162 dB (ss_0v45_0c)
and 26.191 dB (ss_0v55_0c) at 1/60. The step bench runs at 1/60; the row
gain_fine_db runs the step at ff_0v55_70c at 1/120.
