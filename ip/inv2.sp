* ---------------------------------------------------------------------------
* inv2.sp   second-stage inverters
* ---------------------------------------------------------------------------

.subckt inv2 o1p o1n o2p o2n vdd vss

* ---------------------------------------------------------------------------
* Inverters
* ---------------------------------------------------------------------------
* Same devices as the input pair, so the trip point tracks the mean of o1
* over the corners.

xmpp  o2p  o1p  vdd  vdd  sg13_lv_pmos  w=0.22u  l=0.13u  $ equal to MP1
xmnp  o2p  o1p  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u  $ equal to MN1, trip near vdd/2
xmpn  o2n  o1n  vdd  vdd  sg13_lv_pmos  w=0.22u  l=0.13u  $ equal to MP1
xmnn  o2n  o1n  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u  $ equal to MN1, trip near vdd/2

* ---------------------------------------------------------------------------
* C_MUL and wire estimates
* ---------------------------------------------------------------------------

xcmulp  o2p  vss  cap_cmim  w=3u     l=3u      $ C_MUL, 14 fF, sets tau_inv
xcmuln  o2n  vss  cap_cmim  w=3u     l=3u      $ C_MUL, 14 fF, sets tau_inv
xcwo2p  o2p  vss  cap_cmim  w=1.14u  l=1.14u   $ wire estimate, 2 fF
xcwo2n  o2n  vss  cap_cmim  w=1.14u  l=1.14u   $ wire estimate, 2 fF

.ends inv2
