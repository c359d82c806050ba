#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py   oscillation start from the record of benches/core.sp
# ---------------------------------------------------------------------------
# Runs after each run of the core deck, in its folder ($SIGNOFF_DIR), and
# prints osc_start_us and fosc_khz. The start is that of the startup bench:
# the first of ten consecutive full-swing vcm cycles of like length.

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = spice.read_table(folder / "core.dat", ("time", "vdd", "vcm"))
    time, supply, vcm = table["time"], table["vdd"], table["vcm"]
    start, edges = measure.oscillation_start(time, supply, vcm)
    edges = edges[edges >= start]
    period = float(np.median(np.diff(edges[-10:])))
    print(f"osc_start_us = {start * 1e6:.6g}")
    print(f"fosc_khz = {1e-3 / period:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError, OSError, ValueError) as error:
        print(f"core: {error}", file=sys.stderr)
        sys.exit(1)
