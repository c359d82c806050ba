# lerbio

lerbio is a capacitively coupled ECG front-end amplifier for a wearable patch
chip on IHP SG13G2. It runs from a single 0.45 V to 0.55 V supply with no bias
current and no reference pin, and gives 26 dB of midband gain from a 20 pF
input capacitor over a 0.97 pF feedback capacitor. Its core is a three-stage
digital-based OTA (DigOTA): a pair of Muller C-elements, a second stage of
inverters, a NOR/NAND common-mode extractor that oscillates by itself and
holds the inputs near their balance point, and an inverter-only differential
to single-ended stage. PMOS pseudo-resistors across the feedback capacitors
set the high-pass corner, and a diode-connected copy of the C-element input
stack gives vmid, the mid-supply return of the non-inverting side. A PMOS
on each summing node draws back the gate current of the C-element inputs,
and at power-up thick-oxide switches with pumped gates bring the summing
nodes to vmid. Once a supply-slope detector finds the supply settled, sumn
returns to out through a lag alone, so that Cf- takes the charge of its DC
point, and a timer that tracks the lag releases the path.

Every device of the DigOTA is a 0.13 um sg13_lv device biased in weak
inversion near its trip point, so the currents of all stages move together
over process, supply and temperature (`doc/notes/stage-tracking.rst`). The
oscillation and the closed-loop bandwidth move together with them, but not
in a fixed ratio: slow devices at 0.55 V and 0 C put the fewest oscillation
periods in one closed-loop time constant, and that crossing sets the width
of the D2S stage (`doc/notes/closed-loop-damping.rst`).

## 1 Block diagram

```
           Cin+ 20 pF                    +-------+  o1p  +------+  o2p  +-----+
  inp --------||--------+-- sump ------->| cpair |------>| inv2 |------>| d2s |---+--> out
                        |                |       |  o1n  |      |  o2n  |     |   |
  vmid ---[Cf+ || Rf+]--+         +----->|       |------>|      |------>|     |   |
  (copy of the                    |      +-------+       +------+       +-----+   |
   C-element stack)               |          ^ vcm        |    |                  |
           Cin- 20 pF             |          +--- cmx <---+----+                  |
  inn --------||--------+-- sumn -+                                               |
                        |                                                         |
                        +---[Cf- || Rf-]------------------------------------------+
                                                         10 pF cap_cmim load (bench)
```

The blocks are hand-written SPICE subcircuits, one a file. The table lists
them with their ports.

| Block | File | Ports |
|---|---|---|
| C-element input pair | ip/cpair.sp | inp inn vcm o1p o1n vdd vss |
| Second stage | ip/inv2.sp | o1p o1n o2p o2n vdd vss |
| Common-mode extractor | ip/cmx.sp | o2p o2n vcm vdd vss |
| D2S stage | ip/d2s.sp | o2p o2n out vdd vss |
| Input and feedback network | ip/fbnet.sp | inp inn sump sumn out vdd vss |
| DigOTA | ip/digota.sp | inp inn out vdd vss |
| Amplifier | ip/lerbio.sp | inp inn out vdd vss |

The core is drawn by `layout/lerbio.py` (`make layout`) and its picture is
`doc/lerbio_layout.png`. Every block passes the kit's DRC and matches its
schematic in LVS. The drawn core measures 207,915 um2 (332.2 by 625.9 um,
layout figure lerbio.area_um2 of the lerbio_core sign-off in the CI run of
commit e9020cd). The capacitor array and the power-up path of fbnet, with
its 1000-copy strong vmid stack and its 52 um and 200 um long devices, take
most of it.

## 2 Results

The amplifier rows are judged on the drawn blocks. `signoff/lerbio.toml`
simulates each block from its own extraction, with its share of the routes
between blocks (`layout/routes.py`), and `signoff/lerbio_core.toml`
simulates the flat extraction of the whole drawn core. signoff runs every row
of a configuration that has a layout on the extraction, so the power row on
the schematic blocks is judged again on ip/ alone by
`signoff/lerbio_schematic.toml`. Unless a row says otherwise, the figures
come from one whole CI run of commit e9020cd (`bash .ci/run` in a clean
clone, empty HOME, on the 8-core AMD EPYC machine of the project), which
ended SIGNOFF OPEN on lerbio and lerbio_core and SIGNOFF PASS on
lerbio_schematic, with 174 tests passed. A row that is missed, or has no
figure, is listed with its reason in `signoff/pending`.

