* ---------------------------------------------------------------------------
* mos.sp   sg13_lv gm/ID sweep at tt and 27 C
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 27

.param vds_bias = 0.25
.param vds_step = 0.005

* ---------------------------------------------------------------------------
* NMOS, W = 1 um, one drain source per length
* ---------------------------------------------------------------------------

vgn  gn   0  0
vn1  dn1  0  {vds_bias}
vn2  dn2  0  {vds_bias}
vn3  dn3  0  {vds_bias}
vn4  dn4  0  {vds_bias}
vn5  dn5  0  {vds_bias}
xn1  dn1  gn  0  0  sg13_lv_nmos  w=1u  l=0.13u
xn2  dn2  gn  0  0  sg13_lv_nmos  w=1u  l=0.5u
xn3  dn3  gn  0  0  sg13_lv_nmos  w=1u  l=1u
xn4  dn4  gn  0  0  sg13_lv_nmos  w=1u  l=2u
xn5  dn5  gn  0  0  sg13_lv_nmos  w=1u  l=5u

* ---------------------------------------------------------------------------
* PMOS, W = 1 um, source and bulk on ground, gate and drain negative
* ---------------------------------------------------------------------------

vgp  gp   0  0
vp1  dp1  0  {-vds_bias}
vp2  dp2  0  {-vds_bias}
vp3  dp3  0  {-vds_bias}
vp4  dp4  0  {-vds_bias}
vp5  dp5  0  {-vds_bias}
xp1  dp1  gp  0  0  sg13_lv_pmos  w=1u  l=0.13u
xp2  dp2  gp  0  0  sg13_lv_pmos  w=1u  l=0.5u
xp3  dp3  gp  0  0  sg13_lv_pmos  w=1u  l=1u
xp4  dp4  gp  0  0  sg13_lv_pmos  w=1u  l=2u
xp5  dp5  gp  0  0  sg13_lv_pmos  w=1u  l=5u

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* drain current at the bias point and one step above it, for gds
dc vgn 0 0.55 0.005
wrdata nmos_lo.dat i(vn1) i(vn2) i(vn3) i(vn4) i(vn5)
alter vn1 dc = 0.255
alter vn2 dc = 0.255
alter vn3 dc = 0.255
alter vn4 dc = 0.255
alter vn5 dc = 0.255
dc vgn 0 0.55 0.005
wrdata nmos_hi.dat i(vn1) i(vn2) i(vn3) i(vn4) i(vn5)

dc vgp 0 -0.55 -0.005
wrdata pmos_lo.dat i(vp1) i(vp2) i(vp3) i(vp4) i(vp5)
alter vp1 dc = -0.255
alter vp2 dc = -0.255
alter vp3 dc = -0.255
alter vp4 dc = -0.255
alter vp5 dc = -0.255
dc vgp 0 -0.55 -0.005
wrdata pmos_hi.dat i(vp1) i(vp2) i(vp3) i(vp4) i(vp5)
.endc

.end
