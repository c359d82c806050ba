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
* The loop gain at ff_0v55_70c (about 52 dB open loop) holds the gain some
* 0.35 dB under the ratio there, and the slow corners sit near the ratio.
* A Cf of 0.966 of a Cin unit (970 fF) sets the ideal gain 0.3 dB above
* Cin/Cf = 20, which centres the corners in 26.0 +/- 0.6 dB. Each is drawn
* centred in a unit slot of the common-centroid array.

xcfp     sump vmid cap_cmim w=25.38u l=25.38u   $ 0.966 of a Cin unit, see above
xcfn     sumn out  cap_cmim w=25.38u l=25.38u   $ equal to xcfp

* ---------------------------------------------------------------------------
* Pseudo-resistors
* ---------------------------------------------------------------------------
* Ten PMOS in back-to-back pairs, each gate tied to its drain and each well
* to its source. The length was set while the power-up switches were thin
* oxide. At ff and 70 C the channel leaks about 90 times more than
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
* One cpair stack of m = 10 with the vcm devices held on, diode connected,
* so vmid sits on the trip point of the C-element at every corner. The unit
* sizes must follow cpair exactly. The kit's mismatch scales with
* 1/sqrt(m w l), so m = 10 matches as ten separate copies would.

xmidp1  midp  vmid  vdd   vdd  sg13_lv_pmos  w=0.22u  l=0.13u  m=10   $ MP1 of cpair
xmidp2  vmid  vss   midp  vdd  sg13_lv_pmos  w=0.22u  l=0.13u  m=10   $ MP2, on
xmidn2  vmid  vdd   midn  vss  sg13_lv_nmos  w=0.3u   l=0.13u  m=10   $ MN2, on
xmidn1  midn  vmid  vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u  m=10   $ MN1 of cpair

* ---------------------------------------------------------------------------
* Power-up path
* ---------------------------------------------------------------------------
* Thick-oxide NMOS switches with gates pumped near 1 V. A thin-oxide
* switch off at ff_0v55_70c leaked twice as much as the whole stack, and a
* thick-oxide gate at the supply does not pass mid-supply at ss_0v45_0c.
* The path runs in two phases after the supply ramp:
*
* - settle: sump and sumn see vmid through m=2 switches, and sumn sees out
*   through one ten times as long, 20 times their resistance. The divider
*   returns 1/21 of out to sumn, as Cf and Cin do, so the amplifier settles
*   in its own closed loop, with out 21 times the OTA's input offset from
*   vmid, or at a rail.
* - lag: once the supply has stopped rising, those three open. sump keeps
*   vmid on its own charge, and sumn sees out only through the lag
*   resistance, so the loop runs at a gain of one at DC, where out equals
*   sumn, and at Cf/Cin above 1/(R Cf). Cf- loses the charge of the settle
*   phase, and the path releases after a wait that tracks R Cf, with Cf- at
*   the charge of the DC point.
*
* A unity-gain connection of sumn to out with no lag rang at ss_0v45_0c:
* R Cf must stay above the closed-loop time constant.

* After release every device here is static but still costs each time
* point of every bench, so the path is kept to few instances. Long series
* chains are single long devices and repeated stacks carry m.

* ---------------------------------------------------------------------------
* Supply slope detector
* ---------------------------------------------------------------------------
* A rising supply drives the slope capacitors through the diode xsd, and
* the mirror copies that current 100 times into rise against the long
* pull-down devices. rise stays high for ramps of up to 25 ms at every
* corner and falls 2 to 3.5 ms after the supply stops.

xcs1  slope  vss    cap_cmim  w=25.82u l=25.82u                      $ 2 pF in all, slope current of a 25 ms ramp
xcs2  slope  vss    cap_cmim  w=25.82u l=25.82u
xsd   slope  slope  vdd    vdd  sg13_lv_pmos  w=0.15u  l=4u          $ diode of the slope current
xsm   rise   slope  vdd    vdd  sg13_lv_pmos  w=0.15u  l=4u   m=100  $ 100 copies of the diode, mirror gain
xpd1  rise   vdd    drop1  vss  sg13_lv_nmos  w=0.15u  l=200u        $ 800 um in four, about 1.5 to 5 nA over the corners
xpd2  drop1  vdd    drop2  vss  sg13_lv_nmos  w=0.15u  l=200u
xpd3  drop2  vdd    drop3  vss  sg13_lv_nmos  w=0.15u  l=200u
xpd4  drop3  vdd    vss    vss  sg13_lv_nmos  w=0.15u  l=200u

