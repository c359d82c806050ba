Drawn cells that failed their first checks
==========================================

1 Symptom
---------

The first cuts of layout/lerbio.py failed the drawn checks of
``signoff run signoff/lerbio_core.toml --only drc,lvs`` (layout view) as
listed below. The failing cuts were not committed. The cpair and d2s rows
are mended in commit 41766a8 and the fbnet rows in commit 61baab6.

=========================  ======  ==============================================
Check and rule             Cell    Finding
=========================  ======  ==============================================
drc M1.d (0.09 um2)        cpair   28 markers on the shared diffusion between
                                   stacked devices
drc M1.d                   d2s     12 markers on the same strips
drc MIM.e, TM1.b           fbnet   58 markers each where the TopMetal1 bridges
                                   of the dummy ring met the plates
lvs                        fbnet   30 dummy top plates floating, and the wells of
                                   the pseudo-resistor pairs not tied to rp2 to rp8
drc LU.a (20 um)           fbnet   21 markers on the 48 um pseudo-resistors
drc NW.b1, NBL.c, NBL.d    fbnet   wells of the two pseudo-resistor columns and
                                   their ties too close together
=========================  ======  ==============================================

2 Cause
-------

A contact strip of a device narrower than 0.3 um is 0.16 um by at most
0.26 um, under the Metal1 area rule, once no wire lands on it.

The bridges of the dummy ring stopped at the edge of the MIM. The kit's deck
measures TopMetal1 against MIM shape by shape, so a bridge that only touches
a plate is 0.02 um from the MIM, and Magic did not join it to the plate.

Each pseudo-resistor is 48.7 um long and its only well tie sat at the left
end, so the far source and drain were about 49 um from it. The ties are
ntap1 cells with nBuLay, which needs 3.2 um to the next nBuLay and 2.2 um
to a well of another net.

3 Fix
-----

A lone strip is widened to 0.2 um and drawn 0.45 um tall. The bridges reach
1 um into each plate on Metal5 and TopMetal1. Each well group of the
pseudo-resistors has an ntap1 strip along its devices, tied to the group's
source on Metal1, and the groups are 3 um apart. The vmid copy has a well
tie at each end. All seven cells are then clean in DRC and match in LVS
(commit 2dc3e5a, layout view).
