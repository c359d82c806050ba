#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_table.py   CPU of every bench run of a signoff run
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^cpu_s = ([0-9.eE+-]+)$", re.MULTILINE)
RUN = re.compile(r"^(\w+): (\d+) periods, ([0-9.]+) CPU s$", re.MULTILINE)
MOS = re.compile(r"^x\S*\s.*\bsg13_(lv|hv)_(n|p)mos\b", re.IGNORECASE | re.MULTILINE)


def time_points(folder, name):
    """Rows of the run's data files, one a time point, with the parts that
    went on after a stop (name_bridge, name_rest), or None without any."""
    paths = [folder / f"{name}.dat"] + sorted(folder.glob(f"{name}_*.dat"))
    paths = [path for path in paths if path.is_file()]
    if not paths:
        return None
    rows = 0
    for path in paths:
        with path.open() as stream:
            rows += sum(1 for _ in stream) - 1
    return rows


def devices(folder):
    """MOS devices of the bench's cells, each listed once in the whole amplifier."""
    path = folder / "cells.spice"
    return len(MOS.findall(path.read_text())) if path.is_file() else None


def bench_rows(folder):
    """One row a bench run of the spec stage and of each fault: where, CPU,
    runs, periods, points and MOS."""
    rows = []
    logs = [(None, log) for log in sorted(folder.glob("spec/*/*/command.log"))]
    logs += [(log.parts[-6], log) for log in sorted(folder.glob("faults/*/run/spec/*/*/command.log"))]
    for fault, log in logs:
        run_folder = log.parent
        text = log.read_text(errors="replace")
        found = FIGURE.findall(text)
        runs = RUN.findall(text)
        periods = sum(int(count) for _, count, _ in runs)
        points = [time_points(run_folder, name) for name, _, _ in runs]
        counted = sum(point for point in points if point is not None)
        bench = run_folder.parent.name if fault is None else f"{run_folder.parent.name}, {fault}"
        rows.append({"bench": bench, "where": run_folder.name,
                     "cpu": float(found[-1]) if found else None, "runs": len(runs),
                     "periods": periods, "points": counted or None,
                     "mos": devices(run_folder)})
    return rows


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lerbio")
    if not (folder / "spec").is_dir():
        print(f"cpu_table: no runs under {folder}", file=sys.stderr)
        return 1
    rows = bench_rows(folder)
    if not rows:
        print(f"cpu_table: no command logs under {folder}", file=sys.stderr)
        return 1

    def shown(value, form):
        return "not printed" if value is None else format(value, form)

    print("| Bench | Corner or sample | CPU s | Runs | Periods | Points a period "
          "| CPU ms a point | MOS a point |")
    print("|---|---|---|---|---|---|---|---|")
    total = 0.0
    for row in rows:
        per_period = row["points"] / row["periods"] if row["points"] and row["periods"] else None
        per_point = 1e3 * row["cpu"] / row["points"] if row["cpu"] and row["points"] else None
        print(f"| {row['bench']} | {row['where']} | {shown(row['cpu'], '.0f')} | {row['runs']} "
              f"| {row['periods']} | {shown(per_period, '.0f')} | {shown(per_point, '.1f')} "
              f"| {shown(row['mos'], 'd')} |")
        total += row["cpu"] or 0.0
    missing = sum(1 for row in rows if row["cpu"] is None)
    print(f"\nCPU of the printed runs: {total:.0f} s ({total / 60:.1f} min) over {len(rows)} "
          f"runs; {missing} printed no cpu_s")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
