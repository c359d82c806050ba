powerup testbench, summing nodes and release after a supply ramp from 0 V
* ---------------------------------------------------------------------------
* powerup.sp   summing-node settling and release after a supply ramp
* ---------------------------------------------------------------------------

.param tramp = 10u

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

xfb   inp inn sump sumn out vdd 0 fbnet
xcp   sump sumn vcm o1p o1n vdd 0 cpair

* ---------------------------------------------------------------------------
* Output load
* ---------------------------------------------------------------------------
* No OTA is in this bench, so out is held at the divider level through a
* kit resistor, as a real source impedance. The settling of the closed loop
* is in the startup bench of the whole amplifier.

xrout vcm out 0   rhigh w=0.5u l=50u
xcl1  out 0 cap_cmim w=81.6u l=81.6u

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

.option reltol=1e-4 method=gear

.control
save v(sump) v(sumn) v(out) v(vdd) v(xfb.vmid) v(xfb.reset)

* ---------------------------------------------------------------------------
* Fast and slow ramps
* ---------------------------------------------------------------------------
* Every node starts at 0 V. A pass runs for span after the ramp, and span
* grows fourfold, at most four times, until reset has fallen below vdd/2 in
* the first half of the span. The second half shows the summing nodes after
* release. The settling time is the last time after the ramp at which either
* summing node is more than 10 mV from its operating point (sump from vmid,
* sumn from out), so a run that never leaves the band still gives a figure.

let figure = 0
foreach ramp 10u 10m
  alterparam tramp = $ramp
  let span = 4m
  let pass = 0
  let released = 0
  while pass < 5
    reset
    let tend = $ramp + span
    let tmax = span / 4000
    tran $&tmax $&tend 0 $&tmax uic
    let high = v(xfb.reset) gt v(vdd) / 2
    let trel = vecmax(time * high)
    if trel < $ramp + span / 2
      let released = 1
      break
    end
    let span = span * 4
    let pass = pass + 1
  end
  if released = 0
    echo error: reset still high at the end of the longest span
  end

  let ep = abs(v(sump) - v(xfb.vmid))
  let en = abs(v(sumn) - v(out))
  let err = (ep + en) / 2 + abs(ep - en) / 2
  let over = err gt 10m
  let tout = vecmax(time * over)
  let eend = err[length(err) - 1]
  let settle = 1e6 * ((tout - $ramp) + abs(tout - $ramp)) / 2
  let release = 1e6 * (trel - $ramp)
  if eend > 10m
    echo error: summing nodes more than 10 mV from their operating point at the end
  end
  if trel < $ramp
    echo error: reset fell before the end of the ramp
  end
  if released = 1
    if eend < 10m
      if figure = 0
        let settle_us_fast = settle
        let release_us_fast = release
        print settle_us_fast
        print release_us_fast
      else
        let settle_us_slow = settle
        let release_us_slow = release
        print settle_us_slow
        print release_us_slow
      end
    end
  end
  let figure = figure + 1
end
.endc
.end
