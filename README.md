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
schematic in LVS. The drawn core measures 195,942 um2 (329.8 by 594.2 um,
layout figure lerbio.area_um2 of the lerbio_core sign-off in the CI run of
commit 8601073). The capacitor array and the power-up path of fbnet, with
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
come from one whole CI run of commit 8601073 (`bash .ci/run` in a clean
clone, empty HOME, on the 8-core AMD EPYC machine of the project), which
ended SIGNOFF OPEN on lerbio and lerbio_core and SIGNOFF PASS on
lerbio_schematic, with 172 tests passed. A row that is missed, or has no
figure, is listed with its reason in `signoff/pending`.

The table gives each locked row at the three corners, with its view.

| Row (limit) | tt | ss_0v45_0c | ff_0v55_70c | Run, view | State |
|---|---|---|---|---|---|
| gain_db, 2 mV step (25.4 to 26.6 dB) | 26.108 dB | 26.163 dB | 25.770 dB | step, extracted | met |
| overshoot_pct (at most 20 %) | 0.004 % | 0.067 % | 0.007 % | step, extracted | met |
| ol_gain_db (at least 50 dB) | 62.5 dB | 65.8 dB | 51.96 dB | step, extracted | met |
| typ_gain_db, 100 Hz sine (25.4 to 26.6 dB) | 26.11 dB | | | typ, extracted | met |
| power_nw, step bench (at most 400 nW, tt) | 57.3 nW | 0.92 nW | 2174 nW | step, extracted | met |
| power_schematic_nw, idle (at most 400 nW, tt) | 57.6 nW (extracted), 53.6 nW (schematic) | | | idle | met |
| osc_start_us (at most 1000 us) | 49.5 us | 1327 us | 17.1 us | startup, extracted | pending at ss_0v45_0c |
| osc_start_us, drawn core (at most 1000 us) | 49.3 us | 1324 us | 17.1 us | core, flat extraction | pending at ss_0v45_0c |
| fhp_hz (at most 1 Hz) | 0.0046 Hz | 0.0005 Hz | 0.407 Hz | hpf, extracted | met |
| offset_mv, 24 samples (within 80 mV) | -50.0 to +23.7 mV | | | mismatch, extracted | met |
| cmrr_db, 24 samples (at least 60 dB) | 3.3 to 37.5 dB | | | mismatch, extracted | pending |
| model_gain_error_db (at most 0.3 dB) | 0.006 dB | 0.032 dB | 0.008 dB | model, model against extracted | met |
| noise_uvrms, stretch (at most 8 uVrms) | 352 uVrms | no figure | 369 uVrms | noise, extracted | stretch, missed |
| thd_pct, stretch (at most 0.5 %) | 0.123 % | 0.084 % | 0.082 % | model | stretch, met |

On the schematic the slow corner started at 502 us and its power-up path
settled in 89 us (`signoff sim ... --schematic` runs of the startup and
powerup benches on the sources of commit 60190a8, trtol 1, not run since).
On the drawing the wiring of the gate pump slows the power-up path at
ss_0v45_0c, so the start and both power-up rows miss there
(`doc/notes/extracted-core.rst`, section 4).

The project's own rows follow. They are not locked and never ease a locked
one. The step and overload rows at ss_0v55_0c (the ss corner at 0.55 V)
hold the locked limits where slow devices meet the high supply, and
gain_fine_db holds the gain at ff_0v55_70c at a finer timestep
(`doc/notes/closed-loop-damping.rst`, `doc/notes/fast-corner-gain.rst`).

| Row (limit) | tt | ss_0v45_0c | ff_0v55_70c | Run, view | State |
|---|---|---|---|---|---|
| leak_offset_mv, running gate current (within 20 mV) | 3.9 mV | -9.3 mV | 3.1 mV | hpf, extracted | met |
| powerup_settle_fast_us, 10 us ramp (at most 200 us) | 45.5 us | 993 us | 14.3 us | powerup, extracted | pending at ss_0v45_0c |
| powerup_settle_slow_us, 10 ms ramp (at most 200 us) | 0 us | 591 us | 0 us | powerup, extracted | pending at ss_0v45_0c |
| model_fhp_hz, tt only (at most 1 Hz) | 0.0046 Hz | | | model | met |
| gain_ss055_db, ss at 0.55 V (25.4 to 26.6 dB) | | 26.198 dB | | step, extracted | met |
| overshoot_ss055_pct, ss at 0.55 V (at most 20 %) | | 8.18 % | | step, extracted | met |
| overload_gain_db, 2 mV step after a 16 mV overload, ss at 0.55 V (25.4 to 26.6 dB) | | 26.342 dB | | overload, extracted | met |
| overload_overshoot_pct, the same step (at most 20 %) | | 6.99 % | | overload, extracted | met |
| gain_fine_db, 1/120 of the period (25.4 to 26.6 dB) | | | 25.777 dB | step_fine, extracted | met |

One more row lies outside CI, in `tools/release.toml`: offset_release_mv
holds the offset limit after the power-up path's own release, in all 24
mismatch samples. Its one run (`make release`, on the drawing of commit
f2b4638) read -219.9 to +249.3 mV, 17 samples outside; the path stores 21
times the OTA's offset on Cf- (`doc/notes/powerup-offset.rst`; listed as
release_offset).

The step bench prints the figures below (extracted view), which no row
judges. The oscillation and the closed-loop bandwidth move 88 and 76 times
down to ss_0v45_0c and 31 and 11 times up to ff_0v55_70c; the ss corner at
0.55 V holds the fewest periods in one time constant.

