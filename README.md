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
stack gives vmid, the mid-supply return of the non-inverting side.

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
schematic in LVS. The drawn core measures 117,527 um2, most of it the 72-unit
capacitor array.

## 2 Results

Every figure below is from the schematic with wire estimates. The core is
drawn and passes DRC and LVS, but no block has its layout key in the
sign-off configuration yet, so the rows meant for the extracted layout are
still judged on the schematic. The figures come from one whole CI run
(`bash .ci/run` in a clean clone, empty HOME) of commit 527003f, which ended
SIGNOFF FAIL because two faults and five mismatch samples were not yet on
the pending list. Later commits change what that run measured in these
ways. The start-up bench now counts only cycles of like length, so a blip
during the supply ramp followed by a stuck vcm no longer counts as a start,
and its figures come from `signoff sim ... startup` runs of commit 885c36c.
leak_offset_mv became a row of the project's own, the typ run got an hour,
the noise bench holds the power-up switch nodes too, and the subcircuit
parser moved to one place. A row that is missed, or has no figure, is listed
with its reason in `signoff/pending`.

The table gives each locked row at the three corners.

| Row (limit) | tt | ss_0v45_0c | ff_0v55_70c | State |
|---|---|---|---|---|
| gain_db, 2 mV step (25.4 to 26.6 dB) | 25.87 dB | 25.90 dB | 25.76 dB | met |
| overshoot_pct (at most 20 %) | 0.07 % | 3.6 % | 0.01 % | met |
| ol_gain_db (at least 50 dB) | 62.5 dB | 65.3 dB | 57.3 dB | met |
| typ_gain_db, 100 Hz sine (25.4 to 26.6 dB) | 25.87 dB | | | met |
| power_nw, step bench (at most 400 nW, tt) | 52.5 nW | 0.89 nW | 1988 nW | met |
| power_schematic_nw, idle (at most 400 nW, tt) | 52.7 nW | | | met |
| osc_start_us (at most 1000 us) | 66 us | 7319 us | 16 us | pending |
| fhp_hz (at most 1 Hz) | 0.048 Hz | 0.0020 Hz | 1.19 Hz | pending |
| offset_mv, 24 samples (within 80 mV) | -37.9 to +21.2 mV, 19 of 24 samples | | | pending |
| cmrr_db, 24 samples (at least 60 dB) | 6.3 to 44.3 dB, 19 of 24 samples | | | pending |
| model_gain_error_db (at most 0.3 dB) | not built | | | pending |
| noise_uvrms, stretch (at most 8 uVrms) | 345 uVrms | no figure | 358 uVrms | stretch, missed |
| thd_pct, stretch (at most 0.5 %) | not built | | | pending |

The project's own rows follow. They are not locked and never ease a locked
one.

| Row (limit) | tt | ss_0v45_0c | ff_0v55_70c | State |
|---|---|---|---|---|
| leak_offset_mv, running gate current (within 20 mV) | 142.6 mV | 167.5 mV | 23.3 mV | pending |
| powerup_settle_fast_us, 10 us ramp (at most 200 us) | 91 us | 1000 us or more | 22 us | pending |
| powerup_settle_slow_us, 10 ms ramp (at most 200 us) | 0 us | 1000 us or more | 0 us | pending |

The step bench prints the figures below, which no row judges. They show the
stages tracking: the oscillation and the closed-loop bandwidth move
together, 74 to 87 times down to ss_0v45_0c and 13 to 32 times up to
ff_0v55_70c.

