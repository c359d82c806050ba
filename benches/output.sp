* ---------------------------------------------------------------------------
* output.sp   d2s transfer, offset and duty-cycle response
* ---------------------------------------------------------------------------

.param period   = 3.3333u
.param edge     = 20n
.param duty     = 0
.param width_p  = {(0.5 - duty/2)*period - edge}
.param width_n  = {(0.5 + duty/2)*period - edge}

.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

vsupply  vdd      0        {vdd}
vd2s     vdd      vdd_d2s  0
vground  vss      0        0
vhalf    half     0        {vdd/2}

* ---------------------------------------------------------------------------
* Stimulus through 10 kohm, DC level plus 300 kHz square wave
* ---------------------------------------------------------------------------
* vcommon holds the DC level for the transfer runs and is set to 0 for the
* square waves. The pulse on ina is high while o2p is low.

vcommon  common   0        {vdd/2}
vpulsep  ina      common   dc 0  ac 1  pulse(0 {vdd} {period/4} {edge} {edge} {width_p} {period})
vpulsen  inb      common   dc 0  pulse(0 {vdd} {period/4} {edge} {edge} {width_n} {period})
xrp      ina      ina_g    vss   rppd  w=0.5u  l=20u
xrn      inb      inb_g    vss   rppd  w=0.5u  l=20u

* ---------------------------------------------------------------------------
* Stand-ins for the second-stage inverters
* ---------------------------------------------------------------------------

xsp_p    o2p  ina_g  vdd  vdd  sg13_lv_pmos  w=3u     l=0.13u
xsp_n    o2p  ina_g  vss  vss  sg13_lv_nmos  w=0.15u  l=0.5u
xsn_p    o2n  inb_g  vdd  vdd  sg13_lv_pmos  w=3u     l=0.13u
xsn_n    o2n  inb_g  vss  vss  sg13_lv_nmos  w=0.15u  l=0.5u

* ---------------------------------------------------------------------------
* Device under test, 10 pF sampling load and Cf
* ---------------------------------------------------------------------------

xdut     o2p  o2n  out  vdd_d2s  vss  d2s
xcl0     out  vss  cap_cmim  w=25.82u  l=25.82u
xcl1     out  vss  cap_cmim  w=25.82u  l=25.82u
xcl2     out  vss  cap_cmim  w=25.82u  l=25.82u
xcl3     out  vss  cap_cmim  w=25.82u  l=25.82u
xcl4     out  vss  cap_cmim  w=25.82u  l=25.82u
xcl5     out  vss  cap_cmim  w=25.82u  l=25.82u
xcl6     out  vss  cap_cmim  w=25.82u  l=25.82u
xcl7     out  vss  cap_cmim  w=25.82u  l=25.82u
xcl8     out  vss  cap_cmim  w=25.82u  l=25.82u
xcl9     out  vss  cap_cmim  w=25.82u  l=25.82u
xcf      out  vss  cap_cmim  w=25.82u  l=25.82u

* Second copy with out held at vdd/2, for the short-circuit transconductance
xheld    o2p  o2n  out_held  vdd  vss  d2s
vheld    out_held  half  0

.save v(out) v(o2p) v(o2n) v(half) v(xdut.x) i(vd2s) i(vheld)

.control

* ---------------------------------------------------------------------------
* Input level that puts o2p at vdd/2
* ---------------------------------------------------------------------------

dc vcommon 0.1 0.4 1m
meas dc common_mid when v(o2p)=v(half)
set level_mid = $&common_mid
alter vcommon dc = $level_mid

* ---------------------------------------------------------------------------
* Operating point with o2p equal to o2n
* ---------------------------------------------------------------------------

op
let out_offset_mv = 1000*(v(out) - v(half))
let i_d2s_na = 1e9*i(vd2s)
print out_offset_mv i_d2s_na

* ---------------------------------------------------------------------------
* Differential transfer, gain at out = vdd/2
* ---------------------------------------------------------------------------

dc vpulsep -4m 4m 20u
let vdiff = v(o2p) - v(o2n)
let a3 = deriv(v(out))/deriv(vdiff)
let gm3 = deriv(i(vheld))/deriv(vdiff)
meas dc a3_mid find a3 when v(out)=v(half)
meas dc gm3_mid find gm3 when v(out)=v(half)
let a3_db = 20*log10(abs(a3_mid))
let gm3_nav = 1e9*gm3_mid
let ro3_mohm = 1e-6*a3_mid/gm3_mid
print a3_db gm3_nav ro3_mohm

* ---------------------------------------------------------------------------
* Gain with o2p and o2n at the level that puts out at vdd/2
* ---------------------------------------------------------------------------
* The first transfer holds o2p at vdd/2, where the trip point of d2s may not
* be. This one shows how much of a low gain comes from that level alone.

dc vcommon 0.1 0.45 1m
meas dc common_trip when v(out)=v(half)
alter vcommon dc = common_trip
dc vpulsep -4m 4m 20u
let vdiff = v(o2p) - v(o2n)
let a3 = deriv(v(out))/deriv(vdiff)
meas dc a3_trip find a3 when v(out)=v(half)
let a3_trip_db = 20*log10(abs(a3_trip))
print a3_trip_db
alter vcommon dc = $level_mid

* ---------------------------------------------------------------------------
* Pole at x, from o2p to x
* ---------------------------------------------------------------------------

ac dec 20 100 1g
let hx = abs(v(xdut.x)/v(o2p))
let hx_corner = hx[0]/sqrt(2)
meas ac x_pole_hz when hx=hx_corner fall=1
let x_pole_khz = 1e-3*x_pole_hz
print x_pole_khz

* ---------------------------------------------------------------------------
* Square waves, equal duty cycles and +/-2 percent apart
* ---------------------------------------------------------------------------
* 150 periods settle the 11 pF load, the next 30 are averaged.

alterparam duty = 0
reset
alter vcommon dc = 0
tran 5n 600u 500u
meas tran out_avg avg v(out) from=500u to=600u
meas tran i_avg avg i(vd2s) from=500u to=600u
set out_equal = $&out_avg
set i_equal = $&i_avg

alterparam duty = 0.02
reset
alter vcommon dc = 0
tran 5n 600u 500u
meas tran out_avg avg v(out) from=500u to=600u
meas tran o2p_avg avg v(o2p) from=500u to=600u
meas tran o2n_avg avg v(o2n) from=500u to=600u
set out_wide = $&out_avg
set o2p_wide = $&o2p_avg
set o2n_wide = $&o2n_avg

alterparam duty = -0.02
reset
alter vcommon dc = 0
tran 5n 600u 500u
meas tran out_avg avg v(out) from=500u to=600u
meas tran o2p_avg avg v(o2p) from=500u to=600u
meas tran o2n_avg avg v(o2n) from=500u to=600u
set out_narrow = $&out_avg
set o2p_narrow = $&o2p_avg
set o2n_narrow = $&o2n_avg

let i_d2s_square_na = 1e9*$i_equal
let out_square_mv = 1000*($out_equal - v(half)[0])
let out_duty_slope_mv_pct = 1000*($out_wide - $out_narrow)/4
let a3_square_db = 20*log10(abs(($out_wide - $out_narrow)/($o2p_wide - $o2n_wide - $o2p_narrow + $o2n_narrow)))
print i_d2s_square_na out_square_mv out_duty_slope_mv_pct a3_square_db
.endc

.end
