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
every sample (offset_release_mv); ``make release`` runs it, outside CI.

``make release`` on the drawing of commit f2b4638 (one run of the 24
samples) read -219.9 to +249.3 mV, 17 samples outside 80 mV and eight at
the upper rail (241.7 to 249.3 mV). sumn lay -52.9 to +9.5 mV from vdd/2
in the same window and sump within 6 mV of vmid before the release, so the
charge on Cf- (out less sumn, -196.7 to +243.4 mV) carried almost all of
it. The path released 2.69 to 3.75 ms after the ramp, and the samples took
301 to 509 CPU s each (9,606 CPU s in all).

4 What a mend needs
-------------------

Whatever the path does, out equals sumn at the balance point only if the
loop runs at a gain of one at DC before the release: the charge on sumn at
release fixes out afterwards. A divider of any ratio under one leaves the
offset multiplied, and a unity-gain return of sumn to out rings, since the
loop then crosses over 21 times higher, far past the oscillation.

The remaining form is a lag: sumn leaves vmid and keeps a resistance R to
out for a while before the release. The loop gain is then one at DC and
1/21 above 1/(R Cf), and the charge on Cf- settles with R Cf. R Cf must
stay above the closed-loop time constant at every corner, and the wait
must last several R Cf. Operating points of single devices (``signoff
sim``, exploration decks outside CI) gave:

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
both ends at vdd/2 (267 Mohm at tt with vmid at exactly vdd/2); the timer
is twelve such devices in series with their gates at vdd/2 and the source
at vss. Their product stays within 10 % over the corners, so a timer
capacitor discharged by that stack waits the same number of lag time
constants at every corner. The same four NMOS with their gates at 0 V leak
as 186 Gohm at ff_0v55_70c, under half of Rf there (448 Gohm), so they sit
behind a thick-oxide blocker whose pumped gate stays up through the lag.

5 The mend
----------

The path now runs a settle phase, as before, and a lag phase (``ip/fbnet.sp``,
power-up path):

- settle: xswp, xswn and xdiv, on a new gate node settle, hold sump and
  sumn at vmid and return 1/21 of out to sumn, as before.
- lag: when hold trips, a level shifter on boost pulls settle to 0 V. sump
  keeps vmid on its own charge; sumn sees out only through xlagb, a
  thick-oxide blocker on boost, then the four-NMOS stack with a pair of
  2 um diode-connected NMOS across it. The strong vmid copy stays on, and
  the pump keeps boost up.
- release: timer, 1 pF discharged by the twelve-NMOS stack from the end of
  the settle phase, falls through the trip of a NOR with tie; pumpoff then
  pulls boost down, which opens xlagb and the strong copy's switch, and
  reset turns the copy off.

In the lag phase the follower that regulates boost carries a short NMOS
with its gate on vmid instead of its 10 um load, so the pump stops once
boost holds xlagb under a tenth of the stack's resistance (estimated from
operating points of the devices alone).

6 Faults met on the way
-----------------------

All runs of this section were exploration runs of ``signoff sim`` benches
or of plain decks on intermediate drawings of the working tree before
commit ed24b4d, outside CI.

- The stack alone carries at most about 120 pA at tt: a sample left at the
  rail by the settle phase still lay 130 mV from sumn when its timer ended
  (release bench, schematic). The diode pair carries six times the stack's
  current at 0.2 V at tt and under a twentieth of its conductance at 0 V;
  with it the sample settled to 0.3 mV of sumn before the release.
- With sump released at the end, with the blocker, vmid moved 1.2 mV while
  the strong copy turned off and xswp still conducted; the loop carried it
  21 times to out, +24 mV in one sample. sump now leaves vmid when the lag
  phase starts, and a later move of vmid reaches out only through Cf+, at
  a gain of about one.
- A thin-oxide switch in series with xswn, its gate at vdd, measured
  1.18 Gohm at ss_0v45_0c for 1 um of width, against 0.6 Mohm for xswn
  (operating points of the devices alone):
  sumn could not leave vmid through a thin-oxide device without a pumped
  gate, hence the level shifter.
