# lerbio

lerbio is a capacitively coupled ECG front-end amplifier for a wearable patch
chip on IHP SG13G2. It runs from a single 0.45 V to 0.55 V supply with no bias
current and no reference pin, and gives 26 dB of midband gain from a 20 pF
input capacitor over a 1 pF feedback capacitor. Its core is a three-stage
digital-based OTA (DigOTA): a pair of Muller C-elements, a second stage of
inverters, a NOR/NAND common-mode extractor that oscillates by itself and
holds the inputs near their balance point, and an inverter-only differential
to single-ended stage. PMOS pseudo-resistors across the feedback capacitors
set the high-pass corner, and a diode-connected copy of the C-element input
stack gives vmid, the mid-supply return of the non-inverting side. A PMOS
on each summing node draws back the gate current of the C-element inputs,
and at power-up thick-oxide switches with pumped gates bring the summing
nodes to vmid until a supply-slope detector releases them.

Every device of the DigOTA is a 0.13 um sg13_lv device biased in weak
inversion near its trip point, so the currents of all stages move together
over process, supply and temperature. The oscillation and the closed-loop
bandwidth therefore keep their ratio at every corner
(`doc/notes/stage-tracking.rst`).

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
schematic in LVS. The drawn core measures 206,446 um2 (376.2 by 548.8 um,
layout figure lerbio.area_um2 of the lerbio_core sign-off in the CI run of
commit 79f64f6).
The capacitor array and the power-up path of fbnet, with its 1000-copy
strong vmid stack and its 52 um and 200 um long devices, take most of it.

## 2 Results

Every figure below is from the schematic. The core is drawn and passes DRC
and LVS, but no block has its layout key in the sign-off configuration, so
the rows meant for the extracted layout are still judged on the schematic
(`signoff/pending`, extracted_rows). The figures come from one whole CI run
of commit 79f64f6 (`bash .ci/run` in a clean clone, empty HOME, on the
8-core AMD EPYC machine of the project), which ended SIGNOFF OPEN on both
configurations with 107 tests passed. A row that is missed, or has no
figure, is listed with its reason in `signoff/pending`.

The table gives each locked row at the three corners.

| Row (limit) | tt | ss_0v45_0c | ff_0v55_70c | Run | State |
|---|---|---|---|---|---|
| gain_db, 2 mV step (25.4 to 26.6 dB) | 25.87 dB | 25.91 dB | 25.75 dB | step | met |
| overshoot_pct (at most 20 %) | 0.02 % | 3.5 % | 0.01 % | step | met |
| ol_gain_db (at least 50 dB) | 62.7 dB | 65.2 dB | 57.1 dB | step | met |
| typ_gain_db, 100 Hz sine (25.4 to 26.6 dB) | 25.87 dB | | | typ | met |
| power_nw, step bench (at most 400 nW, tt) | 57.0 nW | 1.12 nW | 2113 nW | step | met |
| power_schematic_nw, idle (at most 400 nW, tt) | 57.1 nW | | | idle | met |
| osc_start_us (at most 1000 us) | 22.2 us | 14.9 us | 10.5 us | startup | met |
| fhp_hz (at most 1 Hz) | 0.0049 Hz | 0.0005 Hz | 0.395 Hz | hpf | met |
| offset_mv, 24 samples (within 80 mV) | -33.0 to +30.3 mV | | | mismatch | met |
| cmrr_db, 24 samples (at least 60 dB) | 9.1 to 49.9 dB | | | mismatch | pending |
| model_gain_error_db (at most 0.3 dB) | not built | | | | pending |
| noise_uvrms, stretch (at most 8 uVrms) | 345 uVrms | no figure | 360 uVrms | noise | stretch, missed |
| thd_pct, stretch (at most 0.5 %) | not built | | | | pending |

The project's own rows follow. They are not locked and never ease a locked
one.

| Row (limit) | tt | ss_0v45_0c | ff_0v55_70c | Run | State |
|---|---|---|---|---|---|
| leak_offset_mv, running gate current (within 20 mV) | 3.6 mV | -8.3 mV | 2.9 mV | hpf | met |
| powerup_settle_fast_us, 10 us ramp (at most 200 us) | 9.4 us | 88 us | 3.0 us | powerup | met |
| powerup_settle_slow_us, 10 ms ramp (at most 200 us) | 0 us | 0 us | 0 us | powerup | met |

The step bench prints the figures below, which no row judges. They show the
stages tracking: the oscillation and the closed-loop bandwidth move
together, 87 and 74 times down to ss_0v45_0c and 32 and 13 times up to
ff_0v55_70c.

