High-pass corner at the fast corner set by the power-up switch
==============================================================

1 Failure
---------

The high-pass corner read 1.19 Hz at ff_0v55_70c against the 1 Hz limit
(hpf bench with the OTA running, schematic), while tt and ss_0v45_0c met it
with wide margin. Rf- was 148 Gohm on the worse side.

2 Cause
-------

The off power-up switch that returned sumn to out was two sg13_lv_nmos
devices in series (W = 0.15 um, L = 1 um) with their gates at 0 V. At
ff_0v55_70c their channel leaked in parallel with the stack, about twice
as much as the ten stack devices, and the leakage followed out as it moved.
Earlier tries were 48 um stack devices (0.93 Hz with the old vmid), a single
switch (1.93 Hz) and the two stacked switches (1.19 Hz). A thin-oxide switch
with a gate at the supply cannot be both off enough at ff_0v55_70c and on
enough at ss_0v45_0c, where it must pass a level near mid-supply.

3 Fix
-----

Every power-up switch is now a thick-oxide sg13_hv_nmos (W = 0.3 um,
L = 0.5 um) whose gate is pumped to about 1 V while the path is on and held
at 0 V otherwise. sumn returns to vmid through a switch of m = 2 and to out
through ten single switches in series, so the path feeds back 1/21 of out
as Cf and Cin do, and the amplifier does not ring while the path is on.

The table gives the hpf figures at ff_0v55_70c with the thick-oxide
switches (`signoff sim ... hpf --corner ff_0v55_70c`, schematic).

==================  ==========
Figure              Value
==================  ==========
rfp_gohm            445.7
rfn_gohm            446.9
fhp_hz              0.395
rf_100mv_ratio      1.009
leak_offset_mv      2.89
==================  ==========

Rf- no longer changes with out, because the switches leak far less than
the stack. At tt the hpf bench gives 32.4 Tohm on the worse side and
0.0049 Hz, where the thin-oxide switches had held it at 3.3 Tohm.
