Common-mode rejection of the DigOTA
===================================

1 Failure
---------

cmrr_db misses its 60 dB limit in every mismatch sample, with 6.3 dB at
worst and 44.3 dB at best (mismatch bench, schematic, CI run of commit
527003f). The idle vcm duty spreads from 31 % to 89 % over the samples.

2 Cause
-------

The vcm loop is the only common-mode feedback of the OTA, and it corrects a
common-mode input by moving its duty. A closed-loop transient of lerbio at
tt on the schematic of commit c772193 (which still had the gate-current
balance device that was later taken out), without mismatch, with a 20 mV
common-mode step at both sources, gave the period means below (an
exploration deck outside the project, read over whole vcm periods before
the step and after it had settled).

=================  ==========  ==========
Node               Before      Change
=================  ==========  ==========
sump, sumn         249.3 mV    +19.0 mV
o1p, o1n           243.6 mV    -2.8 mV, -2.6 mV
o2p, o2n           237.6 mV    +49.5 mV, +45.1 mV
x                  235.5 mV    -51.2 mV
vcm duty           56.1 %      34.6 %
out                249.5 mV    -2.18 mV
=================  ==========  ==========

The vcm loop holds o1 within 3 mV, but inv2 amplifies that residue, so the
common mode of o2 moves by 47 mV. The D2S is not linear over such a swing.
The input of INV3B (x) falls by 51 mV and that of INV1A (o2n) rises by
45 mV, so their output currents cancel only with 4.4 mV of differential
drive on o2, which the loop supplies as 104 uV between sump and sumn. The output moves by 2.18 mV, a rejection of
45.3 dB without any mismatch. In the samples, the mismatch of the two
C-elements is expected to add a differential output in proportion to the
22-point move of the duty. That part was not separated in a run.

3 Trial fix
-----------

A centring loop was tried on the wells of MP1 and MP2, the actuator the
plan names first. In the same deck, moving those wells from 0.50 V to
0.45 V moved the duty by 5.1 points (0.10 points a mV), where the input
common mode moves it by 1.08 points a mV. A proportional loop from the
averaged vcm into the wells would have a loop gain near 0.5 and remove at
most a third of the duty move. An integrating loop would need a charge pump
whose current mismatch sets the duty it holds, which brings back the spread
it is meant to remove. Neither was built.

The remaining route is to hold o2's common mode, or to make the D2S reject
it, so that a duty move does not reach out. Both change inv2 and the D2S and
are not done. cmrr_db and the centring item stay in ``signoff/pending``.