* ---------------------------------------------------------------------------
* Release lag and phase signals
* ---------------------------------------------------------------------------
* hold charges only while rise is low, so the settle phase ends a few ms
* after the supply has stopped rising, whatever the ramp; tie is high
* through it. The lag phase runs until timer has fallen; pumpoff and reset
* follow it. pumpoff waits for tie too, so the path stays on while timer
* charges during the supply ramp. Benches that start from initial conditions set hold to vdd and
* reset to 0, and timer starts at 0 V, so the path stays off; nothing here
* pulls hold down, so a supply ramp in those runs leaves it off too. reset
* follows pumpoff through a slow inverter, so the switches open before the
* strong vmid copy turns off. boost must first discharge the pump through
* its PMOS wells, which takes about 10 us at ss_0v45_0c, so xlaten is
* 100 um long. At 4 um reset fell first, and a wider pull-down on boost
* stopped the 10 ms ramp at ff_0v55_70c with timestep too small.

xlag    hold     rise     vdd   vdd  sg13_lv_pmos  w=0.15u  l=40u  $ hold current, settle phase of 2 to 7.5 ms over the corners
xch1    hold     vss      cap_cmim  w=25.82u l=25.82u              $ 1 pF, settle phase length with xlag
xsensep tie      hold     vdd   vdd  sg13_lv_pmos  w=0.15u  l=1u   $ 1 um, small gate current on hold
xsensen tie      hold     vss   vss  sg13_lv_nmos  w=0.15u  l=1u
xntiep  ntie     tie      vdd   vdd  sg13_lv_pmos  w=0.15u  l=1u   $ light loads, narrow
xntien  ntie     tie      vss   vss  sg13_lv_nmos  w=0.15u  l=1u
xoffp1  offm     timer    vdd   vdd  sg13_lv_pmos  w=0.15u  l=1u   $ NOR of timer and tie: off only once
xoffp2  pumpoff  tie      offm  vdd  sg13_lv_pmos  w=0.15u  l=1u   $ both are low, whatever timer does
xoffn1  pumpoff  timer    vss   vss  sg13_lv_nmos  w=0.15u  l=1u   $ while the supply ramps
xoffn2  pumpoff  tie      vss   vss  sg13_lv_nmos  w=0.15u  l=1u
xonp    pumpon   pumpoff  vdd   vdd  sg13_lv_pmos  w=0.15u  l=1u
xonn    pumpon   pumpoff  vss   vss  sg13_lv_nmos  w=0.15u  l=1u
xlatep  reset    pumpoff  vdd   vdd  sg13_lv_pmos  w=0.15u  l=4u   $ long, delays the strong copy
xlaten  reset    pumpoff  vss   vss  sg13_lv_nmos  w=0.15u  l=100u $ slow fall, after boost
xclate  reset    vss      cap_cmim  w=8.17u  l=8.17u               $ 100 fF of delay

* ---------------------------------------------------------------------------
* Lag timer
* ---------------------------------------------------------------------------
* timer is charged to vdd through the settle phase, then twelve short
* NMOS in series with their gates on vmid discharge it. Their current times
* the resistance of the lag stack stays within 0.029 to 0.035 V over six
* corners (operating points of the devices alone), so 1 pF over the swing
* down to the trip of the NOR waits about the same number of R Cf at every
* corner: some 2 to 6 ms at tt over the mismatch samples, about 47 us at
* ff_0v55_70c, and from the stack's current about 0.5 s at ss_0v45_0c.
* Mismatch between the two stacks sets how much of the settle phase's
* charge is left at the release (doc/notes/powerup-offset.rst).

xpre    timer    ntie     vdd   vdd  sg13_lv_pmos  w=0.15u  l=1u   $ leaks under 2 % of the stack's current at six corners
xct     timer    vss      cap_cmim  w=25.82u l=25.82u              $ 1 pF, the lag phase with the stack
xtm1    timer    vmid     tm1   vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ as the lag stack, so the wait tracks it
xtm2    tm1      vmid     tm2   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xtm3    tm2      vmid     tm3   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xtm4    tm3      vmid     tm4   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xtm5    tm4      vmid     tm5   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xtm6    tm5      vmid     tm6   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xtm7    tm6      vmid     tm7   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xtm8    tm7      vmid     tm8   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xtm9    tm8      vmid     tm9   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xtm10   tm9      vmid     tm10  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xtm11   tm10     vmid     tm11  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xtm12   tm11     vmid     vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u

* ---------------------------------------------------------------------------
* Pump clock
* ---------------------------------------------------------------------------
* A ring of a NAND and two inverters, run while pumpon and refill are high.
* Each falling edge is set by a 52 um NMOS, whose current changes only
* about 3.4 times over the corners. A ring of minimum devices ran at 2 MHz
* at ff_0v55_70c, where a gear step of 1 us held it at its balance point
* through a 10 ms ramp. A NAND swinging a capacitor alone, with the clock
* inverters as the other two stages, sat on its trip point whenever refill
* was half on, and the 10 ms ramp at ff_0v55_70c then took over 20 CPU
* minutes.

