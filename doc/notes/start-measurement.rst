A stuck vcm read as the start of the oscillation
================================================

1 Symptom
---------

At ss_0v45_0c the startup bench printed osc_start_us = 14.9 us on the
schematic (README figures up to commit 96376f1), while the debug waveforms
of the extracted core at that corner showed vcm held at vdd for hundreds of
microseconds after the supply ramp.

2 Cause
-------

``measure.oscillation_start`` took the first ten full-swing vcm cycles
whose longest was at most three times the shortest. During the 10 us ramp
vcm makes a few fast full swings, and then stays high until the summing
nodes come near mid-supply. That stuck stretch ends in a rising edge and
so counts as one long cycle; where it lasted under three periods of the
steady oscillation that follows, the window starting at it passed, and the
bench printed an edge inside the ramp as the start. The test of a blip
followed by a stuck vcm had the stuck stretch last 27 periods, far beyond
the factor, so it did not show the fault.

3 Fix
-----

Every cycle of the window must now lie within 1.5 times the window's
median cycle, either way (``benches/measure.py``). Two tests hold it: a vcm
held high for two and a half periods after the ramp is no start (the old
rule returned the edge at 10 us for it), and a period that settles from 12
to 10 us over the first cycles still starts at its first cycle.

With the corrected measure the schematic starts at 502 us at ss_0v45_0c
(startup bench, ``signoff sim ... --schematic`` at trtol 1 on the sources
of commit 60190a8), and the drawing at 1261 us (``doc/notes/extracted-core.rst``,
section 4). The figures at tt and ff_0v55_70c were not run again on the
schematic with it.
