#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py   datasheet and plots from the sign-off runs
# ---------------------------------------------------------------------------

import argparse
import csv
import functools
import importlib.util
import json
import math
import os
import re
import sys
import tomllib
from fnmatch import fnmatch
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import amp  # noqa: E402
import measure  # noqa: E402

# Loaded by path under a name of its own, because layout/lerbio.py is also
# a module named lerbio.
_spec = importlib.util.spec_from_file_location("lerbio_model", ROOT / "model" / "lerbio.py")
model = importlib.util.module_from_spec(_spec)
sys.modules["lerbio_model"] = model
_spec.loader.exec_module(model)

# ---------------------------------------------------------------------------
# Sources and constants
# ---------------------------------------------------------------------------

CONFIGS = {
    "lerbio":           ("signoff/lerbio.toml",           "extracted"),
    "lerbio_core":      ("signoff/lerbio_core.toml",      "extracted, flat"),
    "lerbio_schematic": ("signoff/lerbio_schematic.toml", "schematic"),
}
LOGS             = ("command.log", "run.log", "post.log")
FIGURE_LINE      = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
STEP_FILE        = re.compile(r"^step(\d+)((?:_(?:bridge|rest))*)\.dat$")
STEP_RUN         = re.compile(r"^step(\d+): \d+ periods")
STEP_CENTRING    = re.compile(r"^step: out - sumn .* inn moves")
AREA_FIGURE      = re.compile(r"(^|\.)lerbio\.area_um2$")
AREA_LINE        = re.compile(r"^lerbio: ([0-9.]+) x ([0-9.]+) um, ([0-9.]+) um2", re.MULTILINE)

FREQUENCIES      = np.logspace(-3, 6, 451)   # Hz
MIDBAND_POINT    = 10.0                      # Hz, where the step gain is drawn
TYP_FREQUENCY    = amp.SINE_FREQUENCY
AMPLITUDES_MVPP  = np.linspace(0.5, 10.0, 96)
THD_ROW_MVPP     = 2e3 * model.THD_AMPLITUDE
IDLE_PERIODS     = 10                        # least idle window before the step
STEP_AXIS        = (-2.0, 10.0)              # time constants
FIGURE_SIZE      = (6.4, 4.0)                # inches at 100 dpi
COLOURS          = ("#1f77b4", "#d62728", "#2ca02c")
RUN              = "the run"

PORTS = (
    ("inp",  "input",  "non-inverting electrode input, through Cin+"),
    ("inn",  "input",  "inverting electrode input, through Cin-"),
    ("out",  "output", "single-ended output, about vdd/2 at rest"),
    ("vdd",  "supply", "0.45 to 0.55 V"),
    ("vss",  "supply", "ground"),
)

MISMATCH_FIGURES = {
    "offset_mv":     "output offset from vdd/2 (sumn at the DC point)",
    "out_offset_mv": "output offset from vdd/2 (out)",
    "cmrr_db":       "CMRR, 2 mV differential against 20 mV common-mode step",
    "adm_db":        "differential gain",
    "acm_db":        "common-mode gain",
    "duty_pct":      "vcm duty at idle",
    "duty_diff_pct": "vcm duty after the differential step",
    "duty_cm_pct":   "vcm duty after the 20 mV common-mode step",
    "duty_cm50_pct": "vcm duty after the 50 mV common-mode step",
    "cm50_shift_mv": "output shift after the 50 mV common-mode step",
    "tau_us":        "closed-loop time constant",
    "vmid_mv":       "vmid",
}
BENCH_KEEPING = ("cpu_s", "runs", "cpu_per_period_ms", "search_error_mv")
UNITS = {"mv": "mV", "db": "dB", "pct": "%", "us": "us", "nw": "nW", "hz": "Hz", "khz": "kHz"}


class InputError(Exception):
    """A required input that is missing or cannot be read."""


# ---------------------------------------------------------------------------
# Formatting
# ---------------------------------------------------------------------------

def number(value, digits=4):
    """Value to `digits` significant figures, without an exponent where it reads well."""
    if value is None:
        return ""
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    if not -5 <= magnitude < 7:
        return f"{value:.{digits - 1}e}"
    decimals = digits - 1 - magnitude
    if decimals <= 0:
        return f"{round(value, decimals):.0f}"
    return f"{value:.{decimals}f}"


