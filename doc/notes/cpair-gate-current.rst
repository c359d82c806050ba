C-element input gate current
============================

1 Symptom
---------

The first sizing of the C-element inputs (MP1 0.4/0.13 um, MN1 0.6/0.13 um)
drew a net gate current of 0.075 pA out of each input at tt, over the
0.05 pA budget. A single device at |Vgs| = |Vds| = 0.25 V had predicted
0.04 pA.

2 Cause
-------

The sg13_lv_pmos gate current scales with the gate width, not with the
gate area, at about 0.1 pA per um of width for each side of the channel
that sees the full gate voltage. In the single-device run the drain sat at
the gate voltage, so only the source side leaked. In the C-element the
drain of MP1 sits next to vdd, so both sides leak and the current doubles
to about 0.19 pA per um. The short sg13_lv_nmos leaks almost nothing the
other way, so the PMOS part sets the net current.

3 Fix
-----

MP1 is narrowed to 0.22 um, and MN1 to 0.3 um to keep the two currents
equal. The table gives the gate currents from raw ngspice runs of the schematic,
with the fixed sizes, inputs and
vcm at vdd/2. The net figure is printed by the frontend bench (ig_inp_pa).

=============  ==============  ==============  ============  ========
Corner         MP1 (out)       MN1 (in)        Net (out)     Budget
=============  ==============  ==============  ============  ========
tt             0.038 pA        0.002 pA        0.036 pA      0.05 pA
ff_0v55_70c    0.235 pA        0.020 pA        0.215 pA      0.25 pA
ss_0v45_0c     0.007 pA        0.000 pA        0.006 pA
=============  ==============  ==============  ============  ========

The budget leaves no room for a wider MP1. A larger input area must come
from a longer MP1, whose gate current grows only slowly with length.
