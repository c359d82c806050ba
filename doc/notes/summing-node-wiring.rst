Wiring on the summing nodes
===========================

1 Symptom
---------

The first drawn core loaded sump and sumn far beyond their wire estimates
(cwsump and cwsumn, 20 fF each in ip/fbnet.sp), and unequally. The table
gives the extracted wiring capacitance from ``signoff extract
signoff/lerbio_core.toml`` (fbnet, extracted view) of commit 250e5fd and of
commit 2dc3e5a.

====================  ==============  ==============
Capacitance           250e5fd         2dc3e5a
====================  ==============  ==============
sump, all             522 fF          356 fF
sumn, all             473 fF          351 fF
sump to sumn          223 fF          144 fF
sump to vss           153 fF          134 fF
sumn to vss           105 fF          129 fF
sump to vmid          44 fF           12 fF
sumn to out           46 fF           12 fF
sumn to reset         40 fF           below 1 fF
====================  ==============  ==============

2 Cause
-------

In the first cut the TopMetal2 lines of sump and sumn crossed every unit of
a row, so each line lay over the top plates of the other side. The bars
that take the summing nodes out of the array leave at opposite sides under
the half turn, while the devices of both sides sat at the left. Every net
that reached both bands of a row also had its riser at the far right of
fbnet, so the tracks of sumn, out, reset and vmid ran side by side for about
280 um.

3 Fix
-----

The top plates are reached by TopMetal1 tabs in the channels between rows,
and the lines run there, clear of the plates. The sump pseudo-resistor and
switch lie under the left exit of the array and the sumn ones, drawn as a
mirror image, under the right exit. Risers are placed in gaps of the row
next to their nets. digota lies under fbnet with its inp and inn trunks on
the centre line of the array, so the sump route from the left and the sumn
route from the right are mirror images.

The lines of the two summing nodes still share each channel, 2 um apart on
TopMetal2, which leaves the 144 fF between them. Wider channels would lower
it at the cost of array area. At the lerbio level (commit 2dc3e5a,
extracted view) sump carries 393 fF and sumn 386 fF, with 17 fF to vmid and
24 fF to out. These loads, not the 20 fF estimates, are what the benches
will see once the blocks are given their layout.