def unit_of(name):
    return UNITS.get(name.rsplit("_", 1)[-1], "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def relative(path, folder):
    return Path(os.path.relpath(path.resolve(), folder.resolve())).as_posix()


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_toml(path):
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except OSError:
        raise InputError(f"{path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None


def read_config(name):
    """Corners and rows of one configuration, with the rows of its included limits marked locked."""
    data = read_toml(ROOT / CONFIGS[name][0])
    corners, rows = [], []
    if "include" in data:
        limits = read_toml(ROOT / data["include"])
        corners += limits.get("corner", [])
        rows += [dict(spec, locked=True) for spec in limits.get("spec", [])]
    corners += data.get("corner", [])
    rows += [dict(spec, locked=False) for spec in data.get("spec", [])]
    for row in rows:
        row["config"] = name
    return {"name": name, "view": CONFIGS[name][1], "corners": corners, "rows": rows}


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise InputError(f"{path} not found")
    values = {}
    with path.open(newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                word = record["value"].strip()
                if word:
                    values[(record["row"], record["where"])] = float(word)
            except (AttributeError, KeyError, ValueError):
                raise InputError(f"{path}: unparsed line {record}") from None
    return values


@functools.lru_cache(maxsize=None)
def read_figures(folder):
    """name = value figures of one bench run, or None where the run folder is absent.

    A name printed without a number (a failed plain deck) gives no figure.
    """
    if not folder.is_dir():
        return None
    figures = {}
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                figures[match.group(1)] = value
    return figures


def bench_figures(build, config, bench, where):
    return read_figures(build / config / "spec" / bench / where)


def figure(build, config, bench, where, name):
    figures = bench_figures(build, config, bench, where)
    return None if figures is None else figures.get(name)


def sample_runs(build, config, bench):
    """(name, figures) of every sample run of a bench in sample order, or None without any."""
    folder = build / config / "spec" / bench
    if not folder.is_dir():
        return None
    folders = [path for path in folder.iterdir() if path.is_dir() and "sample" in path.name]
    if not folders:
        return None
    folders.sort(key=lambda path: [int(part) if part.isdigit() else part
                                   for part in re.split(r"(\d+)", path.name)])
    return [(path.name, read_figures(path)) for path in folders]


def read_pending(path):
    if not path.is_file():
        raise InputError(f"{path} not found")
    items = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.strip().split(None, 1)
        items.append((words[0], words[1].strip() if len(words) > 1 else ""))
    return items


def verdict(build, name):
    path = build.parent / f"signoff-{name}.log"
    if not path.is_file():
        return "not read"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()
             if line.strip()]
    return lines[-1] if lines else "not read (the log is empty)"


def block_diagram():
    path = ROOT / "README.md"
    if not path.is_file():
        raise InputError(f"{path} not found")
    found = re.search(r"^#+ .*Block diagram\s*\n(?:.*\n)*?```\n([\s\S]*?)\n```",
                      path.read_text(), re.MULTILINE)
    if not found:
        raise InputError(f"{path} holds no block diagram")
    return found.group(1)


def model_parameters(build, corners):
    """Model parameters of each corner, None where the model bench did not run there,
    or the reason where its log cannot serve."""
    parameters = {}
    for corner in corners:
        path = build / "lerbio" / "spec" / "model" / corner / "command.log"
        if not path.is_file():
            parameters[corner] = None
            continue
        try:
            parameters[corner] = model.read_parameters(path.read_text(errors="replace"))
        except model.ModelError as error:
            parameters[corner] = f"its log gives no usable parameters ({error})"
    return parameters


def layout_area(build):
    """Area of the drawn core in um2 and where it was read, or None."""
    path = build / "lerbio_core" / "report.json"
    if path.is_file():
        try:
            report = json.loads(path.read_text())
        except ValueError as error:
            raise InputError(f"{path}: {error}") from None
        tables = [report.get("figures", {})]
        tables += [check.get("figures", {}) for check in report.get("checks", {}).values()]
        for figures in tables:
            for key, value in figures.items():
                if AREA_FIGURE.search(key):
                    value = value.get("value") if isinstance(value, dict) else value
                    if isinstance(value, (int, float)):
                        return float(value), f"figure {key} of the lerbio_core sign-off"
    path = build.parent / "layout" / "rules.txt"
    if path.is_file():
        found = AREA_LINE.search(path.read_text())
        if found:
            return (float(found.group(3)), f"layout script figures in "
                    f"{path.parent.name}/{path.name} ({found.group(1)} by {found.group(2)} um)")
    return None


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def pending_key(pending, row):
    """Key of the pending line that covers a row: CONFIG:spec[:ROW], else the row's bench."""
    for key, _ in pending:
        parts = key.split(":")
        if len(parts) in (2, 3) and parts[1] == "spec" and fnmatch(row["config"], parts[0]) \
                and (len(parts) == 2 or fnmatch(row["name"], parts[2])):
            return key
    bench = row["figure"].split(".", 1)[0]
    for key, _ in pending:
        if key == bench:
            return key
    return None


def within(row, value):
    return (row.get("min") is None or value >= row["min"]) and \
           (row.get("max") is None or value <= row["max"])


def row_values(build, row, corners, values):
    """Places of the row and their (value, from_log); a place signoff recorded no
    value for takes the figure of its bench log where one was printed."""
    bench, name = row["figure"].split(".", 1)
    found = {}
    if row.get("samples"):
        for (row_name, where), value in values.items():
            if row_name == row["name"] and "sample" in where:
                found[where] = (value, False)
        if not found:
            for where, figures in sample_runs(build, row["config"], bench) or []:
                if figures and name in figures:
                    found[where] = (figures[name], True)
        return None, found
    places = row.get("corners") or corners
    for place in places:
        where, folder = at_place(row, place)
        if (row["name"], where) in values:
            found[place] = (values[(row["name"], where)], False)
            continue
        logged = figure(build, row["config"], bench, folder, name)
        if logged is not None:
            found[place] = (logged, True)
    return places, found


def at_place(row, corner):
    """The place of a row at a corner as signoff's values name it, and its run
    folder: a row with at = {vdd = 0.55} runs at 'CORNER vdd=0.55', in the
    folder CORNER_vdd_0.55. Only single values of at are read."""
    settings = row.get("at") or {}
    for key, value in settings.items():
        if isinstance(value, (list, tuple)):
            raise InputError(f"row {row['name']}: at.{key} lists several values")
    where = corner + "".join(f" {key}={value:g}" for key, value in sorted(settings.items()))
    return where, where.replace(" ", "_").replace("=", "_")


def row_state(build, row, places, found, key):
    bench = row["figure"].split(".", 1)[0]
    ran = (build / row["config"] / "spec" / bench).is_dir()
    parts = []
    if not found and not ran:
        parts.append("not run")
    elif places is None:
        missed = sum(1 for value, _ in found.values() if not within(row, value))
        if missed:
            parts.append(f"missed in {missed} samples")
        if len(found) < row["samples"]:
            parts.append(f"{row['samples'] - len(found)} of {row['samples']} samples "
                         f"without a figure")
    else:
        missed = [place for place in places if place in found and not within(row, found[place][0])]
        absent = [place for place in places if place not in found]
        if missed:
            parts.append(f"missed at {', '.join(missed)}")
        if absent:
            parts.append(f"no figure at {', '.join(absent)}")
    state = "; ".join(parts) or "met"
    if row.get("stretch"):
        state = f"stretch, {state}"
    if key:
        state += f"; pending ({key})"
    return state


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g} {unit}"
    elif low is not None:
        text = f"at least {low:g} {unit}"
    else:
        text = f"at most {high:g} {unit}"
    if row.get("corners"):
        text += f", {', '.join(row['corners'])}"
    for key, value in sorted((row.get("at") or {}).items()):
        text += f" at {key} = {value:g}"
    return text


def view_of(row, configs):
    return "model" if row["figure"].startswith("model.") else configs[row["config"]]["view"]


def result_rows(build, rows, configs, values, pending, corners):
    lines, logged = [], False
    for row in rows:
        own_corners = [corner["name"] for corner in configs[row["config"]]["corners"]]
        places, found = row_values(build, row, own_corners, values[row["config"]])
        bench, name = row["figure"].split(".", 1)
        cells = []
        if places is None:
            shown = [value for value, _ in found.values()]
            mark = " †" if any(log for _, log in found.values()) else ""
            spread = (f"{number(min(shown))} to {number(max(shown))} ({len(shown)} samples){mark}"
                      if shown else "no figure")
            cells = [spread] + [""] * (len(corners) - 1)
        else:
            for corner in corners:
                if corner not in places:
                    cells.append("")
                elif corner in found:
                    value, log = found[corner]
                    cells.append(number(value) + (" †" if log else ""))
                elif (build / row["config"] / "spec" / bench / at_place(row, corner)[1]).is_dir():
                    cells.append("no figure")
                else:
                    cells.append("not run")
        logged |= any(log for _, log in found.values())
        label = row["name"] if row["config"] == "lerbio" else f"{row['name']} ({row['config']})"
        lines.append([f"`{label}`", row.get("about", ""), limit_text(row)] + cells
                     + [bench, view_of(row, configs),
                        row_state(build, row, places, found, pending_key(pending, row))])
    return lines, logged


# ---------------------------------------------------------------------------
# Step records
# ---------------------------------------------------------------------------

def first_sequence_run(log):
    """Number of the step run that opens the step sequence's record.

    Each centring run starts the record again, so the record opens with the
    first run after the last centring message.
    """
    first, centred = 0, False
    for line in log.splitlines():
        if STEP_CENTRING.match(line):
            centred = True
            continue
        found = STEP_RUN.match(line)
        if found and centred:
            first, centred = int(found.group(1)), False
    return first


def read_record(path, columns):
    with path.open() as stream:
        names = stream.readline().split()
    missing = [column for column in columns if column not in names]
    if missing:
        raise InputError(f"{path} holds no {', '.join(missing)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise InputError(f"{path} holds no data or a ragged table")
    return [data[:, names.index(column)] for column in columns]


def step_record(folder):
    """Time, vcm and out of the step sequence, its runs joined in time order."""
    log = folder / "command.log"
    if not log.is_file():
        raise InputError(f"{log} not found")
    first = first_sequence_run(log.read_text(errors="replace"))
    parts = []
    for path in folder.glob("step*.dat"):
        found = STEP_FILE.match(path.name)
        if found and int(found.group(1)) >= first:
            parts.append(((int(found.group(1)), tuple(found.group(2).split("_")[1:])), path))
    if not parts:
        raise InputError(f"{folder} holds no step record")

    # Each run starts at 0 s and its first point repeats the last of the one before.
    columns = ("time", amp.PROBES["vcm"], amp.PROBES["out"])
    pieces, offset = [], 0.0
    for _, path in sorted(parts):
        time, vcm, out = read_record(path, columns)
        if pieces:
            time, vcm, out = time[1:], vcm[1:], out[1:]
        pieces.append((time + offset, vcm, out))
        offset = pieces[-1][0][-1]
    return [np.concatenate(signal) for signal in zip(*pieces)]


def normalised_step(time, vcm, out, vdd, step_time, tau, input_step, stop=None):
    """Period means of out after the step, over the input step, against time
    from the step in time constants."""
    edges = measure.crossings(time, vcm, vdd / 2.0, "rise")
    centres, means = measure.period_means(time, out, edges)
    period = float(np.median(np.diff(edges)))
    lead = max(tau, IDLE_PERIODS * period)
    initial = measure.window_mean(centres, means, step_time - lead, step_time - period)
    chosen = centres <= (np.inf if stop is None else stop - period)
    return (centres[chosen] - step_time) / tau, (means[chosen] - initial) / input_step


def step_curve(folder, vdd, input_step=amp.STEP_DIFF):
    """Normalised step response of one step bench run, read back from its records,
    or None where the run printed no time constant."""
    figures = read_figures(folder) or {}
    if any(name not in figures for name in ("tau_us", "lead_taus", "post_taus")):
        return None
    tau = figures["tau_us"] * 1e-6
    step_time = figures["lead_taus"] * tau
    common_time = step_time + figures["post_taus"] * tau
    time, vcm, out = step_record(folder)
    try:
        return normalised_step(time, vcm, out, vdd, step_time, tau, input_step, common_time)
    except measure.MeasureError as error:
        raise InputError(f"{folder}: the step records give no period means ({error})") from None


# ---------------------------------------------------------------------------
# Model curves
# ---------------------------------------------------------------------------

def capacitors(parameters):
    return tuple(parameters[name] * model.PICO for name in ("cin_pf", "cf_pf", "cp_pf"))


def model_response(parameters, frequencies=FREQUENCIES):
    """Gain in dB of the model; the high-pass side is the one with the lower Rf."""
    figures = model.predict(parameters)
    rf = min(parameters["rf_p_gohm"], parameters["rf_n_gohm"]) * model.GIGA
    response = model.frequency_response(frequencies, model.from_decibels(figures["gain_db"]),
                                        rf, parameters["cf_pf"] * model.PICO, figures["flp_hz"])
    return 20.0 * np.log10(np.abs(response))


def model_series(parameters):
    open_loop = model.from_decibels(parameters["ol_gain_db"])
    return model.inverse_series(*model.input_series(
        open_loop, parameters["err_k2_per_v"], parameters["err_k3_per_v2"],
        *capacitors(parameters)))


def noise_terms(parameters):
    """Input-referred noise terms of the model, in uVrms over its band."""
    cin, cf, cp = capacitors(parameters)
    temperature = parameters["temp_c"] + model.ZERO_CELSIUS
    low, high = model.NOISE_BAND
    terms = {"ota": model.ota_noise(parameters["ota_noise_uvrms"] * model.MICRO, cin, cf, cp)}
    for side in ("p", "n"):
        density = model.thermal_current_density(parameters[f"rf_{side}_gohm"] * model.GIGA,
                                                temperature)
        terms[f"rf_{side}"] = model.current_noise(density, cin, low, high)
    for side in ("p", "n"):
        density = model.shot_current_density(parameters[f"igate_{side}_fa"] * model.FEMTO)
        terms[f"shot_{side}"] = model.current_noise(density, cin, low, high)
    terms["total"] = math.sqrt(sum(term ** 2 for term in terms.values()))
    return {name: term / model.MICRO for name, term in terms.items()}


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def new_plot():
    figure_, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure_, axes


def save(figure_, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.tight_layout()
    figure_.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure_)


def plot_frequency_response(path, corners, parameters, points):
    figure_, axes = new_plot()
    for colour, corner in zip(COLOURS, corners):
        if isinstance(parameters[corner], dict):
            axes.semilogx(FREQUENCIES, model_response(parameters[corner]), color=colour,
                          label=f"{corner}, model")
        else:
            axes.plot([], [], "s", color=colour, label=corner)
        step_gain, highpass = points["step"].get(corner), points["fhp"].get(corner)
        if step_gain is not None:
            axes.semilogx([MIDBAND_POINT], [step_gain], "o", color=colour, markersize=5)
            if highpass is not None:
                axes.semilogx([highpass], [step_gain - 20 * math.log10(math.sqrt(2))], "v",
                              color=colour, markersize=7)
    if points["typ"] is not None:
        axes.semilogx([TYP_FREQUENCY], [points["typ"]], "s", color=COLOURS[0], markersize=6,
                      markerfacecolor="none")
    axes.plot([], [], "o", color="grey", label="step gain (extracted)")
    axes.plot([], [], "v", color="grey", label="fhp, -3 dB (extracted)")
    axes.plot([], [], "s", color="grey", markerfacecolor="none",
              label=f"{TYP_FREQUENCY:g} Hz sine, tt (extracted)")
    axes.set_xlim(FREQUENCIES[0], FREQUENCIES[-1])
    axes.set_ylim(-30, 32)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.legend(fontsize=7, loc="lower center")
    save(figure_, path)


def plot_step_response(path, curves):
    figure_, axes = new_plot()
    for colour, (corner, (taus, gains)) in zip(COLOURS, curves.items()):
        chosen = (taus >= STEP_AXIS[0]) & (taus <= STEP_AXIS[1])
        axes.plot(taus[chosen], gains[chosen], ".-", color=colour, markersize=3, linewidth=1,
                  label=corner)
    axes.axhline(amp.INPUT_RATIO, color="grey", linestyle=":", linewidth=1,
                 label=f"Cin/Cf = {amp.INPUT_RATIO:g}")
    axes.set_xlim(*STEP_AXIS)
    axes.set_xlabel("Time from the step (closed-loop time constants)")
    axes.set_ylabel("Output change over the input step (V/V)")
    axes.legend(fontsize=8, loc="lower right")
    save(figure_, path)


def plot_thd(path, corners, parameters, limit):
    figure_, axes = new_plot()
    for colour, corner in zip(COLOURS, corners):
        if isinstance(parameters[corner], dict):
            curve = model.distortion_curve(*model_series(parameters[corner]),
                                           AMPLITUDES_MVPP * 1e-3 / 2.0)
            axes.semilogy(AMPLITUDES_MVPP, 100.0 * curve, color=colour, label=f"{corner}, model")
    axes.axvline(THD_ROW_MVPP, color="grey", linestyle=":", linewidth=1,
                 label=f"thd_pct row, {THD_ROW_MVPP:g} mVpp")
    if limit is not None:
        axes.axhline(limit, color="grey", linestyle="--", linewidth=1, label=f"limit {limit:g} %")
    axes.set_xlim(0, AMPLITUDES_MVPP[-1])
    axes.set_xlabel("Differential input at 40 Hz (mVpp)")
    axes.set_ylabel("THD (%)")
    axes.legend(fontsize=8, loc="lower right")
    save(figure_, path)


# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------

def section_head(data):
    build = data["build"]
    lines = ["# lerbio datasheet", "",
             "This file is generated by `tools/datasheet.py` from the sign-off runs and should "
             "not be edited by hand.", "",
             f"Every figure below comes from one run, referred to as *{RUN}*: {data['run']}. "
             "The table gives the sign-off verdict of each configuration in it.", ""]
    rows = [[name, config["view"], verdict(build, name)]
            for name, config in data["configs"].items()]
    return lines + table(["Configuration", "View", "Verdict"], rows)


def section_description(data):
    return ["## 1 Description", "",
            "lerbio is a capacitively coupled ECG front-end amplifier on IHP SG13G2. It runs from "
            "a single 0.45 to 0.55 V supply with no bias current and no reference pin, and gives "
            "26 dB of midband gain from a 20 pF input capacitor over a 0.97 pF feedback capacitor. "
            "The core is a digital-based OTA (DigOTA) with a pair of Muller C-elements at its "
            "input, a second stage of inverters, a NOR/NAND common-mode extractor that oscillates "
            "by itself and an inverter-only differential to single-ended stage. PMOS "
            "pseudo-resistors Rf across the feedback capacitors Cf set the high-pass corner.",
            "", "```", data["diagram"], "```"]


def section_ports(data):
    return ["## 2 Ports", "", "The amplifier has five ports."] + [""] + \
        table(["Port", "Direction", "Description"], [list(port) for port in PORTS])


def section_conditions(data):
    rows = []
    for corner in data["configs"]["lerbio"]["corners"]:
        extremes = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt")
                             if key in corner)
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V",
                     f"{corner['temp']:g} C", extremes or "typical"])
    supplies = [corner["vdd"] for corner in data["configs"]["lerbio"]["corners"]]
    temperatures = [corner["temp"] for corner in data["configs"]["lerbio"]["corners"]]
    electrode = (f"{amp.ELECTRODE_R.replace('k', ' kohm')} parallel "
                 f"{amp.ELECTRODE_C.replace('n', ' nF')} with a "
                 f"{amp.ELECTRODE_RS.replace('k', ' kohm')} lead")
    return ["## 3 Operating conditions", "",
            f"The amplifier is specified from {min(supplies):g} to {max(supplies):g} V and from "
            f"{min(temperatures):g} to {max(temperatures):g} C. The table gives the corners of "
            "`signoff/lerbio.limits.toml` at which every row is judged.", ""] + \
        table(["Corner", "Process", "Supply", "Temperature", "Resistors, capacitors, HBT"],
              rows) + \
        ["", f"Each input is driven through an electrode model of {electrode}, and out is "
             "loaded with 10 pF of cap_cmim (two 5 pF units)."]


