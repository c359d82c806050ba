Initial conditions behind cap_cmim
==================================

1 Symptom
---------

The first whole-amplifier runs started every pass of the DC search from the
wrong state. With ``uic``, sump, sumn and out were set to mid-supply by
``.ic`` but read about 0 V one time step later, and the power-up path then
took over. Without ``uic`` the operating point of the oscillating amplifier
failed, and ngspice fell back to a transient operating point that ignores
``.ic`` altogether.

2 Cause
-------

The kit's cap_cmim is a subcircuit with a 55 mohm resistor in series with
the capacitor. Its charge sits on the node between the two, which ``.ic``
did not name. With ``uic`` that node starts at 0 V, and the resistor pulls
the named plate down to it within picoseconds.

3 Fix
-----

``benches/amp.py`` reads the cap_cmim instances of fbnet from the netlist
and gives the inner node of each (``xdut.xfb.INSTANCE.1``) the level of its
top plate, and does the same for the ten load units. Every pass runs with
``uic``.
