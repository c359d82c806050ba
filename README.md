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

RESULTS_TABLE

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