def section_results(data):
    build, corners, configs = data["build"], data["corners"], data["configs"]
    locked_names = {row["name"] for row in configs["lerbio"]["rows"] if row["locked"]}
    locked, own = [], []
    for row in configs["lerbio"]["rows"]:
        (locked if row["locked"] else own).append(row)
    for name in ("lerbio_core", "lerbio_schematic"):
        for row in configs[name]["rows"]:
            (locked if row["name"] in locked_names else own).append(row)
    locked.sort(key=lambda row: [item["name"] for item in configs["lerbio"]["rows"]
                                 if item["locked"]].index(row["name"]))
    header = ["Row", "Parameter", "Limit"] + corners + ["Bench", "View", "State"]
    locked_lines, locked_log = result_rows(build, locked, configs, data["values"],
                                           data["pending"], corners)
    own_lines, own_log = result_rows(build, own, configs, data["values"], data["pending"], corners)
    lines = ["## 4 Results at every corner", "",
             f"The table gives every locked row of `signoff/lerbio.limits.toml` with its value "
             f"at each corner in {RUN} and its state against the row's limit. A row of another "
             "configuration with the name of a locked row follows it, and a sample row gives "
             "the spread over its mismatch samples.", ""]
    lines += table(header, locked_lines)
    lines += ["", "The project's own rows follow. They are not locked and never ease a locked "
                  "row.", ""]
    lines += table(header, own_lines)
    if locked_log or own_log:
        lines += ["", "A value marked † was read from its bench's log, because signoff recorded "
                      f"no value for the row in {RUN}, and its state is judged here against the "
                      "row's limit."]
    return lines


