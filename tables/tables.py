#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tables.py   gm/ID and inverter-delay tables at tt and 27 C
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent
OUTPUT = ROOT / "build" / "tables"
WORK = OUTPUT / "work"

LENGTHS_UM = [0.13, 0.5, 1.0, 2.0, 5.0]
NARROW_LENGTHS_UM = [0.13, 1, 2, 4, 8, 13, 26, 40, 80, 160, 320]
VDS = 0.25
VDS_STEP = 0.005

# cap_cmim: 1.5 fF/um2 of area plus 0.04 fF/um of perimeter
CMIM_AREA_FF = 1.5
CMIM_PERIMETER_FF = 0.04


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def prepare_work():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        sys.exit(f"tables: no .spiceinit at {spiceinit}")
    WORK.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, WORK / ".spiceinit")
    with open(WORK / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")


def simulate(deck):
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(DECKS / deck)], cwd=WORK, env=environment,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (WORK / deck).with_suffix(".log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal"))
              or "timestep too small" in line]
    if result.returncode != 0 or failed:
        sys.exit(f"tables: {deck} failed: {failed[:3] or result.returncode}")
    return log


# ---------------------------------------------------------------------------
# gm/ID
# ---------------------------------------------------------------------------

def mos_table(kind):
    low = np.loadtxt(WORK / f"{kind}_lo.dat", skiprows=1)
    high = np.loadtxt(WORK / f"{kind}_hi.dat", skiprows=1)
    vgs = np.abs(low[:, 0])
    current = np.abs(low[:, 1:])
    current_high = np.abs(high[:, 1:])
    rows = []
    for column, length in enumerate(LENGTHS_UM):
        drain = current[:, column]
        gm = np.gradient(drain, vgs)
        gds = (current_high[:, column] - drain) / VDS_STEP
        for index, gate in enumerate(vgs):
            rows.append((length, gate, VDS, drain[index],
                         gm[index] / drain[index], gm[index] / gds[index]))
    return rows


def write_mos(kind):
    path = OUTPUT / f"{kind}.csv"
    with open(path, "w") as handle:
        handle.write("l_um,vgs,vds,id_per_w,gm_over_id,gm_over_gds\n")
        for row in mos_table(kind):
            handle.write("%g,%.3f,%g,%.6e,%.4f,%.4g\n" % row)
    return path


def write_narrow():
    path = OUTPUT / "narrow.csv"
    with open(path, "w") as handle:
        handle.write("kind,l_um,vgs,id\n")
        for kind, name in (("nmos", "narrow_n.dat"), ("pmos", "narrow_p.dat")):
            data = np.loadtxt(WORK / name, skiprows=1)
            if data.shape[1] != len(NARROW_LENGTHS_UM) + 1:
                sys.exit(f"tables: {name} has {data.shape[1]} columns")
            for column, length in enumerate(NARROW_LENGTHS_UM, start=1):
                for gate, drain in zip(np.abs(data[:, 0]), np.abs(data[:, column])):
                    handle.write("%s,%g,%.3f,%.6e\n" % (kind, length, gate, drain))
    return path


# ---------------------------------------------------------------------------
# Inverter delay and current
# ---------------------------------------------------------------------------

def side_um(text):
    return float(text.rstrip("u"))


def load_ff(side):
    return CMIM_AREA_FF * side * side + CMIM_PERIMETER_FF * 4 * side


def write_inverter(log):
    path = OUTPUT / "inverter.csv"
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("row ")]
    if not rows:
        sys.exit("tables: inverter.sp printed no rows")
    with open(path, "w") as handle:
        handle.write("vdd,load_ff,tphl_ns,tplh_ns,delay_ns,i_low_na,i_high_na,charge_fc\n")
        for supply, side, tphl, tplh, i_low, i_high, charge in rows:
            fall = float(tphl) * 1e9
            rise = float(tplh) * 1e9
            handle.write("%s,%.2f,%.4f,%.4f,%.4f,%.5f,%.5f,%.3f\n" % (
                supply, load_ff(side_um(side)), fall, rise, (fall + rise) / 2,
                float(i_low) * 1e9, float(i_high) * 1e9, float(charge) * 1e15))
    return path


def main():
    prepare_work()
    simulate("mos.sp")
    written = [write_mos("nmos"), write_mos("pmos")]
    simulate("narrow.sp")
    written.append(write_narrow())
    written.append(write_inverter(simulate("inverter.sp")))
    for path in written:
        print(f"tables: wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
