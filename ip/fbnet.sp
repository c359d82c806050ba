* ---------------------------------------------------------------------------
* fbnet.sp   input, feedback and mid-supply network
* ---------------------------------------------------------------------------

.subckt fbnet inp inn sump sumn out vdd vss

* ---------------------------------------------------------------------------
* Input capacitors, 20 units a side
* ---------------------------------------------------------------------------

xcinp1  sump inp  cap_cmim w=25.82u l=25.82u
xcinp2  sump inp  cap_cmim w=25.82u l=25.82u
xcinp3  sump inp  cap_cmim w=25.82u l=25.82u
xcinp4  sump inp  cap_cmim w=25.82u l=25.82u
xcinp5  sump inp  cap_cmim w=25.82u l=25.82u
xcinp6  sump inp  cap_cmim w=25.82u l=25.82u
xcinp7  sump inp  cap_cmim w=25.82u l=25.82u
xcinp8  sump inp  cap_cmim w=25.82u l=25.82u
xcinp9  sump inp  cap_cmim w=25.82u l=25.82u
xcinp10 sump inp  cap_cmim w=25.82u l=25.82u
xcinp11 sump inp  cap_cmim w=25.82u l=25.82u
xcinp12 sump inp  cap_cmim w=25.82u l=25.82u
xcinp13 sump inp  cap_cmim w=25.82u l=25.82u
xcinp14 sump inp  cap_cmim w=25.82u l=25.82u
xcinp15 sump inp  cap_cmim w=25.82u l=25.82u
xcinp16 sump inp  cap_cmim w=25.82u l=25.82u
xcinp17 sump inp  cap_cmim w=25.82u l=25.82u
xcinp18 sump inp  cap_cmim w=25.82u l=25.82u
xcinp19 sump inp  cap_cmim w=25.82u l=25.82u
xcinp20 sump inp  cap_cmim w=25.82u l=25.82u

xcinn1  sumn inn  cap_cmim w=25.82u l=25.82u
xcinn2  sumn inn  cap_cmim w=25.82u l=25.82u
xcinn3  sumn inn  cap_cmim w=25.82u l=25.82u
xcinn4  sumn inn  cap_cmim w=25.82u l=25.82u
xcinn5  sumn inn  cap_cmim w=25.82u l=25.82u
xcinn6  sumn inn  cap_cmim w=25.82u l=25.82u
xcinn7  sumn inn  cap_cmim w=25.82u l=25.82u
xcinn8  sumn inn  cap_cmim w=25.82u l=25.82u
xcinn9  sumn inn  cap_cmim w=25.82u l=25.82u
xcinn10 sumn inn  cap_cmim w=25.82u l=25.82u
xcinn11 sumn inn  cap_cmim w=25.82u l=25.82u
xcinn12 sumn inn  cap_cmim w=25.82u l=25.82u
xcinn13 sumn inn  cap_cmim w=25.82u l=25.82u
xcinn14 sumn inn  cap_cmim w=25.82u l=25.82u
xcinn15 sumn inn  cap_cmim w=25.82u l=25.82u
xcinn16 sumn inn  cap_cmim w=25.82u l=25.82u
xcinn17 sumn inn  cap_cmim w=25.82u l=25.82u
xcinn18 sumn inn  cap_cmim w=25.82u l=25.82u
xcinn19 sumn inn  cap_cmim w=25.82u l=25.82u
xcinn20 sumn inn  cap_cmim w=25.82u l=25.82u

* ---------------------------------------------------------------------------
* Feedback capacitors
* ---------------------------------------------------------------------------

xcfp     sump vmid cap_cmim w=25.82u l=25.82u   $ one unit, Cin/Cf = 20
xcfn     sumn out  cap_cmim w=25.82u l=25.82u   $ one unit, Cin/Cf = 20

