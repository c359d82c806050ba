* ---------------------------------------------------------------------------
* cmx.sp   NOR/NAND common-mode extractor
* ---------------------------------------------------------------------------

.subckt cmx o2p o2n vcm vdd vss

* ---------------------------------------------------------------------------
* NOR and NAND of o2p and o2n
* ---------------------------------------------------------------------------
* Both gates trip near vdd/2 when o2p and o2n move together.

xmnor1   nor1   o2p  vdd    vdd  sg13_lv_pmos  w=0.8u  l=0.13u  $ series pair, twice the inverter PMOS
xmnor2   nor    o2n  nor1   vdd  sg13_lv_pmos  w=0.8u  l=0.13u  $ series pair, twice the inverter PMOS
xmnor3   nor    o2p  vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u  $ parallel pair, minimum current
xmnor4   nor    o2n  vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u  $ parallel pair, minimum current

xmnand1  nand   o2p  vdd    vdd  sg13_lv_pmos  w=0.2u  l=0.13u  $ parallel pair, minimum current
xmnand2  nand   o2n  vdd    vdd  sg13_lv_pmos  w=0.2u  l=0.13u  $ parallel pair, minimum current
xmnand3  nand   o2p  nand1  vss  sg13_lv_nmos  w=1.2u  l=0.13u  $ series pair, twice the inverter NMOS
xmnand4  nand1  o2n  vss    vss  sg13_lv_nmos  w=1.2u  l=0.13u  $ series pair, twice the inverter NMOS

* ---------------------------------------------------------------------------
* Inverters after NOR and NAND
* ---------------------------------------------------------------------------
* Without them the loop through vcm turns positive and vcm latches at a rail.

xmupp    up     nor   vdd  vdd  sg13_lv_pmos  w=0.4u  l=0.13u
xmupn    up     nor   vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u
xmdownp  down   nand  vdd  vdd  sg13_lv_pmos  w=0.4u  l=0.13u
xmdownn  down   nand  vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u

* ---------------------------------------------------------------------------
* vcm drivers
* ---------------------------------------------------------------------------
* Short devices and no added capacitance on vcm keep the extractor delay a
* small share of the period at every corner. Its rail-to-rail gates speed
* up less from tt to ff_0v55_70c than the weak-inversion stages do, and a
* slow vcm edge there let o1 and o2 swing rail to rail.

xmpcm  vcm  up    vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  $ MPCM, short for a fast edge
xmncm  vcm  down  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ MNCM, short for a fast edge

.ends cmx
