powerup testbench, summing nodes after a supply ramp from 0 V
* ---------------------------------------------------------------------------
* powerup.sp   summing-node settling after a supply ramp
* ---------------------------------------------------------------------------

.param tramp = 10u
.param tspan = 1m

* ---------------------------------------------------------------------------
* Device under test and loads
* ---------------------------------------------------------------------------

xfb   inp inn sump sumn out vdd 0 fbnet
xcp   sump sumn vcm o1p o1n vdd 0 cpair

* No OTA is in this bench, so out is held at the divider level through a
* kit resistor, as a real source impedance.

xcl1  out 0 cap_cmim w=57.7u l=57.7u
xcl2  out 0 cap_cmim w=57.7u l=57.7u
xrout vcm out 0 rhigh w=0.5u l=50u

* ---------------------------------------------------------------------------
* Supply and common-mode divider
* ---------------------------------------------------------------------------

vdd   vdd 0 pwl(0 0 {tramp} {vdd})

xrtop vdd vcm 0 rhigh w=0.5u l=50u
xrbot vcm 0   0 rhigh w=0.5u l=50u
xcvcm vcm 0   cap_cmim w=25.82u l=25.82u

* ---------------------------------------------------------------------------
* Electrode model
* ---------------------------------------------------------------------------

rep   inp 0 51k
cep   inp 0 47n
ren   inn 0 51k
cen   inn 0 47n

* trtol 1: at the default the slow ramp at ff_0v55_70c stopped with timestep
* too small once the gate pump began to run near a 0.25 V supply. The
* whole-amplifier benches run at 2, which this deck was not run with.

.option reltol=1e-4 method=gear trtol=1

.control
save v(sump) v(sumn) v(out) v(xfb.vmid)

* ---------------------------------------------------------------------------
* Fast and slow ramps
* ---------------------------------------------------------------------------
* Every node starts at 0 V. The span after the ramp is fixed at 1 ms. tout
* is the last time at which sump is more than 10 mV from vmid or sumn more
* than 10 mV from out, taken from the waveform so that a run that never leaves the band
* still gives a figure. A run still out of band at its end prints the span.

let figure = 0
foreach ramp 10u 10m
  alterparam tramp = $ramp
  reset
  let tend = $ramp + 1m
  tran 100n $&tend uic
  let ep  = abs(v(sump) - v(xfb.vmid))
  let en  = abs(v(sumn) - v(out))
  let err = (ep + en) / 2 + abs(ep - en) / 2
  let over = err gt 10m
  let tout = vecmax(time * over)
  let eend = err[length(err) - 1]
  let settle = 1e6 * ((tout - $ramp) + abs(tout - $ramp)) / 2
  if eend > 10m
    echo summing nodes still more than 10 mV off at the end, span given as a lower bound
    let settle = 1e6 * (tend - $ramp)
  end
  if figure = 0
    let settle_us_fast = settle
    print settle_us_fast
  else
    let settle_us_slow = settle
    print settle_us_slow
  end
  let figure = figure + 1
end
.endc
.end