* ---------------------------------------------------------------------------
* Pseudo-resistors
* ---------------------------------------------------------------------------
* Ten PMOS in back-to-back pairs, each gate tied to its drain and each well
* to its source. At ff and 70 C the channel leaks about 90 times more than
* at tt, and the off power-up switch in parallel lowers Rf further, so the
* length is set for a corner of 0.93 Hz there (189 Gohm, hpf bench).

xrfp1  rp1  rp1  sump sump sg13_lv_pmos w=0.15u l=48u   $ 48 um long, from the ff corner
xrfp2  rp1  rp1  rp2  rp2  sg13_lv_pmos w=0.15u l=48u
xrfp3  rp3  rp3  rp2  rp2  sg13_lv_pmos w=0.15u l=48u
xrfp4  rp3  rp3  rp4  rp4  sg13_lv_pmos w=0.15u l=48u
xrfp5  rp5  rp5  rp4  rp4  sg13_lv_pmos w=0.15u l=48u
xrfp6  rp5  rp5  rp6  rp6  sg13_lv_pmos w=0.15u l=48u
xrfp7  rp7  rp7  rp6  rp6  sg13_lv_pmos w=0.15u l=48u
xrfp8  rp7  rp7  rp8  rp8  sg13_lv_pmos w=0.15u l=48u
xrfp9  rp9  rp9  rp8  rp8  sg13_lv_pmos w=0.15u l=48u
xrfp10 rp9  rp9  vmid vmid sg13_lv_pmos w=0.15u l=48u

xrfn1  rn1  rn1  sumn sumn sg13_lv_pmos w=0.15u l=48u   $ 48 um long, from the ff corner
xrfn2  rn1  rn1  rn2  rn2  sg13_lv_pmos w=0.15u l=48u
xrfn3  rn3  rn3  rn2  rn2  sg13_lv_pmos w=0.15u l=48u
xrfn4  rn3  rn3  rn4  rn4  sg13_lv_pmos w=0.15u l=48u
xrfn5  rn5  rn5  rn4  rn4  sg13_lv_pmos w=0.15u l=48u
xrfn6  rn5  rn5  rn6  rn6  sg13_lv_pmos w=0.15u l=48u
xrfn7  rn7  rn7  rn6  rn6  sg13_lv_pmos w=0.15u l=48u
xrfn8  rn7  rn7  rn8  rn8  sg13_lv_pmos w=0.15u l=48u
xrfn9  rn9  rn9  rn8  rn8  sg13_lv_pmos w=0.15u l=48u
xrfn10 rn9  rn9  out  out  sg13_lv_pmos w=0.15u l=48u

* ---------------------------------------------------------------------------
* Mid-supply copy of the C-element stack
* ---------------------------------------------------------------------------
* Ten copies of the cpair stack with the vcm devices held on, each diode
* connected, so vmid sits on the trip point of the C-element at every
* corner. The sizes must follow cpair exactly.

xmidp1_1   midp1  vmid  vdd    vdd  sg13_lv_pmos w=0.22u l=0.13u   $ MP1 of cpair
xmidp2_1   vmid   vss   midp1  vdd  sg13_lv_pmos w=0.22u l=0.13u   $ MP2, on
xmidn2_1   vmid   vdd   midn1  vss  sg13_lv_nmos w=0.3u  l=0.13u   $ MN2, on
xmidn1_1   midn1  vmid  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u   $ MN1 of cpair

xmidp1_2   midp2  vmid  vdd    vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidp2_2   vmid   vss   midp2  vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidn2_2   vmid   vdd   midn2  vss  sg13_lv_nmos w=0.3u  l=0.13u
xmidn1_2   midn2  vmid  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

xmidp1_3   midp3  vmid  vdd    vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidp2_3   vmid   vss   midp3  vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidn2_3   vmid   vdd   midn3  vss  sg13_lv_nmos w=0.3u  l=0.13u
xmidn1_3   midn3  vmid  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