The table gives each locked row at the three corners, with its view.

| Row (limit) | tt | ss_0v45_0c | ff_0v55_70c | Run, view | State |
|---|---|---|---|---|---|
| gain_db, 2 mV step (25.4 to 26.6 dB) | 26.089 dB | 26.150 dB | 25.748 dB | step, extracted | met |
| overshoot_pct (at most 20 %) | 0.004 % | 0.085 % | 0.009 % | step, extracted | met |
| ol_gain_db (at least 50 dB) | 62.5 dB | 65.7 dB | 51.94 dB | step, extracted | met |
| typ_gain_db, 100 Hz sine (25.4 to 26.6 dB) | 26.09 dB | | | typ, extracted | met |
| power_nw, step bench (at most 400 nW, tt) | 57.3 nW | 0.92 nW | 2177 nW | step, extracted | met |
| power_schematic_nw, idle (at most 400 nW, tt) | 57.6 nW (extracted), 53.7 nW (schematic) | | | idle | met |
| osc_start_us (at most 1000 us) | 46.1 us | 1158 us | 17.8 us | startup, extracted | pending at ss_0v45_0c |
| osc_start_us, drawn core (at most 1000 us) | 45.9 us | 1162 us | 17.8 us | core, flat extraction | pending at ss_0v45_0c |
| fhp_hz (at most 1 Hz) | 0.0048 Hz | 0.0005 Hz | 0.407 Hz | hpf, extracted | met |
| offset_mv, 24 samples (within 80 mV) | -41.5 to +26.3 mV | | | mismatch, extracted | met |
| cmrr_db, 24 samples (at least 60 dB) | 3.5 to 46.5 dB | | | mismatch, extracted | pending |
| model_gain_error_db (at most 0.3 dB) | 0.004 dB | 0.009 dB | 0.007 dB | model, model against extracted | met |
| noise_uvrms, stretch (at most 8 uVrms) | 352 uVrms | no figure | 369 uVrms | noise, extracted | stretch, missed |
| thd_pct, stretch (at most 0.5 %) | 0.121 % | 0.157 % | 0.055 % | model | stretch, met |

On the schematic the slow corner started at 502 us and its power-up path
settled in 89 us (`signoff sim ... --schematic` runs of the startup and
powerup benches on the sources of commit 60190a8, trtol 1, not run since).
On the drawing the wiring of the gate pump slows the power-up path at
ss_0v45_0c, so the start and both power-up rows miss there
(`doc/notes/extracted-core.rst`, section 4). The flying capacitors of the
pump grew from 100 to 135 fF with the lag phase, which brought those figures
down from 1327, 993 and 591 us (CI run of commit 8601073) but not under
the limits.

The project's own rows follow. They are not locked and never ease a locked
one. The step and overload rows at ss_0v55_0c (the ss corner at 0.55 V)
hold the locked limits where slow devices meet the high supply, and
gain_fine_db holds the gain at ff_0v55_70c at a finer timestep
(`doc/notes/closed-loop-damping.rst`, `doc/notes/fast-corner-gain.rst`).

| Row (limit) | tt | ss_0v45_0c | ff_0v55_70c | Run, view | State |
|---|---|---|---|---|---|
| leak_offset_mv, running gate current (within 20 mV) | 3.9 mV | -11.4 mV | 3.0 mV | hpf, extracted | met |
| powerup_settle_fast_us, 10 us ramp (at most 200 us) | 38.7 us | 663 us | 11.7 us | powerup, extracted | pending at ss_0v45_0c |
| powerup_settle_slow_us, 10 ms ramp (at most 200 us) | 0 us | 280 us | 0 us | powerup, extracted | pending at ss_0v45_0c |
| model_fhp_hz, tt only (at most 1 Hz) | 0.0046 Hz | | | model | met |
| gain_ss055_db, ss at 0.55 V (25.4 to 26.6 dB) | | 26.177 dB | | step, extracted | met |
| overshoot_ss055_pct, ss at 0.55 V (at most 20 %) | | 8.15 % | | step, extracted | met |
| overload_gain_db, 2 mV step after a 16 mV overload, ss at 0.55 V (25.4 to 26.6 dB) | | 26.326 dB | | overload, extracted | met |
| overload_overshoot_pct, the same step (at most 20 %) | | 6.99 % | | overload, extracted | met |
| gain_fine_db, 1/120 of the period (25.4 to 26.6 dB) | | | 25.760 dB | step_fine, extracted | met |

