# ---------------------------------------------------------------------------
# spice.py   ngspice runs for the command benches
# ---------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError

ERROR_PATTERN = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                           r"singular matrix|no such vector|doAnalyses", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable data."""


# ---------------------------------------------------------------------------
# Corner and figures
# ---------------------------------------------------------------------------

def corner():
    """Supply, header and cells text of the corner that signoff set up."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError, ValueError) as error:
        raise SimulationError(f"corner environment missing: {error}") from error
    return vdd, header, netlist


def cpu_seconds():
    """User CPU of every ngspice run of this bench so far."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def print_figures(bench, figures, runs):
    """Print figures as signoff reads them, with the CPU time of the runs.

    A figure that is not finite prints nothing and returns 1.
    """
    figures = dict(figures, cpu_s=cpu_seconds(),
                   runs=runs)
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def logical_lines(netlist):
    """Lines with comments dropped and '+' continuations joined."""
    lines = []
    for line in netlist.splitlines():
        text = line.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def subcircuit_devices(netlist, subckt):
    """(instance, nodes, model) of every X line inside one subcircuit, lower case."""
    devices, inside, found = [], False, False
    subckt = subckt.lower()
    for line in logical_lines(netlist):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
            found = found or inside
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x"):
            positional = [word.lower() for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise MeasureError(f"unparsed instance line: {line}")
            devices.append((keyword, positional[:-1], positional[-1]))
    if not found:
        raise MeasureError(f"subcircuit {subckt} not found")
    return devices


def cap_plates(netlist, subckt):
    """(instance, top-plate node) of every cap_cmim in one subcircuit."""
    plates = [(instance, nodes[0])
              for instance, nodes, model in subcircuit_devices(netlist, subckt)
              if model == "cap_cmim"]
    if not plates:
        raise MeasureError(f"no cap_cmim found in subcircuit {subckt}")
    return plates


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not root.is_dir():
        raise SimulationError(f"kit not found at {root}")
    return root


def write_spiceinit(folder):
    osdi = sorted((kit_root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("no compiled device models in the kit")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# Options added, one at a time and by count, when a run stops with
# 'timestep too small'. Each has let a run through that had stopped.
RETRY_OPTIONS = (".options chgtol=1e-16", ".options reltol=1e-5")
TRAN_LINE = re.compile(r"^tran (\S+) (\S+) 0 (\S+)(.*)$", re.MULTILINE)


def finer_steps(deck, factor=4):
    """The deck with the step and the timestep ceiling of its tran line cut by factor."""
    match = TRAN_LINE.search(deck)
    if not match:
        raise SimulationError("no 'tran STEP STOP 0 CEILING' line to refine")
    step, stop, ceiling, rest = match.groups()
    line = f"tran {float(step) / factor:.4g} {stop} 0 {float(ceiling) / factor:.4g}{rest}"
    return deck[:match.start()] + line + deck[match.end():]


def retried(deck, retry):
    """The deck changed by one retry: an options line, or a function of the deck."""
    if callable(retry):
        return retry(deck)
    return deck.replace("\n.control\n", f"\n{retry}\n.control\n", 1)


def retry_name(retry):
    return retry.__name__.replace("_", " ") if callable(retry) else f"'{retry}'"


def run(folder, name, deck, retries=RETRY_OPTIONS):
    """Run one deck in folder; return its log text. Any error raises.

    A run stopped by 'timestep too small' runs again with each of retries
    in turn, and says so on stderr.
    """
    for attempt in range(len(retries) + 1):
        text = retried(deck, retries[attempt - 1]) if attempt else deck
        try:
            return run_once(folder, name, text)
        except SimulationError as error:
            if not getattr(error, "stalled", False) or attempt == len(retries):
                raise
            print(f"{name}: timestep too small, run again with {retry_name(retries[attempt])}",
                  file=sys.stderr)


def run_once(folder, name, deck):
    """One ngspice run; return its log text. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists():
        write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "-o", log_path.name, deck_path.name], cwd=folder,
                            env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    log += result.stdout
    stalled = "timestep too small" in log.lower()
    match = ERROR_PATTERN.search(log)
    if result.returncode != 0 or match:
        reason = f"exited with {result.returncode}" if result.returncode else \
            f"reported '{match.group(0).strip()}'"
        error = SimulationError(f"{name}: ngspice {reason}"
                                + (" (timestep too small)" if stalled else "") + f"\n{log[-2000:]}")
        error.stalled = stalled
        raise error
    return log


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    with path.open() as stream:
        names = stream.readline().split()
    if len(names) != len(columns):
        raise SimulationError(f"{path.name}: expected {len(columns)} columns, found {names}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name}: unparsed line ({error})") from error
    if data.shape[0] < 3 or data.shape[1] != len(columns):
        raise SimulationError(f"{path.name}: holds no data or a ragged table")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: a value is not finite")
    table = {column: data[:, index] for index, column in enumerate(columns)}
    return table
