* ---------------------------------------------------------------------------
* d2s.sp   inverter-only differential to single-ended output stage
* ---------------------------------------------------------------------------

.subckt d2s o2p o2n out vdd vss

* ---------------------------------------------------------------------------
* Unit inverter
* ---------------------------------------------------------------------------
* Every inverter is four minimum-length PMOS over four minimum-length NMOS
* in series, biased at its trip point in weak inversion. Long single
* devices were tried first and do not track: a 160 um sg13_lv_nmos moves
* only 0.17 to 2.8 times from tt over the corners, where the C-element's
* 0.13 um devices move 0.005 to 60 times. The stack raises the output
* resistance (gain near 30) at the current of the short devices. The four
* inverters are equal, so o2p and o2n see the same gate load.
*
* Their width sets Gm3 and with it the loop crossover against the
* oscillation. Slow devices at 0.55 V and 0 C put the fewest oscillation
* periods in one closed-loop time constant; at this width the oscillation
* there is 29 times the closed-loop bandwidth and the 2 mV step overshoots
* about 8 %. Wider devices overshoot more there, and a 16 mV overload
* leaves a limit cycle (doc/notes/closed-loop-damping.rst).

* ---------------------------------------------------------------------------
* INV1B into diode-connected INV2B: x is o2p inverted
* ---------------------------------------------------------------------------

xp1b1  p1b1  o2p  vdd   vdd  sg13_lv_pmos  w=0.23u   l=0.13u  $ trip at the o2 level
xp1b2  p1b2  o2p  p1b1  vdd  sg13_lv_pmos  w=0.23u   l=0.13u
xp1b3  p1b3  o2p  p1b2  vdd  sg13_lv_pmos  w=0.23u   l=0.13u
xp1b4  x     o2p  p1b3  vdd  sg13_lv_pmos  w=0.23u   l=0.13u
xn1b1  n1b1  o2p  vss   vss  sg13_lv_nmos  w=0.65u   l=0.13u  $ sets Gm3 and the loop crossover, see above
xn1b2  n1b2  o2p  n1b1  vss  sg13_lv_nmos  w=0.65u   l=0.13u
xn1b3  n1b3  o2p  n1b2  vss  sg13_lv_nmos  w=0.65u   l=0.13u
xn1b4  x     o2p  n1b3  vss  sg13_lv_nmos  w=0.65u   l=0.13u

xp2b1  p2b1  x    vdd   vdd  sg13_lv_pmos  w=0.23u   l=0.13u  $ equal to INV1B, buffer gain -1
xp2b2  p2b2  x    p2b1  vdd  sg13_lv_pmos  w=0.23u   l=0.13u
xp2b3  p2b3  x    p2b2  vdd  sg13_lv_pmos  w=0.23u   l=0.13u
xp2b4  x     x    p2b3  vdd  sg13_lv_pmos  w=0.23u   l=0.13u
xn2b1  n2b1  x    vss   vss  sg13_lv_nmos  w=0.65u   l=0.13u  $ equal to INV1B
xn2b2  n2b2  x    n2b1  vss  sg13_lv_nmos  w=0.65u   l=0.13u
xn2b3  n2b3  x    n2b2  vss  sg13_lv_nmos  w=0.65u   l=0.13u
xn2b4  x     x    n2b3  vss  sg13_lv_nmos  w=0.65u   l=0.13u

* ---------------------------------------------------------------------------
* INV3B and INV1A drive out
* ---------------------------------------------------------------------------

xp3b1  p3b1  x    vdd   vdd  sg13_lv_pmos  w=0.23u   l=0.13u  $ equal to INV1B
xp3b2  p3b2  x    p3b1  vdd  sg13_lv_pmos  w=0.23u   l=0.13u
xp3b3  p3b3  x    p3b2  vdd  sg13_lv_pmos  w=0.23u   l=0.13u
xp3b4  out   x    p3b3  vdd  sg13_lv_pmos  w=0.23u   l=0.13u
xn3b1  n3b1  x    vss   vss  sg13_lv_nmos  w=0.65u   l=0.13u  $ equal to INV1B
xn3b2  n3b2  x    n3b1  vss  sg13_lv_nmos  w=0.65u   l=0.13u
xn3b3  n3b3  x    n3b2  vss  sg13_lv_nmos  w=0.65u   l=0.13u
xn3b4  out   x    n3b3  vss  sg13_lv_nmos  w=0.65u   l=0.13u

xp1a1  p1a1  o2n  vdd   vdd  sg13_lv_pmos  w=0.23u   l=0.13u  $ equal to INV1B
xp1a2  p1a2  o2n  p1a1  vdd  sg13_lv_pmos  w=0.23u   l=0.13u
xp1a3  p1a3  o2n  p1a2  vdd  sg13_lv_pmos  w=0.23u   l=0.13u
xp1a4  out   o2n  p1a3  vdd  sg13_lv_pmos  w=0.23u   l=0.13u
xn1a1  n1a1  o2n  vss   vss  sg13_lv_nmos  w=0.65u   l=0.13u  $ equal to INV1B
xn1a2  n1a2  o2n  n1a1  vss  sg13_lv_nmos  w=0.65u   l=0.13u
xn1a3  n1a3  o2n  n1a2  vss  sg13_lv_nmos  w=0.65u   l=0.13u
xn1a4  out   o2n  n1a3  vss  sg13_lv_nmos  w=0.65u   l=0.13u

.ends d2s