def section_mismatch(data):
    build = data["build"]
    runs = sample_runs(build, "lerbio", "mismatch")
    samples = next((row.get("samples") for row in data["configs"]["lerbio"]["rows"]
                    if row["figure"].startswith("mismatch.")), None)
    lines = ["## 5 Mismatch statistics", ""]
    if runs is None:
        return lines + [f"The mismatch bench was not run in {RUN}."]
    printed = [(name, figures) for name, figures in runs if figures]
    silent = [name for name, figures in runs if not figures]
    text = (f"The mismatch bench ran {len(runs)} samples"
            f"{f' of the {samples} specified' if samples and samples != len(runs) else ''} at tt "
            f"with MOS and cap_cmim mismatch (extracted view, {RUN}).")
    if silent:
        text += f" {len(printed)} printed their figures, and {', '.join(silent)} printed none."
    lines += [text + " The table gives the spread of every figure that the samples printed.", ""]
    names = [name for name in MISMATCH_FIGURES if any(name in figures for _, figures in printed)]
    names += sorted({name for _, figures in printed for name in figures}
                    - set(MISMATCH_FIGURES) - set(BENCH_KEEPING))
    rows = []
    for name in names:
        shown = np.array([figures[name] for _, figures in printed if name in figures])
        sigma = number(float(np.std(shown, ddof=1))) if shown.size > 1 else ""
        rows.append([f"`{name}`", MISMATCH_FIGURES.get(name, name), unit_of(name),
                     number(float(shown.min())), number(float(shown.max())),
                     number(float(shown.mean())), sigma, str(shown.size)])
    return lines + table(["Figure", "Description", "Unit", "Least", "Greatest", "Mean", "Sigma",
                          "Samples"], rows)


