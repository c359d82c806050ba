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
xcmp   o1p  vss  cap_cmim  w=5u  l=5u                      $ C_M, 38 fF, sets the period

* ---------------------------------------------------------------------------
* C-element on inn
* ---------------------------------------------------------------------------

xmp1n  mpn  inn  vdd  vdd  sg13_lv_pmos  w=0.22u  l=0.13u  $ MP1, W bounded by gate current
xmp2n  o1n  vcm  mpn  vdd  sg13_lv_pmos  w=0.22u  l=0.13u  $ MP2, equal to MP1
xmn2n  o1n  vcm  mnn  vss  sg13_lv_nmos  w=0.3u   l=0.13u  $ MN2, equal to MN1
xmn1n  mnn  inn  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u  $ MN1, matches MP1 current at all corners
xcmn   o1n  vss  cap_cmim  w=5u  l=5u                      $ C_M, 38 fF, sets the period

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
* The stack nodes mpp, mnp, mpn and mnn are shared diffusion and get none.

xcwo1p  o1p  vss  cap_cmim  w=1.14u  l=1.14u   $ wire estimate, 2 fF
xcwo1n  o1n  vss  cap_cmim  w=1.14u  l=1.14u   $ wire estimate, 2 fF

.ends cpair
