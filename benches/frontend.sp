* frontend testbench: cpair, inv2 and cmx with stand-in d2s loads
* ---------------------------------------------------------------------------
* frontend.sp   front-end oscillation, currents and gain
* ---------------------------------------------------------------------------

.param step1  = 1
.param step2  = 2
.param edge   = 1n
.param dvin   = 0

.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies, one probe for each block
* ---------------------------------------------------------------------------

vsupply  vdd  0          {vdd}
vcpair   vdd  vdd_cpair  0
vinv2    vdd  vdd_inv2   0
vcmx     vdd  vdd_cmx    0

* ---------------------------------------------------------------------------
* Input bias at the C-element trip point
* ---------------------------------------------------------------------------
* One copy of the C-element stack, gates on its own output, as each vmid copy
* in fbnet. At sf the trip point sits near 276 mV against vdd/2 = 225 mV at
* 0.45 V, outside the input window of the pair, so a bias at vdd/2 stopped
* the oscillation there.

xtripp1  tripp  trip  vdd    vdd  sg13_lv_pmos  w=0.22u  l=0.13u
xtripp2  trip   0     tripp  vdd  sg13_lv_pmos  w=0.22u  l=0.13u
xtripn2  trip   vdd   tripn  0    sg13_lv_nmos  w=0.3u   l=0.13u
xtripn1  tripn  trip  0      0    sg13_lv_nmos  w=0.3u   l=0.13u
ebias    bias   0     trip   0    1

* ---------------------------------------------------------------------------
* Differential input through 100 kohm and 1 pF
* ---------------------------------------------------------------------------
* The input is 0 until step1, +dvin until step2 and -dvin after that. The
* edges are tanh shapes with no breakpoints, and the 1 pF on each input
* keeps the node smooth. A PWL step and a bare 100 kohm both stopped the
* ss_0v45_0c run with 'timestep too small' at inp.

bsrcp  srcp  0  v = v(bias) + dvin/4*(tanh((time - step1)/edge) - 2*tanh((time - step2)/edge) - 1)
bsrcn  srcn  0  v = v(bias) - dvin/4*(tanh((time - step1)/edge) - 2*tanh((time - step2)/edge) - 1)
xrinp  srcp  inp  0  rppd  w=0.5u  l=194u
xrinn  srcn  inn  0  rppd  w=0.5u  l=194u
xcinp  inp   0    cap_cmim  w=25.82u  l=25.82u
xcinn  inn   0    cap_cmim  w=25.82u  l=25.82u

* ---------------------------------------------------------------------------
* Front end
* ---------------------------------------------------------------------------

xcpair  inp  inn  vcm  o1p  o1n  vdd_cpair  0  cpair
xinv2   o1p  o1n  o2p  o2n       vdd_inv2   0  inv2
xcmx    o2p  o2n  vcm            vdd_cmx    0  cmx

* ---------------------------------------------------------------------------
* Stand-ins for the d2s inputs
* ---------------------------------------------------------------------------

xlpp  lp  o2p  vdd  vdd  sg13_lv_pmos  w=4u    l=2u
xlpn  lp  o2p  0    0    sg13_lv_nmos  w=0.5u  l=2u
xlnp  ln  o2n  vdd  vdd  sg13_lv_pmos  w=4u    l=2u
xlnn  ln  o2n  0    0    sg13_lv_nmos  w=0.5u  l=2u
xclp  lp  0    cap_cmim  w=1.14u  l=1.14u
xcln  ln  0    cap_cmim  w=1.14u  l=1.14u

* ---------------------------------------------------------------------------
* Gate current, a second pair held at DC
* ---------------------------------------------------------------------------
* Its inputs and vcm sit at the trip point, and each input is fed through its own
* 0 V probe, which carries the net MN1 plus MP1 gate current. Every run
* starts with uic, because the operating point of the oscillating loop
* fails at ss_0v45_0c and the gmin it leaves behind adds 0.4 pA here.

vmid   mid   0     {vdd/2}
vigp   bias  gatp  0
vign   bias  gatn  0
xgate  gatp  gatn  bias  gop  gon  vdd  0  cpair

.control
set noaskquit

save v(vcm) v(o1p) v(o1n) v(o2p) v(o2n) v(mid) v(bias) i(vcpair) i(vinv2) i(vcmx) i(vigp) i(vign)

* ---------------------------------------------------------------------------
* Period from a short free-running pass
* ---------------------------------------------------------------------------
* The span grows eightfold until at least 8 rising vcm crossings are seen,
* so the slow corner costs a few passes of a few periods each.