xnandp1  ring0   pumpon  vdd    vdd  sg13_lv_pmos  w=1.2u   l=1u     $ pull-up eight times the long NMOS
xnandp2  ring0   refill  vdd    vdd  sg13_lv_pmos  w=1.2u   l=1u
xnandp3  ring0   ring2   vdd    vdd  sg13_lv_pmos  w=1.2u   l=1u
xnandn1  ring0   pumpon  nand1  vss  sg13_lv_nmos  w=0.15u  l=1u     $ enable, short against xnandn3
xnandn2  nand1   refill  nand2  vss  sg13_lv_nmos  w=0.15u  l=1u
xnandn3  nand2   ring2   vss    vss  sg13_lv_nmos  w=0.15u  l=52u    $ sets the falling edge
xring1p  ring1   ring0   vdd    vdd  sg13_lv_pmos  w=1.2u   l=1u     $ as the NAND pull-up
xring1n  ring1   ring0   vss    vss  sg13_lv_nmos  w=0.15u  l=52u
xring2p  ring2   ring1   vdd    vdd  sg13_lv_pmos  w=1.2u   l=1u
xring2n  ring2   ring1   vss    vss  sg13_lv_nmos  w=0.15u  l=52u
xclockp  clock   ring1   vdd    vdd  sg13_lv_pmos  w=1u     l=0.13u  $ drives 135 fF in well under a half period
xclockn  clock   ring1   vss    vss  sg13_lv_nmos  w=0.5u   l=0.13u
xclockbp clockb  clock   vdd    vdd  sg13_lv_pmos  w=1u     l=0.13u
xclockbn clockb  clock   vss    vss  sg13_lv_nmos  w=0.5u   l=0.13u

* ---------------------------------------------------------------------------
* Gate pump
* ---------------------------------------------------------------------------
* Two cross-coupled doubler stages lift boost to three times the supply at
* no load. L = 1 um devices conduct 24 times more than minimum-length ones
* at ss_0v45_0c. One stage reached only 0.71 V at tt. The level shifter and
* its gates load boost: with 100 fF flying capacitors vcm started at 67 us
* at tt, with 135 fF at 48 us (startup bench, exploration runs).

xcfly1a fly1a  clock   cap_cmim  w=9.5u   l=9.5u                $ 135 fF, a few cycles to full swing
xcfly1b fly1b  clockb  cap_cmim  w=9.5u   l=9.5u
xpump1a fly1a  fly1b  vdd    vss    sg13_lv_nmos  w=1u  l=1u    $ 1 um long, conducts at ss_0v45_0c
xpump1b fly1b  fly1a  vdd    vss    sg13_lv_nmos  w=1u  l=1u
xpump1c fly1a  fly1b  pump1  pump1  sg13_lv_pmos  w=1u  l=1u
xpump1d fly1b  fly1a  pump1  pump1  sg13_lv_pmos  w=1u  l=1u
xcpump1 pump1  vss     cap_cmim  w=5.77u  l=5.77u               $ 50 fF reservoir for the second stage
xcfly2a fly2a  clock   cap_cmim  w=9.5u   l=9.5u
xcfly2b fly2b  clockb  cap_cmim  w=9.5u   l=9.5u
xpump2a fly2a  fly2b  pump1  vss    sg13_lv_nmos  w=1u  l=1u
xpump2b fly2b  fly2a  pump1  vss    sg13_lv_nmos  w=1u  l=1u
xpump2c fly2a  fly2b  boost  boost  sg13_lv_pmos  w=1u  l=1u
xpump2d fly2b  fly2a  boost  boost  sg13_lv_pmos  w=1u  l=1u

* ---------------------------------------------------------------------------
* Pump regulation and gate pull-down
* ---------------------------------------------------------------------------
* The follower is a device like the switches with its source near mid-supply,
* so the clock stops once boost gives the switches a fixed conduction at every
* corner, and runs again only as leakage lowers boost. In the lag phase its
* load is a short NMOS with its gate on vmid, so boost then only has to keep
* the blocker far below the lag resistance, and the pump, which never
* reaches the settle phase's level at ss_0v45_0c, stops there instead of
* running through the lag phase: running, it set the time step of every
* bench at that corner. Off, the pull-down holds boost at 0 V.

