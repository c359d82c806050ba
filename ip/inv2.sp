* ---------------------------------------------------------------------------
* inv2.sp   second-stage inverters
* ---------------------------------------------------------------------------

.subckt inv2 o1p o1n o2p o2n vdd vss

* ---------------------------------------------------------------------------
* Inverters
* ---------------------------------------------------------------------------
* Ten times the C-element devices in W at the same L, so the second stage
* carries about ten times the first-stage current and o1 turns within a
* small share of its swing. Short devices keep it in step over the corners.

xmpp  o2p  o1p  vdd  vdd  sg13_lv_pmos  w=2.2u  l=0.13u  $ ten times MP1
xmnp  o2p  o1p  vss  vss  sg13_lv_nmos  w=3u    l=0.13u  $ ten times MN1, trip follows the C-element
xmpn  o2n  o1n  vdd  vdd  sg13_lv_pmos  w=2.2u  l=0.13u  $ ten times MP1
xmnn  o2n  o1n  vss  vss  sg13_lv_nmos  w=3u    l=0.13u  $ ten times MN1

* ---------------------------------------------------------------------------
* C_MUL
* ---------------------------------------------------------------------------

xcmulp  o2p  vss  cap_cmim  w=12u    l=12u     $ C_MUL, 216 fF, about six times C_M
xcmuln  o2n  vss  cap_cmim  w=12u    l=12u     $ C_MUL, 216 fF, about six times C_M

.ends inv2