def modelled(data):
    return any(isinstance(value, dict) for value in data["model"].values())


def model_gaps(data):
    """Sentences naming the corners without usable model parameters, or ''."""
    absent = [corner for corner in data["corners"] if data["model"][corner] is None]
    if len(absent) == len(data["corners"]):
        return f"The model bench was not run in {RUN}."
    gaps = [f"The model bench was not run at {', '.join(absent)} in {RUN}."] if absent else []
    gaps += [f"At {corner} {state}." for corner, state in data["model"].items()
             if isinstance(state, str)]
    return " ".join(gaps)


def model_table(data, rows):
    """Rows of (label, function of parameters) at each corner with model parameters."""
    lines = []
    for label, compute in rows:
        cells = []
        for corner in data["corners"]:
            parameters = data["model"][corner]
            cells.append(number(compute(parameters)) if isinstance(parameters, dict) else
                         "not run" if parameters is None else "no figure")
        lines.append([label] + cells)
    return table(["Figure"] + data["corners"], lines)


def section_frequency(data):
    build, corners = data["build"], data["corners"]
    lines = ["## 6 Frequency response", ""]
    points = {"step": {corner: figure(build, "lerbio", "step", corner, "gain_db")
                       for corner in corners},
              "fhp": {corner: figure(build, "lerbio", "hpf", corner, "fhp_hz")
                      for corner in corners},
              "typ": figure(build, "lerbio", "typ", corners[0], "gain_db")}
    curves = modelled(data)
    transistor = any(points["step"].values()) or points["typ"] is not None
    if not curves and not transistor:
        data["stale"].append("frequency_response.png")
        return lines + [f"Neither the model bench nor the step bench was run in {RUN}, so no "
                        "frequency response is given."]
    path = data["plots"] / "frequency_response.png"
    plot_frequency_response(path, corners, data["model"], points)
    text = (f"Figure 1 gives the closed-loop gain of the model (model view, model bench of "
            f"{RUN}) from 1 mHz to 1 MHz at each corner. The points are of the extracted view "
            f"in {RUN}: " if curves else
            f"The model bench was not run in {RUN}, so Figure 1 gives only the points of the "
            f"extracted view in {RUN}: ")
    lines += [text + f"the gain of the 2 mV step bench, a midband figure drawn at "
              f"{MIDBAND_POINT:g} Hz, the high-pass corner fhp_hz of the hpf bench drawn 3 dB "
              f"below it, and the gain of the {TYP_FREQUENCY:g} Hz sine of the typ bench at tt.",
              "", f"![Frequency response]({relative(path, data['out'].parent)})", "",
              f"*Figure 1. Frequency response, "
              f"{'model view with extracted points' if curves else 'extracted view'}, {RUN}.*"]
    outside = [corner for corner, value in points["fhp"].items() if value is not None
               and not FREQUENCIES[0] <= value <= FREQUENCIES[-1]]
    if outside:
        lines += ["", f"The high-pass corner at {', '.join(outside)} lies outside the plotted "
                      "range (section 4)."]
    gaps = model_gaps(data)
    if gaps and curves:
        lines += ["", gaps]
    if curves:
        lines += ["", "The model's curve has the high-pass corner of the side with the lower Rf "
                      "and the closed-loop bandwidth of the model bench's own step as its "
                      "low-pass corner. The table gives its figures (model view).", ""]
        lines += model_table(data, [
            ("midband gain (dB)", lambda p: model.predict(p)["gain_db"]),
            ("high-pass corner (Hz)", lambda p: model.predict(p)["fhp_hz"]),
            ("low-pass corner (Hz)", lambda p: model.predict(p)["flp_hz"]),
            ("loop gain at DC (dB)", lambda p: model.decibels(model.loop_gain(
                model.from_decibels(p["ol_gain_db"]), *capacitors(p))))])
    return lines


