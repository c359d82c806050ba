* narrow-device current sweep
* ---------------------------------------------------------------------------
* narrow.sp   W = 0.15 um drain current against length, tt and 27 C
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 27

.param vds_bias = 0.25

* NMOS, gate swept, drain at vds_bias
vgn  gn  0  0
vn1  dn1  0  {vds_bias}
vn2  dn2  0  {vds_bias}
vn3  dn3  0  {vds_bias}
vn4  dn4  0  {vds_bias}
vn5  dn5  0  {vds_bias}
vn6  dn6  0  {vds_bias}
vn7  dn7  0  {vds_bias}
vn8  dn8  0  {vds_bias}
vn9  dn9  0  {vds_bias}
vn10  dn10  0  {vds_bias}
vn11  dn11  0  {vds_bias}
xn1  dn1  gn  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
xn2  dn2  gn  0  0  sg13_lv_nmos  w=0.15u  l=1u
xn3  dn3  gn  0  0  sg13_lv_nmos  w=0.15u  l=2u
xn4  dn4  gn  0  0  sg13_lv_nmos  w=0.15u  l=4u
xn5  dn5  gn  0  0  sg13_lv_nmos  w=0.15u  l=8u
xn6  dn6  gn  0  0  sg13_lv_nmos  w=0.15u  l=13u
xn7  dn7  gn  0  0  sg13_lv_nmos  w=0.15u  l=26u
xn8  dn8  gn  0  0  sg13_lv_nmos  w=0.15u  l=40u
xn9  dn9  gn  0  0  sg13_lv_nmos  w=0.15u  l=80u
xn10  dn10  gn  0  0  sg13_lv_nmos  w=0.15u  l=160u
xn11  dn11  gn  0  0  sg13_lv_nmos  w=0.15u  l=320u

* PMOS, source and bulk on ground, gate and drain negative
vgp  gp  0  0
vp1  dp1  0  {-vds_bias}
vp2  dp2  0  {-vds_bias}
vp3  dp3  0  {-vds_bias}
vp4  dp4  0  {-vds_bias}
vp5  dp5  0  {-vds_bias}
vp6  dp6  0  {-vds_bias}
vp7  dp7  0  {-vds_bias}
vp8  dp8  0  {-vds_bias}
vp9  dp9  0  {-vds_bias}
vp10  dp10  0  {-vds_bias}
vp11  dp11  0  {-vds_bias}
xp1  dp1  gp  0  0  sg13_lv_pmos  w=0.15u  l=0.13u
xp2  dp2  gp  0  0  sg13_lv_pmos  w=0.15u  l=1u
xp3  dp3  gp  0  0  sg13_lv_pmos  w=0.15u  l=2u
xp4  dp4  gp  0  0  sg13_lv_pmos  w=0.15u  l=4u
xp5  dp5  gp  0  0  sg13_lv_pmos  w=0.15u  l=8u
xp6  dp6  gp  0  0  sg13_lv_pmos  w=0.15u  l=13u
xp7  dp7  gp  0  0  sg13_lv_pmos  w=0.15u  l=26u
xp8  dp8  gp  0  0  sg13_lv_pmos  w=0.15u  l=40u
xp9  dp9  gp  0  0  sg13_lv_pmos  w=0.15u  l=80u
xp10  dp10  gp  0  0  sg13_lv_pmos  w=0.15u  l=160u
xp11  dp11  gp  0  0  sg13_lv_pmos  w=0.15u  l=320u

.control
set wr_singlescale
set wr_vecnames
dc vgn 0 0.55 0.005
wrdata narrow_n.dat i(vn1) i(vn2) i(vn3) i(vn4) i(vn5) i(vn6) i(vn7) i(vn8) i(vn9) i(vn10) i(vn11)
dc vgp 0 -0.55 -0.005
wrdata narrow_p.dat i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vp7) i(vp8) i(vp9) i(vp10) i(vp11)
.endc
.end
