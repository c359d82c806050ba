* lerbio input-referred noise estimate
* ---------------------------------------------------------------------------
* noise.sp   .noise with the common-mode node held
* ---------------------------------------------------------------------------

.options reltol=1e-4 abstol=1e-14
.param vcmbias=0.25
.param half={vdd/2}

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

* The pseudo-resistor stacks leave teraohm nodes that defeat gmin stepping,
* so every node near mid-supply gets a nodeset.
.nodeset v(sump)=half v(sumn)=half v(out)=half v(xfb.vmid)=half
.nodeset v(xfb.rp1)=half v(xfb.rn1)=half v(xfb.rp2)=half v(xfb.rn2)=half v(xfb.rp3)=half v(xfb.rn3)=half v(xfb.rp4)=half v(xfb.rn4)=half v(xfb.rp5)=half v(xfb.rn5)=half v(xfb.rp6)=half v(xfb.rn6)=half v(xfb.rp7)=half v(xfb.rn7)=half v(xfb.rp8)=half v(xfb.rn8)=half v(xfb.rp9)=half v(xfb.rn9)=half
.nodeset v(xfb.hold)={vdd} v(xfb.reset)=0

* The common-mode node is held where the first-stage outputs sit at
* mid-supply, which stands in for its mean while it oscillates.
.control
op
let middle = v(vdd) / 2
dc vvcm 0 0.6 0.5m
meas dc vcm_mid when v(o1p)=$&middle
alterparam vcmbias = $&vcm_mid
reset
op
let dc_out = v(out)
noise v(out) vsp dec 20 1 150 1
setplot noise2
let vn = inoise_total * 1e6
let on = onoise_total * 1e6
print vcm_mid
echo "vn_in_uvrms = $&vn"
echo "vn_out_uvrms = $&on"
.endc
.end
