#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# reltol_table.py   gated figures at two solver tolerances
# ---------------------------------------------------------------------------

import csv
import sys
from pathlib import Path

# Resolution of each gated figure: a row may move less than this between
# the benches' reltol and ten times tighter.
RESOLUTION = {
    "gain_db":       0.02,
    "typ_gain_db":   0.02,
    "ol_gain_db":    1.0,
    "overshoot_pct": 0.5,
    "offset_mv":     0.1,
    "cmrr_db":       0.5,
}


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ValueError(f"{path} not found")
    values = {}
    with path.open() as stream:
        for record in csv.DictReader(stream):
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise ValueError(f"{path}: unparsed record {record}") from error
    return values


def compare(loose, tight):
    """Rows of (row, where, loose, tight, change, resolution, within) for every
    gated row; a row that one run lacks has no change and is not within."""
    rows = []
    for key in sorted(set(loose) | set(tight)):
        row, where = key
        if row not in RESOLUTION:
            continue
        first, second = loose.get(key), tight.get(key)
        change = None if first is None or second is None else abs(first - second)
        rows.append((row, where, first, second, change, RESOLUTION[row],
                     change is not None and change < RESOLUTION[row]))
    return rows


def main():
    runs = sys.argv[1:]
    if not runs or len(runs) % 2:
        print("usage: reltol_table.py BENCH_RUN TIGHT_RUN [BENCH_RUN TIGHT_RUN ...]",
              file=sys.stderr)
        return 2
    try:
        rows = []
        for loose, tight in zip(runs[::2], runs[1::2]):
            rows += compare(read_values(loose), read_values(tight))
    except ValueError as error:
        print(f"reltol_table: {error}", file=sys.stderr)
        return 1
    if not rows:
        print("reltol_table: no gated row in either run", file=sys.stderr)
        return 1

    def shown(value):
        return "no figure" if value is None else f"{value:.4g}"

    print("| Row | Where | Bench reltol | Ten times tighter | Change | Resolution | State |")
    print("|---|---|---|---|---|---|---|")
    for row, where, first, second, change, resolution, within in rows:
        state = "within" if within else "moves too much" if change is not None else "missing"
        print(f"| {row} | {where} | {shown(first)} | {shown(second)} | {shown(change)} "
              f"| {resolution:g} | {state} |")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