def section_step(data):
    build, corners = data["build"], data["corners"]
    lines = ["## 7 Step response", ""]
    curves, absent, failed = {}, [], []
    for corner, vdd in zip(corners, data["supplies"]):
        folder = build / "lerbio" / "spec" / "step" / corner
        if not folder.is_dir():
            absent.append(corner)
            continue
        curve = step_curve(folder, vdd)
        if curve is None:
            failed.append(corner)
        else:
            curves[corner] = curve
    if not curves:
        data["stale"].append("step_response.png")
        return lines + [f"The step bench gave no step response in {RUN}."]
    path = data["plots"] / "step_response.png"
    plot_step_response(path, curves)
    lines += [f"Figure 2 gives out after the {amp.STEP_DIFF * 1e3:g} mV differential step of the "
              f"step bench (extracted view, {RUN}). Each point is the mean of out over one whole "
              "period of the common-mode oscillation, counted from the rising vcm crossings at "
              "vdd/2. The output change from the idle level is divided by the input step, and "
              "time from the step by the corner's closed-loop time constant, so the three "
              "corners share one plot.", "",
              f"![Step response]({relative(path, data['out'].parent)})", "",
              f"*Figure 2. Step response, extracted view, {RUN}.*"]
    if absent:
        lines += ["", f"The step bench was not run at {', '.join(absent)}."]
    if failed:
        lines += ["", f"The step bench printed no time constant at {', '.join(failed)}, so "
                      "no curve is drawn there."]
    rows = []
    for label, name, scale in (("closed-loop time constant (us)", "tau_us", 1.0),
                               ("closed-loop bandwidth (Hz)", "fcl_hz", 1.0),
                               ("oscillation frequency (kHz)", "fosc_khz", 1.0)):
        rows.append([label] + [number(figure(build, "lerbio", "step", corner, name))
                               for corner in corners])
    periods = []
    for corner in corners:
        tau = figure(build, "lerbio", "step", corner, "tau_us")
        fosc = figure(build, "lerbio", "step", corner, "fosc_khz")
        periods.append(number(tau * fosc * 1e-3, 2) if tau and fosc else "")
    rows.append(["oscillation periods in one time constant"] + periods)
    lines += ["", f"The table gives the time scales of each corner (step bench, extracted view, "
                  f"{RUN}).", ""]
    return lines + table(["Figure"] + corners, rows)


def section_thd(data):
    lines = ["## 8 Harmonic distortion", ""]
    if not modelled(data):
        data["stale"].append("thd.png")
        return lines + [f"The model bench was not run in {RUN}, so no distortion is given."]
    limit = next((row.get("max") for row in data["configs"]["lerbio"]["rows"]
                  if row["name"] == "thd_pct"), None)
    path = data["plots"] / "thd.png"
    plot_thd(path, data["corners"], data["model"], limit)
    lines += [f"Figure 3 gives the THD of the model (model view, model bench of {RUN}) for a "
              f"40 Hz differential sine from {AMPLITUDES_MVPP[0]:g} to {AMPLITUDES_MVPP[-1]:g} "
              "mVpp. The model inverts the static error of the summing node against out, fitted "
              "to third order over a slow ramp of the input.", "",
              f"![THD]({relative(path, data['out'].parent)})", "",
              f"*Figure 3. THD against input amplitude, model view, {RUN}.*"]
    gaps = model_gaps(data)
    if gaps:
        lines += ["", gaps]
    amplitude = model.THD_AMPLITUDE
    lines += ["", f"The table gives the harmonics at {THD_ROW_MVPP:g} mVpp (model view).", ""]
    return lines + model_table(data, [
        ("HD2 (%)", lambda p: 100 * model.harmonics(*model_series(p), amplitude)[0]),
        ("HD3 (%)", lambda p: 100 * model.harmonics(*model_series(p), amplitude)[1]),
        ("THD (%)", lambda p: 100 * model.total_harmonic_distortion(*model_series(p),
                                                                    amplitude))])