One more row lies outside CI, in `tools/release.toml`: offset_release_mv
holds the offset limit after the power-up path's own release, in all 24
mismatch samples, each run from 0 V through the settle and lag phases and
the release. On the drawing of commit e9020cd (nine samples under `make
release`, fifteen by the same bench command by hand beside a CI run) it
read -54.3 to +48.0 mV, every sample within 80 mV; before the lag phase the
path stored 21 times the OTA's offset on Cf- and read -219.9 to +249.3 mV
(`doc/notes/powerup-offset.rst`). A sample costs 594 to 1,195 CPU s, mostly more than the
10 CPU minutes of a run, which keeps it outside CI.

The step bench prints the figures below (extracted view), which no row
judges. The oscillation and the closed-loop bandwidth move 88 and 75 times
down to ss_0v45_0c and 31 and 11 times up to ff_0v55_70c; the ss corner at
0.55 V holds the fewest periods in one time constant.

| Figure | tt | ss_0v45_0c | ff_0v55_70c | ss at 0.55 V |
|---|---|---|---|---|
| oscillation frequency | 222 kHz | 2.53 kHz | 6.89 MHz | 12.2 kHz |
| closed-loop bandwidth (from the step's time constant) | 4.50 kHz | 59.7 Hz | 51.3 kHz | 417 Hz |
| oscillation periods in one time constant | 7.8 | 6.8 | 21.4 | 4.7 |
| vcm duty at idle | 56.4 % | 60.3 % | 53.1 % | 59.1 % |
| vcm duty after a 20 mV common-mode step | 34.4 % | 34.2 % | 36.9 % | 32.7 % |
| o2p ripple, peak to peak | 242 mV | 197 mV | 324 mV | 224 mV |
| x mean (D2S buffer node) | 232 mV | 216 mV | 237 mV | 263 mV |
| out ripple at the oscillation frequency | 0.48 mV | 0.35 mV | 0.80 mV | 0.35 mV |
| vmid | 249.3 mV | 224.4 mV | 280.4 mV | 271.2 mV |

The hpf bench runs the whole OTA with sump held at its level and reads the
gate current from the devices' own gate-current terminal, averaged over whole
periods (extracted view).

| Figure | tt | ss_0v45_0c | ff_0v55_70c |
|---|---|---|---|
| Rf, worse side | 33,832 Gohm | 373,772 Gohm | 448 Gohm |
| Cf, worse side | 0.970 pF | 0.864 pF | 0.873 pF |
| change of Rf- over +/-100 mV of out | 1.02 times | 1.05 times | 1.01 times |

The mismatch run (24 fixed-seed samples at tt, MOS and cap_cmim mismatch,
extracted view) gave a value in every sample. The table gives the spread.

| Figure | Least | Greatest |
|---|---|---|
| offset_mv | -41.5 mV | +26.3 mV |
| cmrr_db | 3.5 dB | 46.5 dB |
| differential gain | 22.20 dB | 26.50 dB |
| vcm duty at idle | 28.0 % | 78.9 % |
| vcm duty after the 20 mV common-mode step | 19.0 % | 58.7 % |
| output shift after a 50 mV common-mode step (range) | -263 mV | +36 mV |

The differential gain falls to 22.2 dB in sample 11, whose idle duty is
28 %, near the edge of the C-elements' window. The samples draw the
mismatch of every device in turn, so the 31 devices that the lag phase
added to fbnet changed the draws of the fbnet devices after them: a
sample here is not the sample of the same number in earlier runs. No row judges the gain of a
mismatch sample, and the centring of the duty is listed in
`signoff/pending`.

The model (`model/lerbio.py`) computes the amplifier from its equations
with parameters that the model bench takes from block runs at the same
corner: Cin, Cf and the rest of the sumn node from ramps on fbnet, Rf of
each stack from +/-10 mV plateaus, the running gate current with the OTA
in a loop, the input noise of cpair from .noise with vcm held, and the
open-loop gain from a transistor step of the whole amplifier, which also
gives the gain that the model is compared with. Its harmonics come from a
cubic fit of the summing-node error against out over a slow ramp of the
input. The table gives the model bench at each corner (parameters from the
extracted blocks, figures from the model).

| Figure | tt | ss_0v45_0c | ff_0v55_70c |
|---|---|---|---|
| Cin, Cf, Cp (sumn side) | 20.13, 0.982, 0.365 pF | 22.13, 1.078, 0.366 pF | 18.13, 0.886, 0.366 pF |
| open-loop gain from the step | 62.6 dB | 65.9 dB | 52.1 dB |
| midband gain, model against transistors | 26.094 against 26.089 dB | 26.154 against 26.162 dB | 25.763 against 25.756 dB |
| high-pass corner | 0.0046 Hz | 0.00040 Hz | 0.401 Hz |
| low-pass corner | 4.48 kHz | 59.3 Hz | 51.2 kHz |
| output offset, no mismatch | 0.1 mV | 1.0 mV | 5.0 mV |
| input noise, 1 to 150 Hz | 358 uVrms | 400 uVrms | 387 uVrms |
| THD, 4 mVpp at 40 Hz | 0.121 % | 0.157 % | 0.055 % |
| recovery from a 300 mV electrode step, to 10 mV | 224 s | 2,589 s | 2.5 s |

Only the midband gain is compared with the transistors. The model's offset
takes the gate current at vmid and Rf at its return level, where the hpf
bench solves the DC point with the gate current's slope (-11.4 mV at
ss_0v45_0c against the model's 1.0 mV), and its THD rests on a fit whose
terms moved several times with the ramp's span in runs of the working tree
(`signoff/pending`, model_agreement).

The crossings of the signed-off corners are tabulated in
`doc/crossings.rst`.

The whole CI run of commit e9020cd (`bash .ci/run` in a clean clone, empty
HOME, on this 8-core machine) took 1 hour 12 minutes of wall time and
13,640 CPU s (227.3 CPU minutes, user and system, from `/usr/bin/time`
around `.ci/run`), which counts every bench, the three faults of lerbio and
the one of lerbio_core, the tables, the layout, its extraction and checks,
and pytest. The 24 samples of `make release` ran on the same cores beside
it, and its runs took 2.0 to 5.8 CPU ms a time point against 1.9 to 4.6 in
the CI run of commit 31db424, which ran alone (10,339 CPU s, 34 minutes 56
seconds); no CI run of this design ran alone. That is over the 150 CPU
minutes that CI is given and over the 30-minute aim, and is listed in
`signoff/pending` (ci_cpu). The table gives the CPU of each command bench
run in that CI run, as printed in its `cpu_s` (`python3 tools/cpu_table.py
build/signoff/lerbio`). These runs add up to 10,792 CPU s. typ at 706 s
passed the 10 CPU minutes of one run (496 s in the CI run of commit
31db424). The plain decks (powerup, noise, core) print no CPU figure and
are counted in the total only. The lag phase added 31 MOS devices to
fbnet, 192 against 161 a time point.

| Bench | tt | ss_0v45_0c | ff_0v55_70c | ss at 0.55 V |
|---|---|---|---|---|
| step | 130 s | 151 s | 207 s | 195 s |
| step_fine | | | 295 s | |
| overload | | | | 258 s |
| typ | 706 s | | | |
| startup | 23 s | 488 s | 101 s | |
| hpf | 287 s | 363 s | 150 s | |
| idle | 76 s | | | |
| model | 248 s | 299 s | 431 s | |
| mismatch, each of 24 samples | 157 to 300 s, 4,986 s in all | | | |
| hpf with the fault rf_gates_to_vss | 160 s | 167 s | 168 s | |
| startup with the fault cmx_no_inverters | 43 s | 439 s | 189 s | |
| model with the fault rf_gates_to_vss_model | 231 s | | | |

## 3 Use

Two commands do all the set-up on a fresh machine and then run:

```
make typ     # the whole amplifier at the typical corner, 100 Hz sine and step
make test    # build, draw, signoff run on every configuration, pending list, pytest
```

Other targets are `make tables` (gm/ID and inverter-delay tables under
build/tables), `make layout` (the drawn core, its own rule figures and its
extraction), `make corners` and `make mc` (the process, supply and temperature
corners, and the 24-sample mismatch run), `make release` (the 24 mismatch
samples through the power-up path's own release, offset_release_mv of
`tools/release.toml`, about six CPU hours, outside CI), `make crossings`
(each block's bench at the corner crossings, outside CI) and `make -j6 reltol` (every gated
figure of step, mismatch and typ at the bench's reltol and ten times
tighter, outside CI), `make model` (the model bench at the three corners
side by side under build/model, then the model's parameters and figures at
each) and `make datasheet` (signoff on every configuration, then
`doc/datasheet.md` and its plots under doc/plots from those runs and the
model; `make datasheet FROM_LAST=1` reads the last runs under
build/signoff instead). The datasheet in the repository was written by
`python3 tools/datasheet.py --run "whole CI run of commit e9020cd"` from
the build of that CI run.

The project needs these tools on the machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list. |
| ngspice 45 | every bench |
| KLayout with its Python module, Magic and Netgen | the drawn core and its checks |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and PCells |
| Python 3 with numpy, scipy, pytest, gdstk and matplotlib | benches, model, layout, datasheet plots, tests (installed by `make setup`) |

## 4 Verification

The benches are in benches/. The whole-amplifier benches (step, typ,
mismatch, idle, startup) are one command bench, `benches/amp.py`, which
drives the inputs through the electrode model (51 kohm parallel 47 nF a
lead), loads out with two 5 pF cap_cmim units and averages every figure over
whole periods of the common-mode oscillation, counted from vcm crossings.
Because the summing nodes sit behind teraohms, each run starts with a DC
search. A first pass reads the sample's own vmid and the oscillation
period. Search runs then close the loop at DC with a bench resistor across
Cf (R Cf of ten periods) until out - sumn stays within 1 mV over two
windows, and the figure runs go on from the last state without it. Every
run continues from the node voltages at the end of the one before, so the
idle window and each step grow by running on rather than by starting over.
The step is applied once the idle window is quiet in out and, for the
step bench, in sump - sumn, and the final value is read seven closed-loop
time constants after it. A negative open-loop gain voids the run. The
start-up bench ramps the supply from 0 V with no initial conditions.

The benches run at reltol 1e-4, and typ at 2e-3, where its gain moved by
0.0005 dB against 1e-3 (`doc/cpu.rst`, section 5). The whole-amplifier
benches run at trtol 2. `make -j6 reltol` compares each gated figure with a run ten
times tighter. A run that
stops with 'timestep too small' goes on from its last accepted point, first
for three periods with a ceiling four times lower, instead of starting
again. Every run prints its periods and CPU seconds on stderr, which
signoff keeps in the run's command.log.

Three faults are planted as patches in tests/faults/. With every
pseudo-resistor gate returned to vss, in the schematic and the drawing,
signoff counted the fault caught against fhp_hz in the CI run of commit
60190a8 (fhp_hz 10.9 Hz at tt and 310 Hz at ff_0v55_70c). At ss_0v45_0c
the patched run gives 0.140 Hz and meets the row, because Rf there falls
only about 390 times
(`signoff/pending`, rf_gates_to_vss_ss). With one Cin+ unit of the array
drawn as a Cin- unit, LVS of the drawn core fails, and signoff counted that
fault caught in the lerbio_core sign-off. With the extractor's inverters
left out, osc_start_us read 12,800 us (no start) at all three corners on
the schematic (CI run of commit 79f64f6). On the drawing signoff can judge
no catch for that fault, since osc_start_us already misses at ss_0v45_0c
without it, so it is listed in `signoff/pending`.

The core bench of `signoff/lerbio_core.toml` (benches/core.sp) ramps the
supply of the flat extraction of the drawn core from 0 V and prints the
start of the common-mode oscillation, as the startup bench does for the
amplifier built from the block extractions.

What is not met or not built yet is listed, with its reason, in
`signoff/pending`, which `make test` prints. The review of the plan and the
cases that cover each finding are in `doc/design_review.rst`, and each design
failure met so far has a short note in `doc/notes/`.
