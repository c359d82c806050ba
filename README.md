# lerbio

lerbio is a capacitively coupled ECG front-end amplifier for a wearable patch
chip on IHP SG13G2. It runs from a single 0.45 V to 0.55 V supply with no bias
current and no reference pin, and gives 26 dB of midband gain from a 20 pF
input capacitor over a 1 pF feedback capacitor. Its core is a three-stage
digital-based OTA (DigOTA): a pair of Muller C-elements, a second stage of
inverters, a NOR/NAND common-mode extractor that oscillates by itself and
holds the inputs near VDD/2, and an inverter-only differential to
single-ended stage. PMOS pseudo-resistors across the feedback capacitors set
the high-pass corner, and a diode-connected inverter gives the mid-supply
return of the non-inverting side.

## 1 Block diagram

```
           Cin+ 20 pF                    +-------+  o1p  +------+  o2p  +-----+
  inp --------||--------+-- sump ------->| cpair |------>| inv2 |------>| d2s |---+--> out
                        |                |       |  o1n  |      |  o2n  |     |   |
  vmid ---[Cf+ || Rf+]--+         +----->|       |------>|      |------>|     |   |
  (diode-connected                |      +-------+       +------+       +-----+   |
   inverter)                      |          ^ vcm        |    |                  |
           Cin- 20 pF             |          +--- cmx <---+----+                  |
  inn --------||--------+-- sumn -+                                               |
                        |                                                         |
                        +---[Cf- || Rf-]------------------------------------------+
                                                         10 pF cap_cmim load (bench)
```

The blocks are hand-written SPICE subcircuits, one a file.

| Block | File | Ports |
|---|---|---|
| C-element input pair | ip/cpair.sp | inp inn vcm o1p o1n vdd vss |
| Second stage | ip/inv2.sp | o1p o1n o2p o2n vdd vss |
| Common-mode extractor | ip/cmx.sp | o2p o2n vcm vdd vss |
| D2S stage | ip/d2s.sp | o2p o2n out vdd vss |
| Input and feedback network | ip/fbnet.sp | inp inn sump sumn out vdd vss |
| DigOTA | ip/digota.sp | inp inn out vdd vss |
| Amplifier | ip/lerbio.sp | inp inn out vdd vss |

## 2 Results

Every figure below is from the schematic, because no layout is drawn yet. It
comes from one whole CI run (`bash .ci/run` in a clean clone) of commit
55ce2ed, which the README and pending reasons of the next commit describe. A
row that is missed, or has no figure, is listed with its reason in
`signoff/pending`.

| Row (limit) | tt | ss_0v45_0c | ff_0v55_70c | State |
|---|---|---|---|---|
| typ_gain_db, 100 Hz sine (25.4 to 26.6 dB) | 25.77 dB | | | met |
| gain_db, 2 mV step (25.4 to 26.6 dB) | 25.79 dB | 27.13 dB | 21.74 dB | pending |
| overshoot_pct (at most 20 %) | 10.4 % | 54.1 % | 11.9 % | pending |
| ol_gain_db (at least 50 dB) | 62.9 dB | 44.2 dB | 30.4 dB | pending |
| power_nw (at most 400 nW, tt) | 37.0 nW | 1.6 nW | 580 nW | met |
| power_schematic_nw, idle (at most 400 nW, tt) | 36.9 nW | | | met |
| osc_start_us (at most 1000 us) | 455 us | 9.4 us | 112 us | met |
| fhp_hz (at most 1 Hz) | 0.050 Hz | 0.0082 Hz | 0.93 Hz | met |
| offset_mv, 24 samples (within 80 mV) | -32.5 to +19.5 mV | | | met |
| cmrr_db, 24 samples (at least 60 dB) | 9.8 to 94 dB | | | pending |
| model_gain_error_db (at most 0.3 dB) | not built | | | pending |
| noise_uvrms, stretch (at most 8 uVrms) | no figure | | | pending |
| thd_pct, stretch (at most 0.5 %) | not built | | | pending |

The benches print further figures that no row judges. The table gives them
from the same run.

| Figure | tt | ss_0v45_0c | ff_0v55_70c |
|---|---|---|---|
| oscillation frequency (step bench) | 71.7 kHz | 0.73 kHz | 1.9 MHz |
| vmid (step bench) | 251.1 mV | 222.3 mV | 321.1 mV |
| Rf, worse side (hpf) | 3177 Gohm | 18367 Gohm | 189 Gohm |
| Cf (hpf) | 1.006 pF | 1.054 pF | 0.904 pF |
| net leakage into a summing node (hpf) | 33.6 fA | 6.4 fA | 114 fA |
| leak_offset_mv (hpf) | 99.5 mV | 118.1 mV | 19.9 mV |
| summing nodes within 10 mV of vmid (startup) | 610 us | 60 ms | 308 us |
| differential gain in the mismatch samples | 20.8 to 26.1 dB | | |

`make reltol` ran the step bench at tt with reltol 1e-6, on the design as it
was before the pseudo-resistor devices were lengthened from 40 um to 48 um.
It gave ol_gain_db = 58.0 dB, gain_db = 25.79 dB and overshoot_pct = 10.2 %,
where the run at 1e-4 of that design gave 64.4 dB, 25.81 dB and 10.3 %. The
open-loop figure therefore sits at the resolution of its measurement.

The CPU time of each run, from the `cpu_s` figure that every command bench
prints (`tools/cpu_table.py`), is given below. The spec check of the run took
1756 s on 8 cores.

| Bench | tt | ss_0v45_0c | ff_0v55_70c |
|---|---|---|---|
| step | 138 s | 210 s | 491 s |
| typ | 431 s | | |
| startup | 14 s | 28 s | 423 s |
| idle | 11 s | | |
| hpf | 11 s | 497 s | 9 s |
| mismatch, each of 24 samples | 226 to 792 s | | |

## 3 Use

Two commands do all the set-up on a fresh machine and then run:

```
make typ     # the whole amplifier at the typical corner, 100 Hz sine and step
make test    # build, signoff run on every configuration, pending list, pytest
```

Other targets are `make tables` (gm/ID and inverter-delay tables under
build/tables), `make corners` and `make mc` (process, supply and temperature
corners, and the 24-sample mismatch run). `make layout`, `make model` and
`make datasheet` are not built yet and fail with a message.

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list. |
| ngspice 45 | every bench |
| IHP SG13G2 kit under `$PDK_ROOT` | device models |
| Python 3 with numpy, scipy and pytest | benches, tests (installed by `make setup`) |

## 4 Verification

The benches are in benches/. The whole-amplifier benches (step, typ,
mismatch, idle) are one command bench, `benches/amp.py`, which drives the
inputs through the electrode model (51 kohm parallel 47 nF a lead), loads out
with ten 1 pF cap_cmim units and averages every figure over whole periods of
the common-mode oscillation, counted from vcm crossings. Because the summing
nodes sit behind teraohms, each of them starts with a DC search: a first
pass reads the sample's own vmid, sump starts there, and sumn and out are
moved together until out, extrapolated over the settling of the fast loop,
equals sumn. The start-up bench ramps the supply from 0 V with no initial
conditions.

What is not met or not built yet is listed, with its reason, in
`signoff/pending`, which `make test` prints. The review of the plan and the
cases that cover each finding are in `doc/design_review.rst`, and each
design failure met so far has a short note in `doc/notes/`.
