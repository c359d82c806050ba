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
* MPCM and MNCM are long devices driven rail to rail, and they slew C_CM.
* That part of the period spreads far less over the corners than the
* subthreshold C-element current, which keeps ff_0v55_70c under 5 MHz.

xmpcm  vcm  up    vdd  vdd  sg13_lv_pmos  w=0.3u   l=2u     $ MPCM, 200 nA at tt
xmncm  vcm  down  vss  vss  sg13_lv_nmos  w=0.15u  l=8u     $ MNCM, 300 nA at tt
xccm   vcm  vss   cap_cmim  w=5u  l=5u                      $ C_CM, 38 fF, sets tau_cm

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
* nor1 and nand1 are shared diffusion and get none.

xcwnor   nor   vss  cap_cmim  w=1.14u  l=1.14u   $ wire estimate, 2 fF
xcwnand  nand  vss  cap_cmim  w=1.14u  l=1.14u   $ wire estimate, 2 fF
xcwup    up    vss  cap_cmim  w=1.14u  l=1.14u   $ wire estimate, 2 fF
xcwdown  down  vss  cap_cmim  w=1.14u  l=1.14u   $ wire estimate, 2 fF

.ends cmx