set span = 20e-6
set pass = 0
while $pass < 4
  let probe_step = $span/2000
  set probe_step = "$&probe_step"
  tran $probe_step $span 0 $probe_step uic
  let half = v(mid)[0]
  set vh = "$&half"
  let dx = v(vcm) - $vh
  let n = length(dx)
  let lo = dx[0,n-2]
  let hi = dx[1,n-1]
  let up = (lo lt 0) * (hi ge 0)
  let rises = mean(up)*length(up)
  if rises ge 8
    break
  end
  let next = $span*8
  set span = "$&next"
  let next = $pass + 1
  set pass = "$&next"
end
let last = floor(rises)
meas tran tfirst when v(vcm)=$vh rise=3
meas tran tlast when v(vcm)=$vh rise=$&last
let period = (tlast - tfirst)/(last - 3)
set period = "$&period"

* ---------------------------------------------------------------------------
* Step run, 40 periods on each input level
* ---------------------------------------------------------------------------

let dvin = 0.4e-3
let t1 = 40*$period
let t2 = 80*$period
let tend = 120*$period
let tstep = $period/100
let tmax = $period/200
alterparam step1 = $&t1
alterparam step2 = $&t2
alterparam edge = $period
alterparam dvin = $&dvin
set dvin = "$&dvin"
set t1 = "$&t1"
set t2 = "$&t2"
set tend = "$&tend"
set tstep = "$&tstep"
set tmax = "$&tmax"
reset
tran $tstep $tend 0 $tmax uic

* ---------------------------------------------------------------------------
* Averages over 10 whole periods late in each level
* ---------------------------------------------------------------------------

let w0 = $t1 - 15*$period
let wp = $t2 - 15*$period
let wn = $tend - 15*$period

meas tran a0 when v(vcm)=$vh rise=1 td=$&w0
meas tran b0 when v(vcm)=$vh rise=11 td=$&w0
meas tran ap when v(vcm)=$vh rise=1 td=$&wp
meas tran bp when v(vcm)=$vh rise=11 td=$&wp
meas tran an when v(vcm)=$vh rise=1 td=$&wn
meas tran bn when v(vcm)=$vh rise=11 td=$&wn

meas tran igp avg i(vigp) from=$&a0 to=$&b0
meas tran ign avg i(vign) from=$&a0 to=$&b0
meas tran icp avg i(vcpair) from=$&a0 to=$&b0
meas tran iiv avg i(vinv2) from=$&a0 to=$&b0
meas tran icx avg i(vcmx) from=$&a0 to=$&b0
meas tran o1p_mean avg v(o1p) from=$&a0 to=$&b0
meas tran o2p_mean avg v(o2p) from=$&a0 to=$&b0
meas tran o2n_mean avg v(o2n) from=$&a0 to=$&b0
meas tran vcm_mean avg v(vcm) from=$&a0 to=$&b0
meas tran bias_mean avg v(bias) from=$&a0 to=$&b0
meas tran o2p_low min v(o2p) from=$&a0 to=$&b0
meas tran o2p_high max v(o2p) from=$&a0 to=$&b0
meas tran o1p_low min v(o1p) from=$&a0 to=$&b0
meas tran o1p_high max v(o1p) from=$&a0 to=$&b0
let o2d = v(o2p) - v(o2n)
meas tran d0 avg o2d from=$&a0 to=$&b0
meas tran dp avg o2d from=$&ap to=$&bp
meas tran dn avg o2d from=$&an to=$&bn

let ig_inp_pa = igp*1e12
let ig_inn_pa = ign*1e12
let fosc_khz = 10/(b0 - a0)/1e3
let fosc_pos_khz = 10/(bp - ap)/1e3
let i_cpair_na = icp*1e9
let i_inv2_na = iiv*1e9
let i_cmx_na = icx*1e9
let i_front_na = i_cpair_na + i_inv2_na + i_cmx_na
let o1p_mean_v = o1p_mean
let o2p_mean_v = o2p_mean
let o2_offset_mv = d0*1e3
let bias_mv = bias_mean*1e3
let o1p_swing_v = o1p_high - o1p_low
let o2p_swing_v = o2p_high - o2p_low
let gain12_db = 20*log10(abs(dp - dn)/(2*$dvin))
let periods = $tend/$period

print ig_inp_pa ig_inn_pa
print fosc_khz fosc_pos_khz i_cpair_na i_inv2_na i_cmx_na i_front_na
print o1p_mean_v o2p_mean_v o1p_swing_v o2p_swing_v o2_offset_mv gain12_db periods
print bias_mv
.endc

.end
