Gate current of the running OTA into the summing nodes
======================================================

1 Design
--------

The gates of MP1 and MN1 of each C-element in cpair sit on a summing node,
sump or sumn, which has no other DC path than its pseudo-resistor stack
(Rf+ to vmid, Rf- to out). The static gate current of these devices
therefore sets the DC point of each summing node. The C-element keeps its
gain only within about 40 mV of common-mode shift at its inputs.

Before this note the hpf bench held vcm at mid-supply, which leaves the
input devices near Vds = 0 and misses the tunnelling to the drain that
flows while the OTA oscillates. The bench now runs the whole OTA.

2 Measurement
-------------

The hpf bench (``benches/hpf.py``) runs digota with its own oscillation and a
10 pF cap_cmim load on out. sump is held by a source. sumn closes the loop
through the feedback network of the amplifier, built from kit capacitors
(20 pF cap_cmim to inn and 1 pF cap_cmim to out), with an ideal resistor
across Cf whose R Cf is 20 vcm periods. inn moves with sump, so sump and
sumn move together and the OTA stays in closed loop. A kit rhigh of the
gigaohms needed would load its body terminal with hundreds of pF.

The current into each node is the static gate current (ige of the PSP
device) summed over every cpair device whose gate is on that node,
averaged over whole vcm periods counted from rising crossings of vdd/2.
The current of the holding source is not used. It carries the displacement
current of the gate capacitances, with nA peaks at every vcm edge, and the
period integral of that current is not exactly zero under the variable-step
gear method. In trial runs of this testbench at tt on the schematic, before
commit fd8fec0, the period means of the source current scattered by
several hundred fA, while those of ige agreed within 0.02 fA.

Each run holds sump at a level and then at +10 mV and -10 mV. The first
mean starts 20 periods after a supply ramp of 5 periods, and each later one
15 periods after its step. Each mean covers 20 periods at the period of the
start run, and at least 5 whole periods must fall inside it. Where vcm has
stopped (a swing under 10 % of the supply) the window is at DC and takes
the plain time mean, which ``dc_periods = 0`` reports.

The DC point of sump is found in passes. A map of the stack current over
11 plateaus from the return level to half the supply, plus 2 behind it,
is intersected with the gate current interpolated between all the levels
measured so far. The next run is held at that level, until the level moves
by less than 2 mV. Rf of each stack is then read from plateaus at +/-10 mV
about the DC level of that node, and ``rf_100mv_ratio`` is the largest
factor between Rf- and its chord resistances over +/-100 mV of out. On the
sumn side only out moves in these runs, with sumn held at the DC level of
sump, because the leakage of the power-up switch follows out.

``ileak_reltol_change_pct`` is the change of the gate current at the DC
level when that run is repeated at reltol 1e-5 instead of 1e-4.

3 Results
---------

Every figure below comes from ``signoff sim signoff/lerbio.toml hpf
--corner CORNER`` on the schematic, run with the bench of commit fd8fec0
(branch hpf2) for the running OTA and with that of commit 505222d for the
held vcm. The running bench gave the following figures. The DC points are
those of sump above vmid and of sumn above out, and the gate currents and
the slope are taken at the DC level of sump.

==========================================  ============  ============  ============
Figure                                      tt            ss_0v45_0c    ff_0v55_70c
==========================================  ============  ============  ============
vcm frequency at vmid (fosc_khz)            249 kHz       2.38 kHz      8.81 MHz
Gate current at vmid (ileak_vmid_fa)        35.4 fA       6.29 fA       214 fA
DC point of sump                            99.7 mV       103.4 mV      17.1 mV
DC point of sumn (leak_offset_mv)           128.9 mV      152.9 mV      17.2 mV
Gate current at DC, sump                    10.0 fA       0.80 fA       180 fA
Gate current at DC, sumn (ileak_fa)         17.3 fA       1.20 fA       184 fA
Gate slope at DC (gate_slope_fa_per_mv)     -0.145 fA/mV  -0.025 fA/mV  -1.71 fA/mV
sumn minus sump at DC (loop_error_mv)       -33.5 mV      -13.0 mV      -0.7 mV
Whole vcm periods at DC (dc_periods)        8             0             18
Rf+ at DC (rfp_gohm)                        16959 Gohm    117020 Gohm   133 Gohm
Rf- at DC (rfn_gohm)                        2476 Gohm     68694 Gohm    91.0 Gohm
rf_100mv_ratio                              10.0          13.3          6.37
Cf+, Cf-                                    1.004, 1.006  0.730, 1.105  0.904, 0.906
fhp_hz                                      0.064 Hz      0.0021 Hz     1.93 Hz
ileak_reltol_change_pct                     0.029 %       0.010 %       0.0018 %
Passes to the DC point (gate_passes)        3             4             2
cpu_s                                       182 s         463 s         164 s
==========================================  ============  ============  ============

The held bench is compared with the running one below. Its ileak is the net
current into the node at the return level.

=================  =========  =========  ============  ============  ============  ============
Figure             tt held    tt run     ss held       ss run        ff held       ff run
=================  =========  =========  ============  ============  ============  ============
rf_gohm            3203       2476       18403         68694         100.6         91.0
fhp_hz             0.049      0.064      0.0118        0.0021        1.75          1.93
leak_offset_mv     99.9       128.9      117.3         152.9         15.9          17.2
ileak_fa           34.1       17.3       6.25          1.20          181           184
cpu_s              27 s       182 s      630 s         463 s         17 s          164 s
=================  =========  =========  ============  ============  ============  ============

4 Findings
----------

At vmid the running gate current is within 4 % of the held figure at tt and
ss_0v45_0c and 18 % above it at ff_0v55_70c. The tunnelling to the drain
therefore adds little at the return level. What the held bench missed is
the fall of the gate current as the node rises. At tt it drops from 35 fA at
vmid to 10 fA at the DC point, where its slope (0.145 fA/mV, about 7 Tohm)
is a larger conductance than Rf+ (17 Tohm).

At tt and ss_0v45_0c the DC point of sump lies about 100 mV above vmid,
far outside the 40 mV input range. There the OTA no longer holds sumn at
sump (33 mV apart at tt), and at ss_0v45_0c vcm stops altogether. The
amplifier therefore does not work at its own DC point at these corners,
and the offset still needs a design change, as
``doc/notes/summing-node-leakage.rst`` says.

Rf- at the DC point is mostly the leakage of the off power-up switch
(xswn), which grows as out falls below sumn. Rf- is 2.5 Tohm where Rf+ is
17 Tohm at tt. In a trial deck at tt on the schematic, with out 208 mV below
sumn, the node carried 203 fA with xswn and 6 fA without it. The same
leakage makes ``rf_100mv_ratio`` 6 to 13, over its budget of 2 at every
corner. Rf- is the worse side everywhere and sets
``fhp_hz``, which misses its 1 Hz limit at ff_0v55_70c (1.93 Hz). The held
bench at 505222d misses it as well (1.75 Hz). The 0.93 Hz in the README
came from an older commit.

Two limits of the measurement remain. In the ss_0v45_0c run the stack
current carried 0.01 to 0.03 fA of numerical noise, up to a third of the
current of a 10 mV step, so Rf there is known to about 30 %. At the same corner
Cf+ reads 0.730 pF against 1.105 pF for Cf- in both benches, which points
to the Cf+ measurement rather than to the capacitor.