def section_noise(data):
    build, corners = data["build"], data["corners"]
    low, high = model.NOISE_BAND
    lines = ["## 9 Noise", ""]
    cells = []
    for corner in corners:
        folder = build / "lerbio" / "spec" / "noise" / corner
        value = figure(build, "lerbio", "noise", corner, "vn_in_uvrms")
        cells.append(number(value) if value is not None else
                     "no figure" if folder.is_dir() else "not run")
    lines += [f"The noise bench gives an estimate of the input-referred noise from {low:g} to "
              f"{high:g} Hz with ngspice .noise, with vcm held at its mean (extracted view, "
              f"{RUN}). The C-elements switch while the amplifier runs, so the figure is an "
              "estimate and not a measurement of the running circuit.", ""]
    lines += table(["Figure"] + corners, [["input-referred noise, .noise estimate (uVrms)"]
                                          + cells])
    if not modelled(data):
        return lines + ["", f"The model bench was not run in {RUN}, so the model's noise terms "
                            "are not given."]
    lines += ["", "The model adds the input pair's own .noise estimate, referred through the "
                  "input divider, to the thermal noise of each Rf and the shot noise of each "
                  "summing node's gate current, both integrated through Cin. The table gives "
                  f"its terms in uVrms over the same band (model view, model bench of {RUN}).",
              ""]
    lines += model_table(data, [
        ("C-element input pair", lambda p: noise_terms(p)["ota"]),
        ("Rf+ thermal", lambda p: noise_terms(p)["rf_p"]),
        ("Rf- thermal", lambda p: noise_terms(p)["rf_n"]),
        ("gate current shot, sump", lambda p: noise_terms(p)["shot_p"]),
        ("gate current shot, sumn", lambda p: noise_terms(p)["shot_n"]),
        ("total", lambda p: noise_terms(p)["total"])])
    gaps = model_gaps(data)
    return lines + (["", gaps] if gaps else [])


def corner_cells(build, config, bench, name, corners, places=None):
    cells = []
    for corner in corners:
        if places is not None and corner not in places:
            cells.append("")
            continue
        value = figure(build, config, bench, corner, name)
        folder = build / config / "spec" / bench / corner
        cells.append(number(value) if value is not None else
                     "no figure" if folder.is_dir() else "not run")
    return cells


def section_power(data):
    build, corners = data["build"], data["corners"]
    first = corners[:1]
    rows = [["step bench, idle window before the step"]
            + corner_cells(build, "lerbio", "step", "power_nw", corners) + ["extracted"],
            ["idle bench"] + corner_cells(build, "lerbio", "idle", "power_nw", corners, first)
            + ["extracted"],
            ["idle bench, schematic blocks"]
            + corner_cells(build, "lerbio_schematic", "idle", "power_nw", corners, first)
            + ["schematic"]]
    return ["## 10 Power", "",
            f"The table gives the supply power in nW, averaged over whole periods of the "
            f"common-mode oscillation, in {RUN}. The specification bounds it at tt only.", ""] + \
        table(["Bench"] + corners + ["View"], rows)


def section_range(data):
    build, corners = data["build"], data["corners"]
    lines = ["## 11 Common-mode range and output ripple", ""]
    runs = [figures for _, figures in sample_runs(build, "lerbio", "mismatch") or [] if figures]
    shifts = [figures["cm50_shift_mv"] for figures in runs if "cm50_shift_mv" in figures]
    duties = [figures["duty_cm50_pct"] for figures in runs if "duty_cm50_pct" in figures]
    if shifts:
        duty = (f", and vcm runs at a duty of {number(min(duties), 3)} to "
                f"{number(max(duties), 3)} %" if duties else "")
        lines += [f"After a {amp.STEP_RANGE * 1e3:g} mV common-mode step the output of the "
                  f"mismatch samples moves by {number(min(shifts))} to {number(max(shifts))} mV"
                  f"{duty} ({len(shifts)} samples, extracted view, {RUN}).", ""]
    else:
        lines += [f"The mismatch bench gave no {amp.STEP_RANGE * 1e3:g} mV common-mode figure in "
                  f"{RUN}.", ""]
    rows = []
    for label, name in (("out ripple at the oscillation frequency (mV peak to peak)", "ripple_mv"),
                        ("o2p ripple (mV peak to peak)", "o2p_ripple_mv"),
                        ("o2n ripple (mV peak to peak)", "o2n_ripple_mv"),
                        ("vcm duty at idle (%)", "duty_pct"),
                        (f"vcm duty after a {amp.STEP_COMMON * 1e3:g} mV common-mode step (%)",
                         "duty_cm_pct")):
        rows.append([label] + corner_cells(build, "lerbio", "step", name, corners))
    lines += [f"The table gives the ripple and the vcm duty of the step bench at each corner "
              f"(extracted view, {RUN}).", ""]
    return lines + table(["Figure"] + corners, rows)


