Power-up path cost in every bench
=================================

1 Failure
---------

fbnet held 142 MOS instances, against 88 in the DigOTA, and 122 of them
were the vmid copy and the power-up path. After release the path is
static, but the simulator still evaluates every one of its devices at
every time point of every bench, and the time points are set by the
DigOTA. The search deck of the step bench at tt (about 40 oscillation
periods) took 17.3 CPU s for 3,878 time points.

2 Cause
-------

Most of the count came from repeats that the circuit does not need as
separate instances.

- The vmid copy was ten separate cpair stacks.
- The pull-down of rise was twenty 40 um devices in series, and the divider
  from sumn to out was ten thick-oxide switches in series.
- The pump clock was a NAND and four slow inverters, with a further
  inverter pair between hold and the pump enable, and a reset driver for
  each gate of the strong copy.

3 Fix
-----

The table gives the MOS instances of each group before and after.

==========================================  ======  =====
Group                                       Before  After
==========================================  ======  =====
Rf stacks                                   20      20
vmid copy                                   40      4
Slope detector                              22      6
Release lag and phase signals               11      7
Pump clock                                  18      14
Gate pump                                   8       8
Regulation and gate pull-down               6       6
Power-up switches and divider               12      3
Strong vmid copy and its switch             5       5
Total                                       142     73
==========================================  ======  =====

- vmid is one cpair stack with m = 10 and the unit sizes of cpair, so it
  still sits on the C-element trip point. The kit's mismatch sigma scales
  with 1/sqrt(m w l), so it matches as the ten copies did.
- rise is pulled down by four devices of 200 um, the same 800 um of
  channel as the old chain. The divider is one switch of L = 5 um, ten
  times the length of xswn.
- hold drives pumpon through one inverter, and reset follows pumpoff
  through a slow inverter whose NMOS is 100 um long. boost discharges
  the pump through its PMOS wells and takes about 10 us to fall at
  ss_0v45_0c, and with a 4 um NMOS reset fell first.
- The strong copy is switched by xstrongn2 alone, with xstrongp2 held on,
  so it has no path from vdd to vss once reset is low.
- The ring is a NAND and two inverters. Its NMOS are 52 um long instead of
  40 um, so that it runs near the frequency of the five-stage ring.

Three other choices were tried and dropped (exploration runs of the
powerup deck with the new fbnet, schematic).

- A single doubler stage held boost at 0.71 V at tt, and the 10 us ramp
  settled only after 487 us.
- A ring of the NAND alone swinging a 50 fF capacitor, with the clock
  inverters as its other two stages, met the settling rows. Whenever
  refill sat half on, the NAND rested on its trip point, and the 10 ms
  ramp at ff_0v55_70c ran for over 20 CPU minutes.
- A gate pull-down of W = 1 um instead of a longer xlaten stopped the
  10 ms ramp at ff_0v55_70c with timestep too small.

With the single-stack fbnet the free operating point of the hpf decks at
ss_0v45_0c left the slope diode on, so rise was high and hold fell during
the probe runs, and the bench gave no figure. The hpf decks now start
slope at vdd and rise at vss, the levels of a released detector, as they
already did for hold.

4 Figures
---------

The table gives the figures with the new fbnet (`signoff sim
signoff/lerbio.toml BENCH --corner X`, schematic, commit a33111b). The
figures before are those of the CI run in the README of commit 476bb52.

=======================  ===========  ===========  ==========
Figure                   Corner       Before       After
=======================  ===========  ===========  ==========
powerup_settle_fast_us   tt           24.0         9.4
powerup_settle_fast_us   ss_0v45_0c   110.2        88.2
powerup_settle_fast_us   ff_0v55_70c  2.3          3.0
powerup_settle_slow_us   every corner 0            0
osc_start_us             tt           25.7         22.2
osc_start_us             ss_0v45_0c   14.9         14.9
osc_start_us             ff_0v55_70c  11.0         10.5
fhp_hz                   tt           0.0049       0.0049
fhp_hz                   ss_0v45_0c   0.0005       0.0005
fhp_hz                   ff_0v55_70c  0.395        0.395
leak_offset_mv           tt           -4.6         3.6
leak_offset_mv           ss_0v45_0c   -69.8        -8.5
leak_offset_mv           ff_0v55_70c  2.9          2.9
=======================  ===========  ===========  ==========

No run has separated how much of the change of leak_offset_mv at
ss_0v45_0c comes from the single divider switch and how much from the new
start levels of the hpf decks.

The search deck of the step bench at tt, run again with each fbnet,
took 17.3 CPU s for 3,878 time points before and 11.1 CPU s for 3,808
after. After a 10 us ramp the path released 2.8 ms (tt), 7.3 ms
(ss_0v45_0c) and 2.1 ms (ff_0v55_70c) after the ramp, and over the next
17 ms sump stayed within 1.1 mV of vmid (exploration runs of the powerup
deck, schematic). After a 10 ms ramp at tt it released 2.1 ms after the
supply stopped rising.
