#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_table.py   CPU seconds of every bench run of a signoff run
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^cpu_s = ([0-9.eE+-]+)$", re.MULTILINE)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lerbio") / "spec"
    if not folder.is_dir():
        print(f"cpu_table: no runs under {folder}", file=sys.stderr)
        return 1
    rows = []
    for log in sorted(folder.glob("*/*/command.log")):
        bench, where = log.parent.parent.name, log.parent.name
        found = FIGURE.findall(log.read_text(errors="replace"))
        rows.append((bench, where, f"{float(found[-1]):.0f}" if found else "failed, not printed"))
    if not rows:
        print(f"cpu_table: no command logs under {folder}", file=sys.stderr)
        return 1
    print("| Bench | Corner or sample | CPU s |")
    print("|---|---|---|")
    for bench, where, cpu in rows:
        print(f"| {bench} | {where} | {cpu} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
