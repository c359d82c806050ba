Input-referred noise of the C-element pair
==========================================

1 Failure
---------

The noise bench (benches/noise.sp) gives an input-referred noise from 1 Hz
to 150 Hz that is about 40 to 75 times the 8 uVrms stretch limit. The table
gives the figures of ``signoff sim signoff/lerbio.toml noise`` at commit
067e403, on the schematic.

=============  ============  =============
Corner         vn_in_uvrms   vn_out_uvrms
=============  ============  =============
tt             349.5         6751
ss_0v45_0c     349.6         10449
ff_0v55_70c    593.0         8028
=============  ============  =============

2 Cause
-------

Flicker noise of the C-element devices sets the figure. At tt the four PMOS
of cpair (MP1 and MP2 on each side) give 2.6 mVrms to 3.5 mVrms each at out,
and the NMOS about 1.2 mVrms each. Every device is 0.22 um or 0.3 um by
0.13 um, because the gate-current budget bounds the width of MP1
(``doc/notes/cpair-gate-current.rst``).

3 Caveats
---------

The operating point holds every teraohm node at vmid through a 1e20 H
inductor, because Newton does not converge on the pseudo-resistor stacks.
The summing nodes therefore sit at vmid without the gate-current offset,
and vcm is held where the first-stage outputs sit at mid-supply. The
oscillation of vcm is not modelled, so the figure is an estimate.