| Figure | tt | ss_0v45_0c | ff_0v55_70c | ss at 0.55 V |
|---|---|---|---|---|
| oscillation frequency | 222 kHz | 2.53 kHz | 6.89 MHz | 12.2 kHz |
| closed-loop bandwidth (from the step's time constant) | 4.51 kHz | 59.7 Hz | 51.3 kHz | 417 Hz |
| oscillation periods in one time constant | 7.8 | 6.7 | 21.4 | 4.7 |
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
| Rf, worse side | 35,453 Gohm | 392,949 Gohm | 448 Gohm |
| Cf, worse side | 0.970 pF | 0.787 pF | 0.873 pF |
| change of Rf- over +/-100 mV of out | 1.02 times | 1.15 times | 1.01 times |

The mismatch run (24 fixed-seed samples at tt, MOS and cap_cmim mismatch,
extracted view) gave a value in every sample. The table gives the spread.

| Figure | Least | Greatest |
|---|---|---|
| offset_mv | -50.0 mV | +23.7 mV |
| cmrr_db | 3.3 dB | 37.5 dB |
| differential gain | 21.99 dB | 26.52 dB |
| vcm duty at idle | 27.4 % | 81.9 % |
| vcm duty after the 20 mV common-mode step | 18.5 % | 64.0 % |
| output shift after a 50 mV common-mode step (range) | -267 mV | +35 mV |

The differential gain falls to 22.0 dB in sample 11, whose idle duty is
27 %, near the edge of the C-elements' window. No row judges the gain of a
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
| Cin, Cf, Cp (sumn side) | 20.13, 0.980, 0.361 pF | 22.13, 1.076, 0.361 pF | 18.13, 0.883, 0.361 pF |
| open-loop gain from the step | 62.5 dB | 66.5 dB | 52.1 dB |
| midband gain, model against transistors | 26.114 against 26.108 dB | 26.172 against 26.140 dB | 25.783 against 25.775 dB |
| high-pass corner | 0.0046 Hz | 0.00038 Hz | 0.403 Hz |
| low-pass corner | 4.49 kHz | 59.7 Hz | 51.3 kHz |
| output offset, no mismatch | -1.3 mV | -13.1 mV | 5.0 mV |
| input noise, 1 to 150 Hz | 358 uVrms | 400 uVrms | 387 uVrms |
| THD, 4 mVpp at 40 Hz | 0.123 % | 0.084 % | 0.082 % |
| recovery from a 300 mV electrode step, to 10 mV | 228 s | 3,908 s | 2.5 s |

Only the midband gain is compared with the transistors. The model's offset
takes the gate current at vmid and Rf at its return level, where the hpf
bench solves the DC point with the gate current's slope (-9.3 mV at
ss_0v45_0c against the model's -13.1 mV), and its THD rests on a fit whose
terms moved several times with the ramp's span in runs of the working tree
(`signoff/pending`, model_agreement).

The crossings of the signed-off corners are tabulated in
`doc/crossings.rst`.

The whole CI run of commit 8601073 (`bash .ci/run` in a clean clone, empty
HOME, on this 8-core machine) took 33 minutes 32 seconds of wall time and
9,787 CPU s (163.1 CPU minutes, user and system, from `/usr/bin/time`
around `.ci/run`), which counts every bench, the three faults of lerbio and
the one of lerbio_core, the tables, the layout, its extraction and checks,
and pytest. That is over the 150 CPU minutes that CI is given and over the
30-minute aim, and is listed in `signoff/pending` (ci_cpu). The table gives
the CPU of each command bench run in that CI run, as printed in its `cpu_s`
(`python3 tools/cpu_table.py build/signoff/lerbio`). These runs add up to
7,853 CPU s. No run passed 10 CPU minutes; typ at 478 s is the longest. The
plain decks (powerup, noise, core) print no CPU figure and are counted in
the total only. On the extraction a time point of the whole amplifier
costs about 3 to 4 CPU ms and a period 0.3 to 0.6 CPU s.

| Bench | tt | ss_0v45_0c | ff_0v55_70c | ss at 0.55 V |
|---|---|---|---|---|
| step | 114 s | 127 s | 164 s | 123 s |
| step_fine | | | 198 s | |
| overload | | | | 171 s |
| typ | 478 s | | | |
| startup | 19 s | 322 s | 75 s | |
| hpf | 244 s | 261 s | 147 s | |
| idle | 55 s | | | |
| model | 175 s | 199 s | 292 s | |
| mismatch, each of 24 samples | 131 to 216 s, 3,701 s in all | | | |
| hpf with the fault rf_gates_to_vss | 153 s | 158 s | 135 s | |
| startup with the fault cmx_no_inverters | 13 s | 315 s | 32 s | |
| model with the fault rf_gates_to_vss_model | 182 s | | | |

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
`tools/release.toml`, over two CPU hours, outside CI), `make crossings`
(each block's bench at the corner crossings, outside CI) and `make -j6 reltol` (every gated
figure of step, mismatch and typ at the bench's reltol and ten times
tighter, outside CI), `make model` (the model bench at the three corners
side by side under build/model, then the model's parameters and figures at
each) and `make datasheet` (signoff on every configuration, then
`doc/datasheet.md` and its plots under doc/plots from those runs and the
model; `make datasheet FROM_LAST=1` reads the last runs under
build/signoff instead). The datasheet in the repository was written by
`python3 tools/datasheet.py --run "whole CI run of commit 8601073"` from
the build of that CI run, with the datasheet script of the commit after it
(its wording of Cf and of the release time).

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
