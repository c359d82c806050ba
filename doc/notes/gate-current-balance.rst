Gate-current balance of the summing nodes
=========================================

1 Failure
---------

With the OTA running, the gate current of the C-element inputs held sump
about 100 mV and sumn about 129 mV above their returns at tt, and 153 mV at
ss_0v45_0c, against the 20 mV of the leak_offset_mv row. The C-elements keep
their gain only within about 40 mV of common-mode shift, so at these corners
the amplifier lost its loop at its own DC point
(``doc/notes/running-gate-current.rst``).

2 Cause
-------

MP1 of each C-element drives its gate current into the summing node, and
MN1 draws only a fifteenth of it back. The node has teraohms of Rf to its
return, so it rises until the falling gate current meets the stack current.
Sizing MP1 and MN1 against each other does not help, because MN1 draws
only 8.8 fA per um at tt and would need about fourteen times its present
width, which would move the C-element's trip.

3 Trial fix
-----------

In commit c772193 each summing node got one more sg13_lv_pmos (xmcp, xmcn
in cpair) whose source, drain and well were at vss. It is the same device
as MP1 biased the other way, so its gate current leaves the node and tracks
MP1's over the corners. The node settles where the two meet, at mid-supply,
whatever Rf is.

The width was set from DC operating points of single devices at each corner
(an exploration deck outside the project, schematic devices of the kit),
with the gate at vdd/2. The table gives the gate current of MP1 less that of
MN1, over the current that a 1 um PMOS with its terminals at vss draws.

=============  =====================  ====================  ========
Corner         MP1 less MN1           1 um PMOS at vss       Width
=============  =====================  ====================  ========
tt             37.9 fA                162 fA                0.234 um
ss_0v45_0c     6.82 fA                30.0 fA               0.227 um
ff_0v55_70c    226 fA                 952 fA                0.237 um
=============  =====================  ====================  ========

0.23 um was taken. The device added a gate slope of its own, so the
summing node's self-conductance grew from 0.15 to 0.49 fA/mV at tt. That
conductance is the same on sump and sumn and cancels in the differential
transfer (from the node equations of the two sides), so it does not set
the high-pass corner.

4 Result
--------

The hpf bench (``signoff sim signoff/lerbio.toml hpf --corner CORNER``,
schematic, commit c772193, with the device in) gave the figures below.

=====================  ===========  ===========  ============
Figure                 tt           ss_0v45_0c   ff_0v55_70c
=====================  ===========  ===========  ============
ileak_vmid_fa          2.00 fA      0.128 fA     14.7 fA
leak_offset_mv         -2.3 mV      -7.2 mV      -2.8 mV
gate_slope_fa_per_mv   -0.49        -0.10        -2.51
loop_error_mv          0.10 mV      -0.15 mV     -0.17 mV
gate_passes            1            3            2
fhp_hz                 0.019 Hz     0.0010 Hz    1.32 Hz
=====================  ===========  ===========  ============

leak_offset_mv was met at every corner. At ff_0v55_70c the worse side
became sump, whose Rf+ of 134 Gohm with Cf+ of 0.90 pF gives 1.32 Hz.

5 Why it was taken out, and how it came back
--------------------------------------------

With the balance device, the step bench at tt
(``signoff sim signoff/lerbio.toml step --corner tt``, schematic, commit
c772193) voided its run on a negative open-loop gain (-4474) at the CI
reltol of 1e-4. The same bench at reltol 1e-6 gave 25.92 dB, 0.13 %
overshoot and a positive 66.2 dB open-loop gain, in 1032 CPU s. The device
was taken out (commit 0b5945c) while the reading was looked into.

The period means of sump - sumn in that run were clean to about 0.1 uV,
so reltol was not the cause. The bench waited until out was quiet before
the step, but sump - sumn still settled from the DC search's starting
point, rising from 11.5 to 20.0 uV across the idle window. The step
reading removes the idle slope and carries it out to the final window,
seven time constants later, and that extrapolated slope was larger than
the 29 uV step itself. The step bench now also waits until sump - sumn
drifts and rings by 1 uV at most over the idle window (commit 2687717),
and the device is back (commit 83db69f).

6 Result with both
------------------

The step bench (``signoff sim signoff/lerbio.toml step --corner CORNER``,
schematic, reltol 1e-4, commit 2687717) gave the figures below.

=====================  ===========  ===========  ============
Figure                 tt           ss_0v45_0c   ff_0v55_70c
=====================  ===========  ===========  ============
gain_db                25.87 dB     25.90 dB     25.75 dB
ol_gain_db             62.4 dB      64.6 dB      57.1 dB
overshoot_pct          0.07 %       3.5 %        0.02 %
ngspice runs           6            7            8
cpu_s                  397 s        275 s        942 s
=====================  ===========  ===========  ============

ol_gain_db at tt is 3.8 dB under the 66.2 dB of reltol 1e-6, so the
reltol_check item stays open.

7 With the pumped power-up path
-------------------------------

The power-up path was rebuilt with thick-oxide switches whose gates are
pumped (commit 8c97cbb). The hpf bench then gave -4.6 mV at tt and 2.9 mV
at ff_0v55_70c (commit 8c97cbb), but -69.8 mV at ss_0v45_0c (commit
876b78c). There the stack map of sumn reads -0.12 fA at its return level,
where Rf- is about 500 Tohm, so a current that small moves the node by
70 mV. The balance device leaves 0.13 fA of gate current at vmid, so the
share of the new off divider on sumn has not been separated by a run.
