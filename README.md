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

RESULTS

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

Two faults are planted as patches in tests/faults/ and must be caught by
signoff: every pseudo-resistor gate returned to vss (against fhp_hz) and the
extractor's inverters left out (against osc_start_us).

What is not met or not built yet is listed, with its reason, in
`signoff/pending`, which `make test` prints. The review of the plan and the
cases that cover each finding are in `doc/design_review.rst`, and each design
failure met so far has a short note in `doc/notes/`.