def section_startup(data):
    build, corners = data["build"], data["corners"]
    rows = [["oscillation start after the 10 us supply ramp (us)", "startup", "extracted"]
            + corner_cells(build, "lerbio", "startup", "osc_start_us", corners),
            ["summing nodes within 10 mV of vmid (us)", "startup", "extracted"]
            + corner_cells(build, "lerbio", "startup", "settle_us", corners),
            ["oscillation start, drawn core (us)", "core", "extracted, flat"]
            + corner_cells(build, "lerbio_core", "core", "osc_start_us", corners),
            ["power-up settling, 10 us ramp (us)", "powerup", "extracted"]
            + corner_cells(build, "lerbio", "powerup", "settle_us_fast", corners),
            ["power-up settling, 10 ms ramp, from its end (us)", "powerup", "extracted"]
            + corner_cells(build, "lerbio", "powerup", "settle_us_slow", corners)]
    unsettled = [corner for corner in corners
                 if figure(build, "lerbio", "startup", corner, "unsettled_after_us") is not None]
    lines = ["## 12 Start-up and power-up release", "",
             "The start-up and core benches ramp the supply from 0 V in 10 us with no initial "
             "conditions and give the first of ten full-swing vcm cycles of like length. The "
             "powerup bench runs fbnet with cpair and gives the time until both summing nodes "
             f"stay within 10 mV of their operating point. The table gives the figures of {RUN}.",
             ""]
    lines += table(["Figure", "Bench", "View"] + corners, rows)
    if unsettled:
        lines += ["", f"At {', '.join(unsettled)} the summing nodes had not settled by the end of "
                      "the start-up record."]
    return lines + ["", "No CI bench prints the release time of the power-up path, so this run "
                        "gives none. The release bench (make release, outside CI) runs the whole "
                        "amplifier through its settle and lag phases and its release; its release "
                        "times are in signoff/pending (powerup_release), and the offsets that it "
                        "leaves in doc/notes/powerup-offset.rst."]


def section_recovery(data):
    if not modelled(data):
        return ["## 13 Recovery from an electrode step", "",
                f"The recovery time comes from the model, and the model bench was not run in "
                f"{RUN}, so it is not given."]
    lines = ["## 13 Recovery from an electrode step", "",
             f"The table gives the time for out to come back within "
             f"{model.RECOVERY_BAND * 1e3:g} mV of its idle level after a "
             f"{model.RECOVERY_STEP * 1e3:g} mV differential step at the electrodes (model view, "
             f"model bench of {RUN}). The slower side sets it, because out settles only once both "
             "have. The model assumes that the charge on Cf decays with Rf Cf whatever the output "
             "does, which is optimistic while the output sits on a rail.", ""]
    lines += model_table(data, [
        ("Rf Cf of the slower side (s)",
         lambda p: max(p["rf_p_gohm"], p["rf_n_gohm"]) * model.GIGA * p["cf_pf"] * model.PICO),
        ("idle output offset from vdd/2 (mV)", lambda p: model.predict(p)["offset_mv"]),
        ("recovery time (s)", lambda p: model.predict(p)["recovery_s"])])
    gaps = model_gaps(data)
    return lines + (["", gaps] if gaps else [])


def section_layout(data):
    lines = ["## 14 Layout", ""]
    picture = ROOT / "doc" / "lerbio_layout.png"
    area = data["area"]
    if area is None:
        lines.append(f"The area of the drawn core was not read from {RUN}.")
    else:
        lines.append(f"The drawn core measures {area[0]:,.0f} um2 ({area[1]}, {RUN}).")
    if picture.is_file():
        lines += ["", "The picture is drawn by `layout/lerbio.py` from the current sources, not "
                      f"from {RUN}.", "",
                  f"![Layout of the drawn core]({relative(picture, data['out'].parent)})", "",
                  "*Figure 4. Layout of the drawn core.*"]
    else:
        lines += ["", "The layout picture doc/lerbio_layout.png is not built."]
    return lines


def section_pending(data):
    lines = ["## 15 Open items", "",
             "The table lists every line of `signoff/pending`, each an item that is not met or "
             "not built yet."]
    if not data["pending"]:
        return lines[:2] + ["`signoff/pending` lists no open item."]
    return lines + [""] + table(["Key", "Reason"], [[f"`{key}`", reason.replace("|", "/")]
                                                    for key, reason in data["pending"]])


SECTIONS = (section_head, section_description, section_ports, section_conditions,
            section_results, section_mismatch, section_frequency, section_step, section_thd,
            section_noise, section_power, section_range, section_startup, section_recovery,
            section_layout, section_pending)


# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

def gather(build, run, out, plots):
    values = {name: read_values(build / name) for name in CONFIGS}
    configs = {name: read_config(name) for name in CONFIGS}
    corners = [corner["name"] for corner in configs["lerbio"]["corners"]]
    if not corners:
        raise InputError(f"{ROOT / CONFIGS['lerbio'][0]} and its limits list no corner")
    return {
        "build": build, "run": run or f"the sign-off runs in {build}", "out": out,
        "plots": plots, "values": values, "configs": configs, "corners": corners,
        "supplies": [corner["vdd"] for corner in configs["lerbio"]["corners"]],
        "pending": read_pending(ROOT / "signoff" / "pending"),
        "diagram": block_diagram(), "model": model_parameters(build, corners),
        "area": layout_area(build), "stale": [],
    }


def write_datasheet(build, run, out, plots):
    read_figures.cache_clear()
    data = gather(build, run, out, plots)
    lines = []
    for section in SECTIONS:
        lines += section(data) + [""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")

    # A plot that this run could not draw must not stay behind from an older one.
    for name in data["stale"]:
        (plots / name).unlink(missing_ok=True)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the lerbio datasheet from the "
                                                 "sign-off runs.")
    parser.add_argument("--build", default="build/signoff",
                        help="folder holding the runs of each configuration")
    parser.add_argument("--run", help="name of the run, as the datasheet gives it")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    arguments = parser.parse_args(argv)
    try:
        path = write_datasheet(Path(arguments.build), arguments.run, Path(arguments.out),
                               Path(arguments.plots))
    except (InputError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
