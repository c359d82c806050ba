The power-up path stores 21 times the OTA offset on Cf-
======================================================

1 Symptom
---------

In the mismatch run at tt (24 fixed-seed samples, MOS and cap_cmim
mismatch) taken through the real power-up, with the supply ramped from 0 V
in 10 us and no initial conditions, out lay -170 to +247 mV from vdd/2 once
the power-up path had settled, 15 samples outside the 80 mV of offset_mv
and six at the upper rail; a sample at the rail stayed there after its own
release. The same samples at their DC point gave -52.6 to +42.7 mV. The
mismatch bench missed it because it starts every sample with the path
released and searches the DC point with a resistor across Cf.

2 Cause
-------

While the path is on, sumn returns to vmid through xswn and to out through
xdiv, a divider of 1/21. The loop settles with sumn at the OTA's balance
point, vmid less its input offset, and so with out at vmid less 21 times
that offset, or at a rail. At release Cf- keeps the charge of that state,
and the loop then holds sumn at the same balance point, so out stays
there. The DC point that Rf- sets has out equal to sumn, a gain of one on
the offset, but Rf- reaches it only after Rf Cf, tens of seconds at tt
and minutes at ss_0v45_0c.

3 The bench
-----------

``benches/amp.py release`` runs the amplifier from 0 V through the path's
own release and prints out against vdd/2 over 20 oscillation periods that
start 100 periods after reset falls, with the release time and the charge
left on Cf-. ``tools/release.toml`` judges it against the offset limit in
every sample (offset_release_mv); ``make release`` runs it. It lies outside
CI: a sample at tt spans about 750 oscillation periods, most of them
waiting for the slope detector, some 330 CPU s, so the 24 samples cost over
two CPU hours against the CI budget of 150 CPU minutes for every run.

``make release`` on the drawing of commit f2b4638 (one run of the 24
samples, outside CI) reads -219.9 to +249.3 mV, 17 samples outside 80 mV
and eight at the upper rail (241.7 to 249.3 mV). sumn lay -52.9 to +9.5 mV
from vdd/2 in the same window and sump within 6 mV of vmid before the
release, so the charge on Cf- (out less sumn, -196.7 to +243.4 mV) carries
almost all of it. The path released 2.69 to 3.75 ms after the ramp. The
samples took 301 to 509 CPU s each (9,606 CPU s in all), with five other
runs beside them on the 8 cores.

4 What a mend needs
-------------------

Whatever the path does, out equals sumn at the balance point only if the
loop runs at a gain of one at DC before the release: the charge on sumn at
release fixes out afterwards. A divider of any ratio under one leaves the
offset multiplied, and a unity-gain return of sumn to out rings, since the
loop then crosses over 21 times higher, far past the oscillation.

The remaining form is a lag: the path opens xswn first and keeps a
resistance R across Cf- for a while before it releases. The loop gain is
then one at DC and 1/21 at its crossover, and the charge left on Cf- decays
with R Cf. R Cf must be three or more closed-loop time constants at every
corner, and the lag must last five R Cf or more before the release. The
devices at hand do not track the closed loop well enough for that: in
exploration runs of single devices (``signoff sim``, operating point), three
sg13_lv_nmos of 0.15 by 0.13 um in series with their gates at vdd and both
ends at vdd/2 give R Cf of 1.3 closed-loop time constants at ff_0v55_70c,
6.3 at tt and 14 at ss_0v45_0c, because the weak-inversion currents move
about 56 times from tt to ff_0v55_70c where the closed loop moves 11
times. An R long enough for the fast corner makes the lag 2.6 ms at tt and
over 400 ms at ss_0v45_0c, and puts the release at tt near 5 ms, about
1,100 oscillation periods, whose check through 24 samples would cost over
three CPU hours. The path's phases would also need a separate gate for
xswn, whose pumped gate it now shares with the other switches.

A second reading leaves the fast corner to its own phase margin: the
overshoot there is 0.007 %, so a lag of under two time constants may hold,
and the lag need not track the closed loop if the wait tracks the lag.
Operating points of the devices such a path would use (exploration decks
under ``signoff sim`` at each corner, outside CI) give:

=================  ==================  ===============  ==========  ===========
Corner             R of four NMOS on   R Cf over tau    Timer I     I times R
=================  ==================  ===============  ==========  ===========
tt                 308 Mohm            8.5              121 pA      0.037 V
ss_0v45_0c         52.0 Gohm           18.9             0.65 pA     0.034 V
ss at 0.55 V       12.1 Gohm           30.7             3.42 pA     0.041 V
ff_0v55_70c        5.49 Mohm           1.7              7.17 nA     0.039 V
sf_0v55_0c         2.15 Gohm                            19.1 pA     0.041 V
fs_0v55_27c        49.1 Mohm                            816 pA      0.040 V
=================  ==================  ===============  ==========  ===========

The lag is four sg13_lv_nmos of 0.15 by 0.13 um in series, gates at vdd,
both ends at vdd/2; the timer is twelve such devices in series with their
gates at vdd/2 and the source at vss. Their product stays within 10 % of
0.038 V over the corners, so a timer capacitor discharged by that stack
would wait the same number of lag time constants at every corner. Two
things stop it as it stands. The same four NMOS with their gates at 0 V
leak as 186 Gohm at ff_0v55_70c, under half of Rf there (448 Gohm), so the
lag needs a thick-oxide blocker in series whose pumped gate stays up
through the lag while the other switches open, and so a second pumped gate
node held by its own capacitor; and the wait would put the release at tt
near 4.5 ms, some 450 CPU s a sample. This is not built; offset_release_mv
stays open and listed as release_offset.
