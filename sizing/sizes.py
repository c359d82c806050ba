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

FULL_DRIVE = 0.5        # |Vgs| of a rail-to-rail input at the typical supply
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


def length_for(table, kind, target, vgs):
    """Length of a 0.15 um wide device that passes target at vgs."""
    lengths = sorted({key[1] for key in table if key[0] == kind and key[2] == round(vgs, 3)})
    currents = [table[(kind, value, round(vgs, 3))] for value in lengths]
    if not min(currents) <= target <= max(currents):
        raise SizingError(f"no {kind} length in the table passes {target:.3g} A at {vgs} V")
    # current falls with length, so interpolate on the reversed lists
    return float(np.exp(np.interp(math.log(target), np.log(currents[::-1]),
                                  np.log(lengths[::-1]))))


def two_digits(value):
    """Round a length in um to two significant digits, as drawn."""
    digits = 1 - int(math.floor(math.log10(abs(value))))
    return round(value, digits)


def um(value):
    return f"{value:g}u"


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

def d2s_sizes(table):
    buffer_n = 160.0
    output_n = 2 * buffer_n
    buffer_on = current(table, "nmos", buffer_n, FULL_DRIVE)
    output_on = current(table, "nmos", output_n, FULL_DRIVE)
    buffer_p = two_digits(length_for(table, "pmos", buffer_on, FULL_DRIVE))
    output_p = two_digits(length_for(table, "pmos", output_on, FULL_DRIVE))
    on_buffer = f"on current {buffer_on * 1e9:.0f} nA, equal to the NMOS at full drive"
    on_output = f"on current {output_on * 1e9:.1f} nA, equal to the NMOS at full drive"
    return [
        ("d2s", "xp1b", NARROW_W, buffer_p, on_buffer),
        ("d2s", "xn1b", NARROW_W, buffer_n, "narrowest, long to keep x cheap"),
        ("d2s", "xp2b", NARROW_W, buffer_p, "equal to INV1B, buffer gain -1"),
        ("d2s", "xn2b", NARROW_W, buffer_n, "equal to INV1B"),
        ("d2s", "xp3b", NARROW_W, output_p, on_output),
        ("d2s", "xn3b", NARROW_W, output_n, "half the buffer current sets the loop crossover"),
        ("d2s", "xp1a", NARROW_W, output_p, "equal to INV3B"),
        ("d2s", "xn1a", NARROW_W, output_n, "equal to INV3B"),
    ]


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
    ("inv2", "xmpp", 0.22, 0.13, "equal to MP1, trip follows the mean of o1"),
    ("inv2", "xmnp", 0.3, 0.13, "equal to MN1"),
    ("inv2", "xmpn", 0.22, 0.13, "as xmpp"),
    ("inv2", "xmnn", 0.3, 0.13, "as xmnp"),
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
    ("cmx", "xmpcm", 0.3, 2, "long, so the vcm edge spreads little over corners"),
    ("cmx", "xmncm", 0.15, 8, "long, so the vcm edge spreads little over corners"),
] + [
    ("fbnet", f"xrf{side}{index}", 0.15, 48, "pseudo-resistor stack, corner under 1 Hz at ff")
    for side in "pn" for index in range(1, 11)
] + [
    row for index in range(1, 11) for row in (
        ("fbnet", f"xmidp1_{index}", 0.22, 0.13, "vmid copy of MP1, so vmid sits on the C-element trip"),
        ("fbnet", f"xmidp2_{index}", 0.22, 0.13, "vmid copy of MP2, held on"),
        ("fbnet", f"xmidn2_{index}", 0.3, 0.13, "vmid copy of MN2, held on"),
        ("fbnet", f"xmidn1_{index}", 0.3, 0.13, "vmid copy of MN1"),
    )
] + [
    ("fbnet", "xdiff", 0.15, 60, "long diode, gives xmir a gain of about 285"),
    ("fbnet", "xmir", 2.85, 4, "slope threshold 18 V/s at ff, a third of a 10 ms ramp"),
] + [
    ("fbnet", f"xdn{index}", 0.15, 48, "on pull-down of rise, 5 times spread over corners")
    for index in range(1, 11)
] + [
    ("fbnet", "xholdp", 0.3, 0.13, "inverter from rise to hold"),
    ("fbnet", "xholdn", 0.3, 0.13, "inverter from rise to hold"),
    ("fbnet", "xdetp", 0.3, 0.13, "inverter from hold to reset"),
    ("fbnet", "xdetn", 0.3, 0.13, "inverter from hold to reset"),
    ("fbnet", "xswp", 0.15, 1, "narrow to keep the off leakage low"),
    ("fbnet", "xswn", 0.15, 1, "narrow to keep the off leakage low"),
]


def all_sizes(table):
    return CHOSEN + d2s_sizes(table)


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
