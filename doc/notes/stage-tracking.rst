Stages that do not track over the corners
=========================================

1 Symptom
---------

The first cut met its rows at tt and failed at both other corners. At
ss_0v45_0c the oscillation fell 98 times while the loop kept its crossover,
so the step rang with 54 % overshoot. At ff_0v55_70c the open-loop gain fell
to 30 dB. The figures are from the CI run of commit 55ce2ed (schematic).

2 Cause
-------

The stages were built from devices whose currents move very differently
over the corners. The table gives the drain current of single 0.15 um wide
devices at |Vgs| = |Vds| = vdd/2, relative to tt, from raw ngspice runs of
the kit's models (schematic view).

===================  ============  =============  ======  ======
Device               ss_0v45_0c    ff_0v55_70c    sf      fs
===================  ============  =============  ======  ======
sg13_lv_nmos 0.13    0.0053        59             0.11    1.6
sg13_lv_pmos 0.13    0.0044        110            2.3     0.099
sg13_lv_nmos 1       0.017         7.6            0.18    1.4
sg13_lv_nmos 160     0.17          2.8            0.45    1.1
sg13_lv_pmos 160     0.015         38             1.7     0.15
===================  ============  =============  ======  ======

The C-element, the second stage and the extractor's gates use 0.13 um
devices, which are deep in weak inversion at vdd/2 because of their high
threshold. The long NMOS of the D2S stage and of the old vmid inverter sit
near moderate inversion and hardly move. The output stage therefore kept
its transconductance at ss_0v45_0c while the first stage lost 100 times,
and the D2S was also driven rail to rail.

Three more failures were met on the way, each in whole-amplifier step runs
(tt and the two extremes, schematic, runs outside CI):

- D2S inverters of long devices biased at mid-supply rang at ss_0v45_0c and
  oscillated at tt.
- With D2S inverters of single short devices the loop oscillated at every
  corner. The cascoded C-element gives o1 an output resistance in the
  gigaohms, so its pole (about 4 kHz) lay below the loop crossover next to
  the output pole.
- With long vcm drivers and a 38 fF C_CM, the extractor's rail-to-rail
  edges sped up only about 20 times from tt to ff_0v55_70c, against 40 to
  100 times for the weak-inversion stages. o1 then swung 105 mV and o2 rail
  to rail at ff_0v55_70c, and the open-loop gain fell to 39 dB.

3 Fix
-----

Every device in the DigOTA is now a 0.13 um sg13_lv device, so every stage
current is the weak-inversion current of the same device class.

- Each D2S inverter is a stack of four 0.13 um PMOS (0.45 um) over four
  0.13 um NMOS (1.3 um), biased at its trip point. The stack gives a gain
  near 30 at about 6 nA for the whole stage at tt (output bench). The four
  inverters are equal, so o2p and o2n carry the same gate load.
- Each C-element output carries a diode-connected inverter of seven stacked
  minimum devices, which sets the first-stage gain near 6 and moves its pole
  above the crossover, as the output resistance of the reference design's
  first stage does.
- The second stage has ten times the C-element's width and a 216 fF C_MUL.
- MPCM and MNCM are minimum-length devices and C_CM is gone.
- vmid is a diode-connected copy of the C-element's input stack
  (``doc/notes/powerup-slope-detector.rst`` describes the power-up path
  built with it).

Whole-amplifier step runs of that design (exploration runs outside CI, with
the previous fbnet and no wire estimates in the extractor) gave the figures
below. The CI figures of the committed design are in the README.

=============  ========  ========  ==========  ===========  ======
Corner         Gain      Open      Overshoot   Oscillation  tau
               (dB)      loop (dB)  (%)        (kHz)        (us)
=============  ========  ========  ==========  ===========  ======
tt             25.88     63.4      0.0         314          32
ss_0v45_0c     25.92     80.1      0.2         3.7          2400
ff_0v55_70c    25.90     65.0      0.0         9900         2.0
=============  ========  ========  ==========  ===========  ======

The oscillation frequency and the closed-loop time constant now move
together, about 85 times down to ss_0v45_0c and 30 times up to
ff_0v55_70c, so every step run spans about the same number of periods.
