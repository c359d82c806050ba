#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sizes.py   device sizes of every block, with reasons
# ---------------------------------------------------------------------------

import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NARROW = ROOT / "build" / "tables" / "narrow.csv"

TRIP_VGS = 0.25         # |Vgs| at the trip point of the typical supply
NARROW_W = 0.15         # um, the width of the narrow table


class SizingError(RuntimeError):
    """A table that is missing or cannot give the size asked of it."""


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def load_narrow(path=NARROW):
    if not Path(path).is_file():
        raise SizingError(f"{path} is missing; run make tables")
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            try:
                key = (row["kind"], float(row["l_um"]), round(float(row["vgs"]), 3))
                table[key] = float(row["id"])
            except (KeyError, ValueError) as error:
                raise SizingError(f"{path}: unparsed row {row}") from error
    if not table:
        raise SizingError(f"{path} holds no rows")
    return table


def current(table, kind, length, vgs):
    """Drain current of a 0.15 um wide device, log-interpolated in length."""
    lengths = sorted({key[1] for key in table if key[0] == kind and key[2] == round(vgs, 3)})
    if not lengths or not lengths[0] <= length <= lengths[-1]:
        raise SizingError(f"{kind} at L = {length} um and {vgs} V is outside the table")
    currents = [table[(kind, value, round(vgs, 3))] for value in lengths]
    return float(np.exp(np.interp(math.log(length), np.log(lengths), np.log(currents))))


def um(value):
    return f"{value:g}u"


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

D2S_STACK = 4           # series devices in each d2s pull-up and pull-down
D2S_NMOS_W = 0.65       # sets Gm3: the loop crossover against the oscillation at ss, 0.55 V, 0 C
D2S_PMOS_W = 0.23        # 0.225 draws off the kit grid
LOAD_STACK = 7          # series devices in each first-stage load


def d2s_sizes(table):
    """Four equal inverters, each a stack of short devices at its trip point."""
    unit = current(table, "nmos", 0.13, TRIP_VGS)
    estimate = unit * D2S_NMOS_W / NARROW_W / D2S_STACK
    reasons = {
        "n": f"stack of {D2S_STACK}, about {estimate * 1e9:.1f} nA at vdd/2 (narrow table), sets Gm3",
        "p": "trip at the o2 level, the NMOS width over 2.8",
    }
    rows = []
    for inverter in ("1b", "2b", "3b", "1a"):
        for kind, width in (("p", D2S_PMOS_W), ("n", D2S_NMOS_W)):
            for index in range(1, D2S_STACK + 1):
                reason = reasons[kind] if inverter == "1b" and index == 1 else \
                    f"equal to INV1B, stack device {index}"
                rows.append(("d2s", f"x{kind}{inverter}{index}", width, 0.13, reason))
    return rows


def load_sizes():
    """Diode-connected stacks on o1p and o1n that set R_O1."""
    rows = []
    for side in "pn":
        for kind, width in (("p", 0.27), ("n", 0.15)):
            for index in range(1, LOAD_STACK + 1):
                reason = (f"first-stage load, {LOAD_STACK} in series, sets R_O1 and its pole"
                          if index == 1 else f"first-stage load, stack device {index}")
                rows.append(("cpair", f"xl{kind}{side}{index}", width, 0.13, reason))
    return rows