| Figure | tt | ss_0v45_0c | ff_0v55_70c |
|---|---|---|---|
| oscillation frequency | 276 kHz | 3.17 kHz | 8.90 MHz |
| closed-loop bandwidth (from the step's time constant) | 6.56 kHz | 89 Hz | 85.5 kHz |
| oscillation periods in one time constant | 6.7 | 5.7 | 16.6 |
| vcm duty at idle | 56.2 % | 61.1 % | 52.9 % |
| vcm duty after a 20 mV common-mode step | 33.5 % | 33.7 % | 35.2 % |
| o2p and o2n ripple, peak to peak | 168 mV | 130 mV | 222 mV |
| x mean (D2S buffer node) | 235 mV | 216 mV | 238 mV |
| out ripple at the oscillation frequency | 0.33 mV | 0.24 mV | 0.51 mV |
| vmid | 249.3 mV | 224.4 mV | 280.4 mV |

The hpf bench runs the whole OTA with sump held at its level and reads the
gate current from the devices' own gate-current terminal, averaged over whole
periods.

| Figure | tt | ss_0v45_0c | ff_0v55_70c |
|---|---|---|---|
| Rf, worse side | 32,635 Gohm | 438,315 Gohm | 446 Gohm |
| change of Rf- over +/-100 mV of out | 1.03 times | 1.44 times | 1.01 times |

The mismatch run (24 fixed-seed samples at tt, MOS and cap_cmim mismatch)
gave a value in every sample. The table gives the spread. The samples are
not the draws of earlier runs, because the vmid copy of the smaller
power-up path is one device with m = 10 and takes fewer random draws.

| Figure | Least | Greatest |
|---|---|---|
| offset_mv | -33.0 mV | +30.3 mV |
| cmrr_db | 9.1 dB | 49.9 dB |
| differential gain | 25.54 dB | 26.18 dB |
| vcm duty at idle | 28.8 % | 93.6 % |
| vcm duty after the 20 mV common-mode step | 16.5 % | 78.2 % |
| output shift after a 50 mV common-mode step (range) | -267 mV | +41 mV |

The crossings of the signed-off corners are tabulated in
`doc/crossings.rst`.

The CI run took 17 minutes 41 seconds of wall time and 5,511 CPU s (91.8
CPU minutes, user and system, from `/usr/bin/time` around `.ci/run`), which
counts every bench, both faults, the tables, the layout, its checks and
pytest. The table gives the CPU of each command bench run, as printed in its
`cpu_s` (`python3 tools/cpu_table.py build/signoff/lerbio`). No run passed
10 CPU minutes; typ at 398 s is the longest. These runs add up to 4,649 CPU
s. The plain decks (powerup, noise) print no CPU figure and are counted in
the total only. A time point of the whole amplifier evaluates 161 MOS
devices and costs about 3.0 CPU ms at reltol 1e-4, so one oscillation
period costs about 0.3 CPU s. `doc/cpu.rst` compares the benches before and
after the changes that brought the CI run from 107 minutes down.

| Bench | tt | ss_0v45_0c | ff_0v55_70c |
|---|---|---|---|
| step | 85 s | 101 s | 134 s |
| typ | 398 s | | |
| startup | 20 s | 47 s | 89 s |
| hpf | 117 s | 320 s | 116 s |
| idle | 47 s | | |
| mismatch, each of 24 samples | 87 to 232 s, 2,707 s in all | | |
| hpf with the fault rf_gates_to_vss | 114 s | 134 s | 113 s |
| startup with the fault cmx_no_inverters | 23 s | 27 s | 57 s |

## 3 Use

Two commands do all the set-up on a fresh machine and then run:

```
make typ     # the whole amplifier at the typical corner, 100 Hz sine and step
make test    # build, draw, signoff run on every configuration, pending list, pytest
```

Other targets are `make tables` (gm/ID and inverter-delay tables under
build/tables), `make layout` (the drawn core, its own rule figures and its
extraction), `make corners` and `make mc` (the process, supply and temperature
corners, and the 24-sample mismatch run), `make crossings` (each block's bench
at the corner crossings, outside CI) and `make -j6 reltol` (every gated
figure of step, mismatch and typ at the bench's reltol and ten times
tighter, outside CI). `make model` and `make datasheet` are not built yet
and fail with a message.

The project needs these tools on the machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list. |
| ngspice 45 | every bench |
| KLayout with its Python module, Magic and Netgen | the drawn core and its checks |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and PCells |
| Python 3 with numpy, scipy, pytest and gdstk | benches, layout, tests (installed by `make setup`) |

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

The benches run at reltol 1e-4, and typ at 1e-3, where its gain moved by
under 0.001 dB against 1e-4 (`doc/notes/electrode-timestep.rst`). A run that
stops with 'timestep too small' goes on from its last accepted point, first
for three periods with a ceiling four times lower, instead of starting
again. Every run prints its periods and CPU seconds on stderr, which
signoff keeps in the run's command.log.

Two faults are planted as patches in tests/faults/, and signoff counted
both as caught in the CI run. With every pseudo-resistor gate returned to
vss, fhp_hz read 10.96 Hz at tt and 309 Hz at ff_0v55_70c. At ss_0v45_0c the
patched run gave 0.127 Hz, which meets the row, because Rf there falls only
about 380 times. With the extractor's inverters left out, osc_start_us read
12,800 us (no start) at all three corners. A third fault, one Cin+ unit
wired to Cin-, against LVS of the drawn core, is not written yet.

What is not met or not built yet is listed, with its reason, in
`signoff/pending`, which `make test` prints. The review of the plan and the
cases that cover each finding are in `doc/design_review.rst`, and each design
failure met so far has a short note in `doc/notes/`.