| Figure | tt | ss_0v45_0c | ff_0v55_70c |
|---|---|---|---|
| oscillation frequency | 277 kHz | 3.18 kHz | 8.76 MHz |
| closed-loop bandwidth (from the step's time constant) | 6.6 kHz | 89 Hz | 85 kHz |
| oscillation periods in one time constant | 6.7 | 5.7 | 16 |
| vcm duty at idle | 56.2 % | 61.0 % | 52.9 % |
| vcm duty after a 20 mV common-mode step | 33.6 % | 33.7 % | 35.3 % |
| o2p and o2n ripple, peak to peak | 168 mV | 130 mV | 222 mV |
| x mean (D2S buffer node) | 235 mV | 216 mV | 238 mV |
| out ripple at the oscillation frequency | 0.33 mV | 0.24 mV | 0.51 mV |
| vmid | 249.3 mV | 224.4 mV | 280.4 mV |

The hpf bench runs the whole OTA with sump held at its level and reads the
gate current from the devices' own gate-current terminal, averaged over whole
periods.

| Figure | tt | ss_0v45_0c | ff_0v55_70c |
|---|---|---|---|
| Rf-, worse side | 3309 Gohm | 73,420 Gohm | 148 Gohm |
| Cf- | 1.006 pF | 1.105 pF | 0.906 pF |
| gate current into a summing node at its DC point | 17.4 fA | 1.24 fA | 174 fA |
| change of Rf- over +/-100 mV of out | 10.8 times | 15.2 times | 5.5 times |

The mismatch run (24 fixed-seed samples at tt, MOS and cap_cmim mismatch)
gave a value in 19 samples. Four ran past the 30 minutes a run may take,
because the DC search guessed their time constant 4 to 30 times too long,
and one search stopped just outside its tolerance. The table gives the
spread of the 19.

| Figure | Least | Greatest |
|---|---|---|
| offset_mv | -37.9 mV | +21.2 mV |
| cmrr_db | 6.3 dB | 44.3 dB |
| differential gain | 25.36 dB | 26.08 dB |
| vcm duty at idle | 31.4 % | 89.4 % |
| vcm duty after the 20 mV common-mode step | 21.1 % | 73.6 % |
| output shift after a 50 mV common-mode step (range) | -256 mV | +54 mV |

The crossings (ff at 0.45 V and 70 C, sf and fs at 0.45 V and 0.55 V, ss
with bcs and ff with wcs passives) were run as whole-amplifier steps with an
exploration script outside the project, which met gain, overshoot and
open-loop gain at all seven. `make crossings` runs them from the committed
benches and has not been run yet.

The CPU time of each run, from the `cpu_s` figure of the command benches,
is given below. One oscillation period costs 370 to 490 CPU ms in the step
runs (two 5 pF load units, six saved vectors at most, trtol 1). The whole
CI run took 70 minutes on 8 cores.

| Bench | tt | ss_0v45_0c | ff_0v55_70c |
|---|---|---|---|
| step | 260 s | 402 s | 842 s |
| typ | 1126 s | | |
| startup (commit 885c36c) | 601 s | 67 s | 95 s |
| hpf | 155 s | 539 s | 150 s |
| mismatch, each of 24 samples | 354 to 1263 s (19 samples); 5 samples stopped at 30 minutes | | |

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
at the corner crossings, outside CI) and `make reltol` (the step bench at
reltol 1e-6). `make model` and `make datasheet` are not built yet and fail
with a message.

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
search. A first pass reads the sample's own vmid, sump starts there, and
sumn and out are moved together until out, extrapolated over the settling of
the fast loop, equals sumn. The step is applied once the idle window is
quiet, and the final value is read seven closed-loop time constants after
it, with the span counted in time constants and periods. A negative
open-loop gain voids the run. The start-up bench ramps the supply from 0 V
with no initial conditions.

Two faults are planted as patches in tests/faults/: every pseudo-resistor
gate returned to vss (against fhp_hz, which then reads 11.4 Hz at tt) and the
extractor's inverters left out (against osc_start_us, which then reads
4000 us or more). Signoff counts a fault as caught only where its row passes
without it, so both stay on the pending list while fhp_hz misses at
ff_0v55_70c and osc_start_us at ss_0v45_0c.

What is not met or not built yet is listed, with its reason, in
`signoff/pending`, which `make test` prints. The review of the plan and the
cases that cover each finding are in `doc/design_review.rst`, and each design
failure met so far has a short note in `doc/notes/`.
