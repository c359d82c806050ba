Run time and start of the hpf bench
===================================

1 Failure
---------

In the whole CI run of commit aff9ace the hpf bench at ss_0v45_0c had not
finished within its 30-minute limit, so fhp_hz and leak_offset_mv had no
value there. An earlier CI run gave 1217 CPU s at that corner, twice the
10 CPU minutes allowed for one run.

With the planted fault rf_gates_to_vss (every Rf gate at vss) the patched
hpf run at ss_0v45_0c stopped with 'timestep too small' at the first time
point, on vmid, also with chgtol 1e-16 and reltol 1e-5, so the run gave no
figure.

2 Cause
-------

The table gives the time of each ngspice run of the bench at ss_0v45_0c
(schematic, commit 476bb52). The bench printed no time a run then, so the
figures are the wall times of the run folder, one thread each, which add
up to its cpu_s of 817 s.

=====================  ===========  ============  ============
Run                    Plateaus     Time points   Seconds
=====================  ===========  ============  ============
vmid, cf                                          2
ota_start0 to 5                                   24
gate0, gate_reltol                                70
probes (3)             2 each       350 each      6
map_sump               17           10117         243
map_sumn               17           10251         237
dc_sump0               3            816           9
dc_sumn0, dc_sumn1     5            2744, 5903    236
=====================  ===========  ============  ============

The two stack maps and the sumn sweep took 88 % of the bench. At this
corner Newton took about 26 iterations a time point on the first four
plateaus of map_sump, and a time point of the maps cost 24 ms against
3.6 ms at tt. The sweep dc_sumn0 failed its convergence check on its first
plateau alone (a drift of 0.016 fA against 0.012 fA allowed), because the
stack starts on its straight line from the clamps, and the whole sweep was
then run again at twice the span.

In the patched circuit the clamped operating point did not converge.
Dynamic and true gmin stepping and source stepping failed within the
default itl1 of 100, and ngspice fell back to a transient operating point,
which drops every .ic. That state had hold near vss, reset high and the
pump running, and the first time step then failed on vmid. The same
fallback had already started the patched vmid and cf runs without their
clamps, and nothing reported it. In trial decks the operating point
converged with itl1 at 1000 and failed at 400.

3 Fix
-----

``benches/hpf.py`` was changed as follows.

- Every fbnet deck sets itl1 = 1000, and a run whose log shows a transient
  operating point is refused as an error.
- Each sweep holds its first level one span longer before the plateaus
  that are read.
- The stack map covers the same range on 9 plateaus instead of 17 (45 mV
  apart at 0.45 V, three of them behind the return level), each 7.5 time
  constants long instead of 15. The map only places the DC point, and the
  sweep at that point gives Rf and the offset. The edges and timestep
  ceiling stay those of a 15-time-constant plateau, because with both
  halved a map at tt stopped with 'timestep too small' on vout.
- Each ngspice run prints its name, its plateaus and time points or its
  vcm periods, and its CPU seconds on stderr.

In a trial run of the sump map alone at ss_0v45_0c (schematic, bench of
commit ce73394), 9 plateaus of 7.5 time constants read within 0.045 fA of
the old map at each common level, against 0.01 to 0.03 fA of numerical
noise in the stack current. Loosening vntol to 10 uV
was tried and rejected, because a map at ss_0v45_0c then stopped with
'timestep too small'.

4 Result
--------

The table gives cpu_s of ``signoff sim signoff/lerbio.toml hpf --corner
CORNER`` on the schematic, before (commit 476bb52) and after (commit
ce73394), and after with the rf_gates_to_vss patch applied to a copy. Every
run shared the machine with other ngspice runs.

=============  ===========  ===========  ===========
Corner         Before       After        Patched
=============  ===========  ===========  ===========
tt             149 s        148 s        136 s
ss_0v45_0c     817 s        354 s        159 s
ff_0v55_70c    152 s        143 s        128 s
=============  ===========  ===========  ===========

At tt and ff_0v55_70c about three quarters of the bench are runs of the
whole OTA. They were not shortened, because their period means of the
gate current still drift across the mean windows as the loop settles. The
longest run at ss_0v45_0c is now dc_sumn0 (87 s). The figures moved as
below.

========================  ===========  ===========  ===========  ===========
Figure                    tt before    tt after     ss before    ss after
========================  ===========  ===========  ===========  ===========
rf_gohm                   32374        32726        437450       433180
fhp_hz                    0.00490      0.00484      0.00050      0.00050
leak_offset_mv            -4.57        -4.74        -69.8        -63.3
rf_100mv_ratio            1.033        1.028        1.47         1.33
ileak_reltol_change_pct   0.44         0.46         0.15         0.15
========================  ===========  ===========  ===========  ===========

At ff_0v55_70c every figure stayed within 0.1 %. The ss_0v45_0c offset of
sumn is set by a net current of a few hundredths of a fA against a slope
near 0.002 fA/mV, so its figure moves by several mV with any change of the
plateaus. The bench of commit ce73394 with maps of 15 time constants gave
-69.4 mV there (schematic).

With the fault the bench gave a figure at each corner: fhp_hz was
10.9 Hz at tt and 309 Hz at ff_0v55_70c, over the 1 Hz limit. At
ss_0v45_0c the patched stacks give 1134 Gohm and 0.127 Hz, which meets the
limit. A gate at vss lowers Rf only about 400 times at that corner, so the
fault is caught at tt and ff_0v55_70c only.