- Drawn in the power rows, the level shifter put 190 fF of route on
  settle, and boost rose so much slower that vcm started at 88.9 us at tt
  (startup bench, with the slow precharge of timer below) against 49.5 us
  before the lag phase. Beside the switches settle carries
  27.5 fF. The new devices put in the logic rows, or in a row between
  them, lengthened the pump's nets by about a sixth; they sit in a row of
  their own under the logic rows.
- With the level shifter's load, 100 fF flying capacitors started vcm at
  67 us at tt; at 135 fF it starts at 48 us.
- timer, charged through a 0.15 by 1 um PMOS, lagged the 10 us ramp and,
  through pumpoff, held the pump off for the first 11 us (boost 0.086 V at
  12 us against 0.247 V before). A 0.5 by 0.13 um precharge kept up, but
  leaks 11 pA against the stack's 19 pA at sf_0v55_0c (operating point),
  so a sample there might never release. pumpoff is now the NOR of timer
  and tie, and the 0.15 by 1 um precharge leaks under 2 % of the stack's
  current at six corners.
- Running through the lag phase, the pump clock set the time step at
  ss_0v45_0c (18 clock edges in 100 us against at most one of vcm) and the
  startup bench took 676 CPU s there against 386 s on the drawing before
  the lag phase. With the lag-phase load on the follower it took 464 CPU s.
- The whole CI run of commit ed24b4d failed twice. The maximal DRC deck
  found three pSD.b spaces under 0.31 um between the timer row's PMOS,
  drawn 0.6 um apart; they are 1 um apart, as in the logic rows. And with
  the new phase nodes left free, the clamped operating point of the hpf
  bench did not converge at tt and ss_0v45_0c, nor that of the model bench
  at ss_0v45_0c; the bench now starts them at their released levels, as it
  did hold, slope and rise (commit e9020cd, whose CI run passed).

7 Figures
---------

``make release`` on the drawing of commit e9020cd read -54.3 to +48.0 mV over the
24 samples, every one within the 80 mV of offset_mv. Samples 1 to 6, 8,
12 and 13 ran under ``signoff sim``; its 30-minute time-out stopped samples
7 and 9 to 11, which shared the machine with a CI run, and that run was
then stopped. Samples 7, 9 to 11 and 14 to 24 ran by the same bench command
by hand, with that run's header and netlist and each sample's seed, set by
a shell loop outside the project; ``tools/release.toml`` now gives the bench
90 minutes. The path released 4.78 to 8.88 ms after the ramp, 742 to 1,804
oscillation periods, and a sample took 594 to 1,195 CPU s (22,517 CPU s in
all). At the release Cf- kept
0.2 to 28.7 mV: 0.2 to 5.3 mV in 22 samples, most of it from the
release itself, and more where the timer ended before the lag had settled
(sample 24, 28.7 mV, released at 6.24 ms, out +48.0 mV; sample 8, 18.7 mV,
released at 4.78 ms, out +33.2 mV): the four short devices of the lag
stack and the twelve of the timer do not match within a sample as they
track over the corners. The
widest offset, -54.3 mV in sample 19, leaves 26 mV to the limit; it
carries another error: sump keeps the vmid of the end of the settle phase,
and there vmid sagged while out sat near a rail, so sump lay -14.9 mV
from vmid before the release and out followed it. Rf+ removes that only
over minutes. The mismatch bench's DC points of the same draw lie -41.5 to +26.3 mV (CI run
of commit e9020cd). The samples draw the mismatch of every device in turn,
so the 31 devices added to fbnet changed the draws of the fbnet devices
after them: these samples are compared with those of commit f2b4638 as a
set, 17 of 24 outside the limit then and none now.

At ff_0v55_70c the release bench would span about 20,000 oscillation
periods, so a plain deck started the lag phase on the drawing of commit
ed24b4d (blocks extracted, out 265 mV above vdd/2 and every other node at
its settle-phase level, timer at vdd, run by hand with ngspice): out came
within 2 mV of sumn about 36 us after the start, the path released about
47 us after it, and out then lay 3.3 to 3.6 mV above sumn and 4.4 to 4.7 mV
above vdd/2. The first 8 us went to starting the oscillation, which runs
already when a real lag phase starts.

At ss_0v45_0c R Cf is about 43 ms and the wait, from the stack's current,
about 0.5 s; no run covers the lag phase there, and the closed-loop
damping is taken from R Cf being 16 closed-loop time constants.
