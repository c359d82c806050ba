* lerbio input-referred noise estimate
* ---------------------------------------------------------------------------
* noise.sp   .noise with the teraohm nodes held at DC
* ---------------------------------------------------------------------------

.options reltol=1e-4 abstol=1e-14
.param vcmbias={vdd/2}
.param level={vdd/2}

* supply, held common mode and leads
vdd vdd 0 {vdd}
vvcm vcm 0 {vcmbias}
vsp srcp 0 dc 0 ac 1
rep srcp inp 51k
cep srcp cpin 47n
rsp cpin inp 1k
ren inn 0 51k
cen cnin 0 47n
rsn cnin inn 1k

* amplifier without the extractor
xfb   inp  inn  sump sumn out   vdd 0 fbnet
xcp   sump sumn vcm  o1p  o1n   vdd 0 cpair
xinv2 o1p  o1n  o2p  o2n        vdd 0 inv2
xd2s  o2p  o2n  out             vdd 0 d2s
xload0 out 0 cap_cmim w=25.82u l=25.82u
xload1 out 0 cap_cmim w=25.82u l=25.82u
xload2 out 0 cap_cmim w=25.82u l=25.82u
xload3 out 0 cap_cmim w=25.82u l=25.82u
xload4 out 0 cap_cmim w=25.82u l=25.82u
xload5 out 0 cap_cmim w=25.82u l=25.82u
xload6 out 0 cap_cmim w=25.82u l=25.82u
xload7 out 0 cap_cmim w=25.82u l=25.82u
xload8 out 0 cap_cmim w=25.82u l=25.82u
xload9 out 0 cap_cmim w=25.82u l=25.82u

* DC holds of the teraohm nodes
* Newton does not converge on the pseudo-resistor stacks even from exact
* nodesets, and shunts of 1e14 ohm to ground do not help, so every teraohm
* node is held at vmid through a 1e20 H inductor. The inductor is a short at
* DC and over 6e20 ohm at 1 Hz, which loads a stack node by under 1e-8 of its
* own conductance. The summing nodes therefore sit at vmid, without the
* gate-current offset that hpf prints as leak_offset_mv. A node added to
* fbnet and missing here floats and fails the operating point.
vlevel level 0 {level}
lsump sump level 1e20
lsumn sumn level 1e20
lout  out  level 1e20
lrp1 xfb.rp1 level 1e20
lrp2 xfb.rp2 level 1e20
lrp3 xfb.rp3 level 1e20
lrp4 xfb.rp4 level 1e20
lrp5 xfb.rp5 level 1e20
lrp6 xfb.rp6 level 1e20
lrp7 xfb.rp7 level 1e20
lrp8 xfb.rp8 level 1e20
lrp9 xfb.rp9 level 1e20
lrn1 xfb.rn1 level 1e20
lrn2 xfb.rn2 level 1e20
lrn3 xfb.rn3 level 1e20
lrn4 xfb.rn4 level 1e20
lrn5 xfb.rn5 level 1e20
lrn6 xfb.rn6 level 1e20
lrn7 xfb.rn7 level 1e20
lrn8 xfb.rn8 level 1e20
lrn9 xfb.rn9 level 1e20
lhold xfb.hold vdd 1e20
lstrong xfb.strong vdd 1e20

* Held levels and noise
* An E source that copies vmid onto the holds leaves Newton without a
* solution, so the level is read from a first operating point. vcm is then
* held where the mean of the first-stage outputs sits at mid-supply, which
* stands in for its mean while it oscillates. A DC sweep of vcm from 0 V
* fails at ss_0v45_0c, so a secant search of at most eight steps finds it
* and stops within 0.5 mV. Every operating point starts afresh after reset.
* One that starts from the last solution, or sits within 0.1 mV of
* mid-supply, has failed at tt.
.control
set numdgt=10
op
let vmid_op = v(xfb.vmid)
alterparam level = $&vmid_op
reset
let middle = v(vdd) / 2
set middle = $&middle
set vcm_old = $&middle
op
let error = (v(o1p) + v(o1n)) / 2 - $middle
set error_old = $&error
let next = $middle - 10m
set vcm_new = $&next
repeat 8
  alterparam vcmbias = $vcm_new
  reset
  op
  let error = (v(o1p) + v(o1n)) / 2 - $middle
  if abs(error) > 0.5m
    let slope = (error - $error_old) / ($vcm_new - $vcm_old)
    let move = -error / slope
    if abs(move) > 50m
      let move = 50m * move / abs(move)
    end
    set vcm_old = $vcm_new
    set error_old = $&error
    let next = $vcm_new + move
    set vcm_new = $&next
  end
end
alterparam vcmbias = $vcm_new
reset
op
let o1_mv = ((v(o1p) + v(o1n)) / 2 - $middle) * 1e3
let vmid_mv = v(xfb.vmid) * 1e3
let vcm_mv = v(vcm) * 1e3
echo "o1_error_mv = $&o1_mv"
echo "vmid_mv = $&vmid_mv"
echo "vcm_mv = $&vcm_mv"
noise v(out) vsp dec 20 1 150 1
let vn = inoise_total * 1e6
let von = onoise_total * 1e6
echo "vn_in_uvrms = $&vn"
echo "vn_out_uvrms = $&von"
.endc
.end