xfollow  vdd     boost    follow  vss  sg13_hv_nmos  w=0.3u   l=0.5u   $ same device as the switches
xfollowd follow  tie      vss     vss  sg13_lv_nmos  w=0.15u  l=10u    $ 100 to 400 nA the follower must carry, settle phase
xfollowb follow  vmid     vss     vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ lag phase: 9.4 pA at ss_0v45_0c, 1.8 nA at tt, 105 nA at ff
xrefillp refill  follow   vdd     vdd  sg13_lv_pmos  w=0.6u   l=1u     $ trips above vdd/2, near vmid
xrefilln refill  follow   vss     vss  sg13_lv_nmos  w=0.15u  l=1u
xdown1   boost   vdd      down    vss  sg13_lv_nmos  w=0.15u  l=0.13u  $ cascode, splits the pumped level
xdown2   down    pumpoff  vss     vss  sg13_lv_nmos  w=0.15u  l=0.13u

* ---------------------------------------------------------------------------
* Power-up switches
* ---------------------------------------------------------------------------

xswp  sump  settle vmid  vss  sg13_hv_nmos  w=0.3u  l=0.5u  m=2   $ thick oxide, leaks far less than Rf, settle phase only
xswn  sumn  settle vmid  vss  sg13_hv_nmos  w=0.3u  l=0.5u  m=2   $ equal to xswp, settle phase only
xdiv  sumn  settle out   vss  sg13_hv_nmos  w=0.3u  l=5u          $ ten times as long, 20 times the m=2 switch to vmid

* The lag resistance: four short NMOS in series with their gates on vdd,
* whose weak-inversion conductance follows the OTA's speed, behind a
* thick-oxide blocker that cuts their leakage once the path releases. R Cf
* is about 7 closed-loop time constants at tt, 16 at ss_0v45_0c and 1.5 at
* ff_0v55_70c, where the loop has the most phase margin. The stack carries
* at most about 120 pA at tt, so a diode pair across it takes the large
* steps of the first part of the lag phase.

xlagb sumn  boost  lagb  vss  sg13_hv_nmos  w=0.3u  l=0.5u        $ blocker, as the switches
xlr1  lagb  vdd    lr1   vss  sg13_lv_nmos  w=0.15u l=0.13u       $ 267 Mohm in four at tt, 45 Gohm at ss, 4.9 Mohm at ff
xlr2  lr1   vdd    lr2   vss  sg13_lv_nmos  w=0.15u l=0.13u
xlr3  lr2   vdd    lr3   vss  sg13_lv_nmos  w=0.15u l=0.13u
xlr4  lr3   vdd    out   vss  sg13_lv_nmos  w=0.15u l=0.13u
xld1  lagb  lagb   out   vss  sg13_lv_nmos  w=2u    l=0.13u       $ 6 times the stack's current at 0.2 V at tt,
xld2  out   out    lagb  vss  sg13_lv_nmos  w=2u    l=0.13u       $ under a twentieth of its conductance at 0 V

* settle is boost through the settle phase and 0 V after it: a level
* shifter on boost, drawn beside the switches (a route to the power rows put
* 190 fF on settle), whose thin-oxide devices see at most the pumped level,
* about 1.1 V.

xlsp1 settle  nsettle boost  boost  sg13_lv_pmos  w=0.15u  l=10u  $ long, the NMOS must win at ss_0v45_0c
xlsp2 nsettle settle  boost  boost  sg13_lv_pmos  w=0.15u  l=10u
xlsn1 settle  ntie    vss    vss    sg13_lv_nmos  w=4u     l=0.13u $ four times the PMOS current at ss_0v45_0c
xlsn2 nsettle tie     vss    vss    sg13_lv_nmos  w=4u     l=0.13u

* ---------------------------------------------------------------------------
* Strong vmid copy
* ---------------------------------------------------------------------------
* 1000 copies of the cpair stack, on while reset is high, bring the 42 pF
* of the summing nodes and the 10 pF on out within 10 mV of vmid in about
* 150 us at ss_0v45_0c, where the vmid copy draws 0.15 nA. Near vmid a
* diode stack only carries its idle current, so the settling time follows
* the number of copies. The copy drives vmid through its own switch, which
* opens with the lag blocker at the release, before reset turns the copy
* off. Off, the copy draws no current because xstrongn2 alone breaks the
* stack.

xstrongp1 strongp strong  vdd     vdd  sg13_lv_pmos  w=0.22u  l=0.13u  m=1000 $ MP1 of cpair, 1000 copies
xstrongp2 strong  vss     strongp vdd  sg13_lv_pmos  w=0.22u  l=0.13u  m=1000 $ MP2, held on
xstrongn2 strong  reset   strongn vss  sg13_lv_nmos  w=0.3u   l=0.13u  m=1000 $ MN2, on while reset is high
xstrongn1 strongn strong  vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  m=1000 $ MN1 of cpair, 1000 copies
xswv      strong  boost   vmid    vss  sg13_hv_nmos  w=0.3u   l=0.5u   m=4    $ twice xswp, carries both summing nodes

.ends
