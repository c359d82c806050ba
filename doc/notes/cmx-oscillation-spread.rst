Oscillation frequency over the corners
======================================

1 Symptom
---------

With short-channel MPCM and MNCM (0.4/0.13 um and 0.6/0.13 um) and no
capacitor on vcm, the front end oscillated at 243 kHz at tt and 7.8 MHz at
ff_0v55_70c, over the 5 MHz limit. No tt frequency inside 100 kHz to
1 MHz leaves margin at ff_0v55_70c with that ratio of 32.

2 Cause
-------

The period was set almost entirely by the C-element slew, VDD C_M / I_D1.
I_D1 is the weak-inversion current of 0.13 um devices at |Vgs| = VDD/2,
which the table compares with a long device driven rail to rail (single devices
in raw ngspice runs, schematic models).

=================================  ========  =============  =============
Device, bias                       tt        ff_0v55_70c    ss_0v45_0c
=================================  ========  =============  =============
sg13_lv_nmos 0.6/0.13, VDD/2       4.2 nA    142 nA         0.044 nA
sg13_lv_pmos 0.15/8, VDD           28 nA     84 nA          3.4 nA
sg13_lv_nmos 0.15/8, VDD           296 nA    492 nA         110 nA
=================================  ========  =============  =============

3 Fix
-----

MPCM and MNCM are long devices driven rail to rail, and they slew a 38 fF
cap_cmim (C_CM) on vcm. That part of the period changes only a few times
over the corners. The frontend bench (schematic) then gives 114 kHz at tt and 2.8 MHz
at ff_0v55_70c. The slower vcm edge costs gain at ff_0v55_70c (34 dB,
where a larger C_M alone kept 48 dB at 4.8 MHz), because the C-element then
slews further in each half period. A larger C_CM (8 by 8 um) gave 2.7 MHz
at ff_0v55_70c but left the gain there at 30 dB, with no margin.

The ss_0v45_0c frequency stays near 1 kHz, because the C-element current
falls about 100 times there. It cannot reach 20 times the closed-loop
bandwidth at that corner without a different input device.