xmidp1_4   midp4  vmid  vdd    vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidp2_4   vmid   vss   midp4  vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidn2_4   vmid   vdd   midn4  vss  sg13_lv_nmos w=0.3u  l=0.13u
xmidn1_4   midn4  vmid  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

xmidp1_5   midp5  vmid  vdd    vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidp2_5   vmid   vss   midp5  vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidn2_5   vmid   vdd   midn5  vss  sg13_lv_nmos w=0.3u  l=0.13u
xmidn1_5   midn5  vmid  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

xmidp1_6   midp6  vmid  vdd    vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidp2_6   vmid   vss   midp6  vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidn2_6   vmid   vdd   midn6  vss  sg13_lv_nmos w=0.3u  l=0.13u
xmidn1_6   midn6  vmid  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

xmidp1_7   midp7  vmid  vdd    vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidp2_7   vmid   vss   midp7  vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidn2_7   vmid   vdd   midn7  vss  sg13_lv_nmos w=0.3u  l=0.13u
xmidn1_7   midn7  vmid  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

xmidp1_8   midp8  vmid  vdd    vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidp2_8   vmid   vss   midp8  vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidn2_8   vmid   vdd   midn8  vss  sg13_lv_nmos w=0.3u  l=0.13u
xmidn1_8   midn8  vmid  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

xmidp1_9   midp9  vmid  vdd    vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidp2_9   vmid   vss   midp9  vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidn2_9   vmid   vdd   midn9  vss  sg13_lv_nmos w=0.3u  l=0.13u
xmidn1_9   midn9  vmid  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

xmidp1_10  midp10 vmid  vdd    vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidp2_10  vmid   vss   midp10 vdd  sg13_lv_pmos w=0.22u l=0.13u
xmidn2_10  vmid   vdd   midn10 vss  sg13_lv_nmos w=0.3u  l=0.13u
xmidn1_10  midn10 vmid  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

* ---------------------------------------------------------------------------
* Power-up path
* ---------------------------------------------------------------------------
* hold is charged from vdd by one off PMOS, so it lags a rising supply and
* catches up only after the supply has stopped. The lag device leaks like the
* pseudo-resistors, so the release time tracks their corner. reset stays at
* vdd until hold passes the trip point of the detector.
*
* The detector uses thick-oxide devices. A thin-oxide gate on hold leaks more
* than the lag device supplies, and hold would never rise.

xlag     hold vdd  vdd  vdd  sg13_lv_pmos w=0.15u l=4u     $ 0.08 pA at tt, 8 pA at ff
xchold   hold vss  cap_cmim w=25.82u l=25.82u      $ slew 8 V/s at ff, under a 10 ms ramp
xdetp    reset hold vdd  vdd  sg13_hv_pmos w=0.3u  l=0.5u    $ trips near 0.28 V
xdetn    reset hold vss  vss  sg13_hv_nmos w=0.3u  l=0.5u

* sumn is returned to out, not to vmid, so the amplifier settles as a
* unity-gain buffer while reset is high and releases with out equal to sumn.

* Each switch is two devices in series. Off, their shared node rises and
* back-biases the upper device, which cuts the leakage that set Rf- at
* ff_0v55_70c once vmid moved down to the C-element balance point.

xswp1    sump reset swp  vss  sg13_lv_nmos w=0.15u l=1u     $ narrow, stacked to keep the off leakage low
xswp2    swp  reset vmid vss  sg13_lv_nmos w=0.15u l=1u
xswn1    sumn reset swn  vss  sg13_lv_nmos w=0.15u l=1u
xswn2    swn  reset out  vss  sg13_lv_nmos w=0.15u l=1u

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
* Estimated wire loads, replaced by extraction once the core is drawn.

cwhold   hold  vss 2f
cwvmid   vmid  vss 5f
cwreset  reset vss 2f
cwsump   sump  vss 20f
cwsumn   sumn  vss 20f
cwout    out   vss 10f

.ends
