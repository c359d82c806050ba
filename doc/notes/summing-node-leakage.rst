Leakage offset and corner of the summing nodes
==============================================

1 Failure
---------

The hpf bench (benches/hpf.py) finds the DC point of each summing node with
the C-element gate current flowing. The shift of that point from its return
node is over the 60 mV budget at tt and at ss_0v45_0c, and the high-pass
corner missed its 1.0 Hz limit at ff_0v55_70c. The table gives the figures
of the worse side, from the hpf bench on the schematic with 40 um stack
devices.

=============  ==========  ==========  =============  ==========
Corner         ileak_fa    rf_gohm     leak_offset    fhp_hz
=============  ==========  ==========  =============  ==========
tt             33.6        3180        98 mV          0.050
ss_0v45_0c     6.4         18600       119 mV         0.0081
ff_0v55_70c    113.8       173         18 mV          1.016
=============  ==========  ==========  =============  ==========

2 Cause
-------

The net current into each summing node is the gate current of MP1 and MN1
of cpair, which the leakage of the power-up switch and of the stack barely
changes. Its slope with the node voltage acts as a second resistor from the
summing node, and at tt it is the larger conductance. A stack of ten
sg13_lv_pmos alone passes 0.33 fA for 10 mV at tt (about 30 Tohm), while
the summing node as a whole gives 3.2 Tohm at its DC point and 2.3 Tohm at
the return level. The offset is the gate current times this resistance, and
the resistance grows faster toward the slow corner than the gate current
falls.

At ff_0v55_70c the offset is small, but Rf+ and Rf- are 173 Gohm, under the
250 Gohm budget, so the corner is 1.6 % over its limit with Cf = 0.90 pF.

3 Fix
-----

The stack devices were lengthened from 40 um to 48 um, which gave 189 Gohm
and 0.93 Hz at ff_0v55_70c (hpf bench, schematic). Rf grew by 9 % only,
because the off power-up switch leaks in parallel. 60 um gave 0.84 Hz at
ff but made the hpf run at ss_0v45_0c too slow for CI.

The offset is not mended yet. It needs a smaller net gate current into each
summing node at tt and ss, for example MP1 and MN1 sized so that their gate
currents cancel more closely.
