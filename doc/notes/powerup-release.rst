Power-up path on the inverting summing node
===========================================

1 Symptom
---------

With the power-up path returning both summing nodes to vmid, out sat near a
rail after the path released, and stayed there for the whole run.

2 Cause
-------

While sumn is held at vmid the amplifier runs open loop, so out goes to
vmid plus the open-loop gain times its input offset, which is a rail for an
offset of a few mV. At release Cf- keeps that charge. Only the
pseudo-resistor can then bring out back, which takes seconds.

3 Fix
-----

The path on the inverting side returns sumn to out, across Cf- and Rf-,
so that the amplifier settles as a unity-gain buffer while the path is on.
At release out equals sumn, which is the DC state that Rf- holds. The path
on the non-inverting side still returns sump to vmid.

The unity-gain connection rings at ss_0v45_0c once the switches are strong
enough to settle the nodes in time. In exploration runs there (schematic,
outside CI), sumn tied to out through 2 Mohm left out swinging 16 to 176 mV
peak to peak for 5 ms. sumn now returns to vmid through
one switch and to out through twenty times its resistance, so the path
feeds back 1/21 of out, as Cf and Cin do, and the amplifier settles in its
own closed loop while the path is on.
