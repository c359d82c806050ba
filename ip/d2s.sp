* ---------------------------------------------------------------------------
* d2s.sp   inverter-only differential to single-ended output stage
* ---------------------------------------------------------------------------

.subckt d2s o2p o2n out vdd vss

* ---------------------------------------------------------------------------
* INV1B into diode-connected INV2B: x is o2p inverted
* ---------------------------------------------------------------------------
* o2p and o2n switch nearly rail to rail, with the signal in the time skew
* between them, so every inverter here is balanced at full gate drive
* (|Vgs| = vdd), where the sg13_lv_pmos carries about 8 times less than the
* NMOS of equal W/L, and not at mid-supply.

xp1b  x    o2p  vdd  vdd  sg13_lv_pmos  w=0.15u  l=12u    $ on current equal to xn1b, 19 nA at tt
xn1b  x    o2p  vss  vss  sg13_lv_nmos  w=0.15u  l=160u   $ narrowest, long to keep x cheap
xp2b  x    x    vdd  vdd  sg13_lv_pmos  w=0.15u  l=12u    $ equal to INV1B, buffer gain -1
xn2b  x    x    vss  vss  sg13_lv_nmos  w=0.15u  l=160u   $ equal to INV1B

* ---------------------------------------------------------------------------
* INV3B and INV1A drive out
* ---------------------------------------------------------------------------
* Half the on current of the buffer (10 nA at tt) sets the loop crossover
* well below the first-stage pole. Twice that gave 26 % step overshoot.

xp3b  out  x    vdd  vdd  sg13_lv_pmos  w=0.15u  l=23u    $ on current equal to xn3b
xn3b  out  x    vss  vss  sg13_lv_nmos  w=0.15u  l=320u   $ sets Gm3 and GBW into 11 pF
xp1a  out  o2n  vdd  vdd  sg13_lv_pmos  w=0.15u  l=23u    $ equal to INV3B
xn1a  out  o2n  vss  vss  sg13_lv_nmos  w=0.15u  l=320u   $ equal to INV3B

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------

xcwx    x    vss  cap_cmim  w=1.14u  l=1.14u   $ wire estimate, 2 fF
xcwout  out  vss  cap_cmim  w=1.14u  l=1.14u   $ wire estimate, 2 fF

.ends d2s
