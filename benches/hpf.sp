hpf testbench, feedback network with the C-element pair attached
* ---------------------------------------------------------------------------
* hpf.sp   pseudo-resistance and high-pass corner of fbnet
* ---------------------------------------------------------------------------
* The summing nodes sit behind teraohms, where the DC operating point does not
* converge, so the DC point is reached by a transient with long steps.

.param tsettle = 1e6
.param tstep   = 2e4
.param trise   = 1
.param dv      = 10m

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

xfb  inp inn sump sumn out vdd 0 fbnet
xcp  sump sumn vcm o1p o1n vdd 0 cpair

* ---------------------------------------------------------------------------
* Supplies and holds
* ---------------------------------------------------------------------------
* out is returned to vmid by a follower source. vout steps out by +dv and -dv. vinp moves sump by
* the same step through Cin, so Rf+ is read at the same times.

vdd   vdd  0    {vdd}
vcm   vcm  0    {vdd/2}
eout  outm 0    xfb.vmid 0 1
vout  out  outm pwl(0 0  {tsettle} 0  {tsettle+trise} {dv}  {tsettle+tstep} {dv}
+                  {tsettle+tstep+trise} {-dv}  {tsettle+2*tstep} {-dv}
+                  {tsettle+2*tstep+trise} 0)
vinp  inp  0       pwl(0 0  {tsettle+3*tstep} 0  {tsettle+3*tstep+trise} {1.05*dv}
+                  {tsettle+4*tstep} {1.05*dv}  {tsettle+4*tstep+trise} {-1.05*dv})
vinn  inn  0    0

.ic v(sump)={vdd/2} v(sumn)={vdd/2} v(xfb.hold)={vdd} v(xfb.xchold.1)={vdd} v(xfb.reset)=0
.option abstol=1e-16 reltol=1e-4 method=gear

.control
save v(sump) v(sumn) v(out) v(xfb.vmid) v(xfb.reset) i(vout)
+ @n.xfb.xrfp10.nsg13_lv_pmos[ise] @n.xfb.xrfp10.nsg13_lv_pmos[ibe]

* ---------------------------------------------------------------------------
* DC point and steps
* ---------------------------------------------------------------------------

tran 100 1.1e6 uic
let irfp = -@n.xfb.xrfp10.nsg13_lv_pmos[ise] - @n.xfb.xrfp10.nsg13_lv_pmos[ibe]
let vrfp = v(sump) - v(xfb.vmid)
let vrfn = v(out) - v(sumn)
let irfn = -i(vout)
let tdc  = tsettle
meas tran vp0  find v(sump)      at=1e6
meas tran vn0  find v(sumn)      at=1e6
meas tran vm0  find v(xfb.vmid)  at=1e6
meas tran in1  find irfn at=1.02e6
meas tran vn1  find vrfn at=1.02e6
meas tran in2  find irfn at=1.04e6
meas tran vn2  find vrfn at=1.04e6
meas tran ip1  find irfp at=1.08e6
meas tran vp1  find vrfp at=1.08e6
meas tran ip2  find irfp at=1.1e6
meas tran vp2  find vrfp at=1.1e6

let rfn = (vn1 - vn2) / (in1 - in2)
let rfp = (vp1 - vp2) / (ip1 - ip2)
print vp0 vn0 vm0 rfn rfp in1 in2 vn1 vn2 ip1 ip2 vp1 vp2
.endc
.end