# Sizes set by block benches rather than by the tables: gate current, the
# C-element balance in its stack, oscillation frequency, pseudo-resistance
# and the power-up detector. Each reason names what set it.
CHOSEN = [
    ("cpair", "xmp1p", 0.22, 0.13, "widest MP1 within the net gate-current budget"),
    ("cpair", "xmp2p", 0.22, 0.13, "cascode, equal to MP1"),
    ("cpair", "xmn2p", 0.3, 0.13, "cascode, equal to MN1"),
    ("cpair", "xmn1p", 0.3, 0.13, "matches the MP1 current in the stack at every corner"),
    ("cpair", "xmp1n", 0.22, 0.13, "as xmp1p"),
    ("cpair", "xmp2n", 0.22, 0.13, "as xmp2p"),
    ("cpair", "xmn2n", 0.3, 0.13, "as xmn2p"),
    ("cpair", "xmn1n", 0.3, 0.13, "as xmn1p"),
    ("cpair", "xmcp", 0.23, 0.13, "draws MP1's gate current less MN1's, so sump rests at mid-supply"),
    ("cpair", "xmcn", 0.23, 0.13, "as xmcp"),
    ("inv2", "xmpp", 2.2, 0.13, "ten times MP1, so o1 turns early in its swing"),
    ("inv2", "xmnp", 3, 0.13, "ten times MN1, trip follows the C-element"),
    ("inv2", "xmpn", 2.2, 0.13, "as xmpp"),
    ("inv2", "xmnn", 3, 0.13, "as xmnp"),
    ("cmx", "xmnor1", 0.8, 0.13, "series pair, trips near vdd/2 for a common input"),
    ("cmx", "xmnor2", 0.8, 0.13, "series pair"),
    ("cmx", "xmnor3", 0.3, 0.13, "parallel pair, least current"),
    ("cmx", "xmnor4", 0.3, 0.13, "parallel pair"),
    ("cmx", "xmnand1", 0.2, 0.13, "parallel pair, least current"),
    ("cmx", "xmnand2", 0.2, 0.13, "parallel pair"),
    ("cmx", "xmnand3", 1.2, 0.13, "series pair, trips near vdd/2 for a common input"),
    ("cmx", "xmnand4", 1.2, 0.13, "series pair"),
    ("cmx", "xmupp", 0.4, 0.13, "inverter after NOR"),
    ("cmx", "xmupn", 0.6, 0.13, "inverter after NOR"),
    ("cmx", "xmdownp", 0.4, 0.13, "inverter after NAND"),
    ("cmx", "xmdownn", 0.6, 0.13, "inverter after NAND"),
    ("cmx", "xmpcm", 0.3, 0.13, "short, vcm edge fast against the period at ff"),
    ("cmx", "xmncm", 0.15, 0.13, "short, vcm edge fast against the period at ff"),
] + [
    ("fbnet", f"xrf{side}{index}", 0.15, 48, "pseudo-resistor stack, corner under 1 Hz at ff")
    for side in "pn" for index in range(1, 11)
] + [
    ("fbnet", "xmidp1", 0.22, 0.13, "vmid copy of MP1, m = 10, so vmid sits on the C-element trip"),
    ("fbnet", "xmidp2", 0.22, 0.13, "vmid copy of MP2, held on"),
    ("fbnet", "xmidn2", 0.3, 0.13, "vmid copy of MN2, held on"),
    ("fbnet", "xmidn1", 0.3, 0.13, "vmid copy of MN1"),
    ("fbnet", "xsd", 0.15, 4, "diode of the supply slope current"),
    ("fbnet", "xsm", 0.15, 4, "mirror of the slope diode, 100 copies"),
] + [
    ("fbnet", f"xpd{index}", 0.15, 200, "pull-down of rise, current nearly flat over the corners")
    for index in range(1, 5)
] + [
    ("fbnet", "xlag", 0.15, 40, "lag current of hold, ms release over the corners"),
    ("fbnet", "xsensep", 0.15, 1, "inverter on hold"),
    ("fbnet", "xsensen", 0.15, 1, "inverter on hold"),
    ("fbnet", "xntiep", 0.15, 1, "phase inverter"),
    ("fbnet", "xntien", 0.15, 1, "phase inverter"),
    ("fbnet", "xoffp1", 0.15, 1, "NOR of timer and tie"),
    ("fbnet", "xoffp2", 0.15, 1, "NOR of timer and tie"),
    ("fbnet", "xoffn1", 0.15, 1, "NOR of timer and tie"),
    ("fbnet", "xoffn2", 0.15, 1, "NOR of timer and tie"),
    ("fbnet", "xonp", 0.15, 1, "phase inverter"),
    ("fbnet", "xonn", 0.15, 1, "phase inverter"),
    ("fbnet", "xpre", 0.15, 1, "charges timer, leaks under 2 % of the stack's current"),
] + [
    ("fbnet", f"xtm{index}", 0.15, 0.13, "timer stack, as the lag stack so the wait tracks it")
    for index in range(1, 13)
] + [
    ("fbnet", "xlatep", 0.15, 4, "long, delays reset behind the pump"),
    ("fbnet", "xlaten", 0.15, 100, "long, reset falls after boost"),
    ("fbnet", "xnandp1", 1.2, 1, "ring pull-up, eight times the long NMOS"),
    ("fbnet", "xnandp2", 1.2, 1, "ring pull-up"),
    ("fbnet", "xnandp3", 1.2, 1, "ring pull-up"),
    ("fbnet", "xnandn1", 0.15, 1, "ring gate"),
    ("fbnet", "xnandn2", 0.15, 1, "ring gate"),
    ("fbnet", "xnandn3", 0.15, 52, "long, sets the ring's falling edge"),
] + [
    row for index in range(1, 3) for row in (
        ("fbnet", f"xring{index}p", 1.2, 1, "ring pull-up"),
        ("fbnet", f"xring{index}n", 0.15, 52, "long, sets the ring's falling edge"),
    )
] + [
    ("fbnet", "xclockp", 1, 0.13, "drives the flying capacitors"),
    ("fbnet", "xclockn", 0.5, 0.13, "drives the flying capacitors"),
    ("fbnet", "xclockbp", 1, 0.13, "drives the flying capacitors"),
    ("fbnet", "xclockbn", 0.5, 0.13, "drives the flying capacitors"),
] + [
    ("fbnet", f"xpump{stage}{side}", 1, 1, "cross-coupled doubler, conducts at ss_0v45_0c")
    for stage in (1, 2) for side in "abcd"
] + [
    ("fbnet", "xfollow", 0.3, 0.5, "same device as the switches, sets the pumped level"),
    ("fbnet", "xfollowd", 0.15, 10, "load of the follower, settle phase"),
    ("fbnet", "xfollowb", 0.15, 0.13, "load of the follower in the lag phase, a weak-inversion current"),
    ("fbnet", "xrefillp", 0.6, 1, "trips above vdd/2"),
    ("fbnet", "xrefilln", 0.15, 1, "trips above vdd/2"),
    ("fbnet", "xdown1", 0.15, 0.13, "cascode of the gate pull-down"),
    ("fbnet", "xdown2", 0.15, 0.13, "gate pull-down"),
    ("fbnet", "xswp", 0.3, 0.5, "thick oxide, leaks far less than Rf"),
    ("fbnet", "xswn", 0.3, 0.5, "as xswp"),
    ("fbnet", "xdiv", 0.3, 5, "ten times xswn's length, returns 1/21 of out to sumn"),
    ("fbnet", "xlagb", 0.3, 0.5, "thick-oxide blocker of the lag, as the switches"),
] + [
    ("fbnet", f"xlr{index}", 0.15, 0.13, "lag stack, conductance follows the OTA's speed")
    for index in range(1, 5)
] + [
    ("fbnet", "xld1", 2, 0.13, "diode pair, fast large steps, little conductance at 0 V"),
    ("fbnet", "xld2", 2, 0.13, "diode pair"),
    ("fbnet", "xlsp1", 0.15, 10, "level shifter, long so the NMOS win at ss_0v45_0c"),
    ("fbnet", "xlsp2", 0.15, 10, "level shifter"),
    ("fbnet", "xlsn1", 4, 0.13, "level shifter, four times the PMOS current at ss_0v45_0c"),
    ("fbnet", "xlsn2", 4, 0.13, "level shifter"),
    ("fbnet", "xstrongp1", 0.22, 0.13, "strong vmid copy of MP1"),
    ("fbnet", "xstrongp2", 0.22, 0.13, "strong vmid copy of MP2, held on"),
    ("fbnet", "xstrongn2", 0.3, 0.13, "strong vmid copy of MN2, gated"),
    ("fbnet", "xstrongn1", 0.3, 0.13, "strong vmid copy of MN1"),
    ("fbnet", "xswv", 0.3, 0.5, "switch of the strong copy"),
]


def all_sizes(table):
    return CHOSEN + load_sizes() + d2s_sizes(table)


def main():
    try:
        sizes = all_sizes(load_narrow())
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"{'block':8}{'device':10}{'w':>8}{'l':>8}  reason")
    for block, device, width, length, reason in sizes:
        print(f"{block:8}{device:10}{um(width):>8}{um(length):>8}  {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
