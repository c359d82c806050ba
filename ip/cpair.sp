* ---------------------------------------------------------------------------
* cpair.sp   Muller C-element input pair
* ---------------------------------------------------------------------------

.subckt cpair inp inn vcm o1p o1n vdd vss

* ---------------------------------------------------------------------------
* C-element on inp
* ---------------------------------------------------------------------------

xmp1p  mpp  inp  vdd  vdd  sg13_lv_pmos  w=0.22u  l=0.13u  $ MP1, W bounded by gate current
xmp2p  o1p  vcm  mpp  vdd  sg13_lv_pmos  w=0.22u  l=0.13u  $ MP2, equal to MP1
xmn2p  o1p  vcm  mnp  vss  sg13_lv_nmos  w=0.3u   l=0.13u  $ MN2, equal to MN1
xmn1p  mnp  inp  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u  $ MN1, matches MP1 current at all corners
xcmp   o1p  vss  cap_cmim  w=3.5u  l=3.5u  $ C_M, 18.9 fF, with 33 fF of drawn wiring; larger lifts ss overshoot, smaller loses ff gain
xmcp   vss  inp  vss  vss  sg13_lv_pmos  w=0.23u  l=0.13u  $ gate-current balance, see below

* ---------------------------------------------------------------------------
* C-element on inn
* ---------------------------------------------------------------------------

xmp1n  mpn  inn  vdd  vdd  sg13_lv_pmos  w=0.22u  l=0.13u  $ MP1, W bounded by gate current
xmp2n  o1n  vcm  mpn  vdd  sg13_lv_pmos  w=0.22u  l=0.13u  $ MP2, equal to MP1
xmn2n  o1n  vcm  mnn  vss  sg13_lv_nmos  w=0.3u   l=0.13u  $ MN2, equal to MN1
xmn1n  mnn  inn  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u  $ MN1, matches MP1 current at all corners
xcmn   o1n  vss  cap_cmim  w=3.5u  l=3.5u  $ C_M, 18.9 fF, as xcmp
xmcn   vss  inn  vss  vss  sg13_lv_pmos  w=0.23u  l=0.13u  $ gate-current balance, as xmcp

* ---------------------------------------------------------------------------
* Gate-current balance
* ---------------------------------------------------------------------------
* MP1 drives its gate current into the summing node (41 fA at tt), and the
* node has teraohms to its return, so it would sit 100 mV high. xmcp/xmcn is
* a PMOS in its own well at vss. It draws the same tunnelling current out of
* the node, and the node settles where the two meet, at mid-supply. Within
* 5 % over tt, ss and ff, its width is MP1's gate current less MN1's over
* the current of a 1 um PMOS biased the other way.

* ---------------------------------------------------------------------------
* First-stage loads
* ---------------------------------------------------------------------------
* The cascoded C-element alone gives o1 teraohms, which puts a second pole
* near the output pole and the loop rings. A diode-connected inverter of
* seven stacked minimum devices on each output sets R_O1 near 100 Mohm
* (first-stage gain about 6, pole near 40 kHz at tt). Short devices keep
* its current in step with the C-element over the corners.

xlpp1  lpp1  o1p  vdd   vdd  sg13_lv_pmos  w=0.27u  l=0.13u  $ load, balanced with the NMOS at vdd/2
xlpp2  lpp2  o1p  lpp1  vdd  sg13_lv_pmos  w=0.27u  l=0.13u
xlpp3  lpp3  o1p  lpp2  vdd  sg13_lv_pmos  w=0.27u  l=0.13u
xlpp4  lpp4  o1p  lpp3  vdd  sg13_lv_pmos  w=0.27u  l=0.13u
xlpp5  lpp5  o1p  lpp4  vdd  sg13_lv_pmos  w=0.27u  l=0.13u
xlpp6  lpp6  o1p  lpp5  vdd  sg13_lv_pmos  w=0.27u  l=0.13u
xlpp7  o1p   o1p  lpp6  vdd  sg13_lv_pmos  w=0.27u  l=0.13u
xlnp1  lnp1  o1p  vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ load, narrowest, seven in series
xlnp2  lnp2  o1p  lnp1  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xlnp3  lnp3  o1p  lnp2  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xlnp4  lnp4  o1p  lnp3  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xlnp5  lnp5  o1p  lnp4  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xlnp6  lnp6  o1p  lnp5  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xlnp7  o1p   o1p  lnp6  vss  sg13_lv_nmos  w=0.15u  l=0.13u

xlpn1  lpn1  o1n  vdd   vdd  sg13_lv_pmos  w=0.27u  l=0.13u  $ load, as on o1p
xlpn2  lpn2  o1n  lpn1  vdd  sg13_lv_pmos  w=0.27u  l=0.13u
xlpn3  lpn3  o1n  lpn2  vdd  sg13_lv_pmos  w=0.27u  l=0.13u
xlpn4  lpn4  o1n  lpn3  vdd  sg13_lv_pmos  w=0.27u  l=0.13u
xlpn5  lpn5  o1n  lpn4  vdd  sg13_lv_pmos  w=0.27u  l=0.13u
xlpn6  lpn6  o1n  lpn5  vdd  sg13_lv_pmos  w=0.27u  l=0.13u
xlpn7  o1n   o1n  lpn6  vdd  sg13_lv_pmos  w=0.27u  l=0.13u
xlnn1  lnn1  o1n  vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ load, as on o1p
xlnn2  lnn2  o1n  lnn1  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xlnn3  lnn3  o1n  lnn2  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xlnn4  lnn4  o1n  lnn3  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xlnn5  lnn5  o1n  lnn4  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xlnn6  lnn6  o1n  lnn5  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xlnn7  o1n   o1n  lnn6  vss  sg13_lv_nmos  w=0.15u  l=0.13u

.ends cpair
