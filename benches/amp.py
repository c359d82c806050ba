#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# amp.py   whole-amplifier benches behind the DC search
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path.cwd()

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------

ELECTRODE_R       = "51k"
ELECTRODE_C       = "47n"
ELECTRODE_RS      = "1k"        # lead resistance in series with the electrode capacitance
LOAD_UNITS        = 10          # 1 pF cap_cmim units on out
UNIT_SIDE         = "25.82u"    # 1.00 pF cap_cmim
FIRST_PASS_US     = 100.0
FIRST_PASS_TRIES  = 6
LEAST_PERIODS     = 20
WINDOW_PERIODS    = 30          # one settling window of the DC search
SEARCH_PASSES     = 8
SEARCH_TOLERANCE  = 0.2e-3      # out minus sumn, extrapolated
FEEDBACK_RATIO    = 21.0        # (Cin + Cp) / Cf, the search slope
STEP_DIFF         = 2e-3
STEP_COMMON       = 50e-3
EDGE              = 1e-6        # stimulus rise time
POST_TAUS         = 10.0
POST_PERIODS_MIN  = 100
POST_PERIODS_MAX  = 400
SINE_FREQUENCY    = 100.0
SINE_AMPLITUDE    = 2e-3        # 4 mVpp differential
SINE_SPAN         = 15e-3
SINE_FIT_SPAN     = 12e-3
IDLE_SPAN         = 0.5e-3
START_RAMP        = 10e-6
START_SPAN        = 1e-3
START_TRIES       = 4
IDLE_WINDOW       = 0.4         # last share of the idle run that is averaged

PROBES  = ["v(out)", "v(xdut.sump)", "v(xdut.sumn)", "v(xdut.xfb.vmid)",
           "v(xdut.xota.vcm)", "i(vdd)", "v(srcp)", "v(srcn)", "v(vdd)"]
COLUMNS = ["time", "out", "sump", "sumn", "vmid", "vcm", "idd", "srcp", "srcn", "vdd"]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def cap_plates(netlist, subckt):
    """(instance, top-plate node) of every cap_cmim in one subcircuit."""
    plates, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif keyword == ".ends":
            inside = False
        elif inside and "cap_cmim" in words and words[0][0].lower() == "x":
            plates.append((words[0].lower(), words[1].lower()))
    if not plates:
        raise spice.SimulationError(f"no cap_cmim found in subcircuit {subckt}")
    return plates

class Amplifier:
    def __init__(self, folder, reltol):
        self.vdd, self.header, self.netlist = spice.corner()
        self.folder = Path(folder)
        self.reltol = reltol
        self.plates = cap_plates(self.netlist, "fbnet")
        self.runs = 0
        self.period = None

    def deck(self, name, sources, initial, stop, step_ceiling, ramp=EDGE):
        load = "\n".join(f"xload{index} out 0 cap_cmim w={UNIT_SIDE} l={UNIT_SIDE}"
                         for index in range(LOAD_UNITS))
        ic = " ".join(f"v({node})={value:.9g}" for node, value in initial.items())
        ic_line = f".ic {ic}" if initial else "* no initial conditions: the run starts from 0 V"
        uic = " uic" if initial else ""
        probes = " ".join(PROBES)
        return f"""* lerbio {name}
{self.header}
{self.netlist}
.include {ROOT}/ip/digota.sp
.include {ROOT}/ip/lerbio.sp
.options method=gear reltol={self.reltol} abstol=1e-14 trtol=1

* supply and leads
vdd vdd 0 pwl(0 0 {ramp} {self.vdd})
vsp srcp 0 {sources[0]}
vsn srcn 0 {sources[1]}
* A bare 47 nF on the input node stopped ngspice with 'timestep too small'.
rep srcp inp {ELECTRODE_R}
cep srcp cpin {ELECTRODE_C}
rsp cpin inp {ELECTRODE_RS}
ren srcn inn {ELECTRODE_R}
cen srcn cnin {ELECTRODE_C}
rsn cnin inn {ELECTRODE_RS}

* amplifier and sampling load
xdut inp inn out vdd 0 lerbio
{load}

{ic_line}
.control
set wr_singlescale
set wr_vecnames
save {probes}
tran {step_ceiling / 4:.4g} {stop:.6g} 0 {step_ceiling:.4g}{uic}
wrdata {name}.dat {probes}
.endc
.end
"""

    def simulate(self, name, sources, initial, stop, least=LEAST_PERIODS, ramp=EDGE):
        ceiling = self.period / 50.0 if self.period else stop / 5000.0
        self.runs += 1
        spice.run(self.folder, name, self.deck(name, sources, initial, stop, ceiling, ramp))
        table = spice.read_table(self.folder / f"{name}.dat", COLUMNS)
        table["edges"] = measure.crossings(table["time"], table["vcm"], self.vdd / 2.0)
        if table["edges"].size < least:
            error = measure.MeasureError(f"{name}: only {table['edges'].size} vcm periods")
            error.edges = table["edges"].size
            raise error
        return table

    def means(self, table, column):
        values = table[column] if column != "diff" else table["sump"] - table["sumn"]
        return measure.period_means(table["time"], values, table["edges"])

    # -----------------------------------------------------------------------
    # DC search
    # -----------------------------------------------------------------------

    def initial(self, vmid, sump, sumn, out, source_p=0.0, source_n=0.0):
        # The power-up detector starts released, as it is once the supply has settled.
        levels = {"sump": sump, "sumn": sumn, "out": out, "vmid": vmid, "hold": self.vdd}
        initial = {"inp": source_p, "inn": source_n, "xdut.xfb.reset": 0.0, "out": out}
        for node in ("sump", "sumn", "vmid", "hold"):
            initial[f"xdut.xfb.{node}" if node in ("vmid", "hold") else f"xdut.{node}"] = levels[node]
        # With uic a cap_cmim keeps its charge on the node behind its series
        # resistor, so that node needs the level of its top plate too.
        for instance, plus in self.plates:
            if plus in levels:
                initial[f"xdut.xfb.{instance}.1"] = levels[plus]
        for index in range(LOAD_UNITS):
            initial[f"xload{index}.1"] = out
        return initial

    def first_pass(self):
        half = self.vdd / 2.0
        span = FIRST_PASS_US * 1e-6
        for attempt in range(FIRST_PASS_TRIES):
            try:
                table = self.simulate(f"first{attempt}", ("0", "0"),
                                      self.initial(half, half, half, half), span)
                break
            except measure.MeasureError as error:
                if attempt == FIRST_PASS_TRIES - 1:
                    raise
                edges = getattr(error, "edges", None)
                span *= 4.0 if edges is None or edges < 3 else 1.5 * LEAST_PERIODS / edges
        self.period = float(np.median(np.diff(table["edges"])))
        centres, vmid = self.means(table, "vmid")
        return measure.window_mean(centres, vmid, centres[len(centres) // 2], np.inf)

    def settle(self, name, vmid, level):
        """out minus sumn, fast loop settled, at the end of a pass from sumn = out = level."""
        window = WINDOW_PERIODS * self.period
        table = self.simulate(name, ("0", "0"), self.initial(vmid, vmid, level, level),
                              5.0 * window)
        centres, out = self.means(table, "out")
        _, sumn = self.means(table, "sumn")
        windows = [measure.window_mean(centres, out - sumn, k * window, (k + 1) * window)
                   for k in (1, 2, 3, 4)]
        error, _, ratio = measure.settled_with_drift(windows)
        tau = window / math.log(1.0 / ratio) if 0.0 < ratio < 1.0 else window / 5.0
        return error, tau

    def search(self):
        vmid = self.first_pass()
        level = vmid
        error, tau = self.settle("search0", vmid, level)
        history = [(level, error)]
        print(f"search0: level {level * 1e3:.4f} mV, out - sumn {error * 1e3:.4f} mV",
              file=sys.stderr)
        for index in range(1, SEARCH_PASSES):
            if abs(error) < SEARCH_TOLERANCE:
                break
            bracket = [(s, e) for s, e in history if e * error < 0]
            slope = -FEEDBACK_RATIO
            if bracket:
                s_other, e_other = min(bracket, key=lambda pair: abs(pair[0] - level))
                slope = (error - e_other) / (level - s_other)
            elif len(history) > 1 and history[-2][0] != level:
                secant = (error - history[-2][1]) / (level - history[-2][0])
                slope = secant if secant < 0 else slope
            level = level - float(np.clip(error / slope, -30e-3, 30e-3))
            error, tau = self.settle(f"search{index}", vmid, level)
            history.append((level, error))
            print(f"search{index}: level {level * 1e3:.4f} mV, out - sumn {error * 1e3:.4f} mV",
                  file=sys.stderr)
        if abs(error) >= SEARCH_TOLERANCE:
            raise measure.MeasureError(f"DC search left out - sumn at {error * 1e3:.3f} mV")
        return {"vmid": vmid, "level": level, "tau": tau}

    # -----------------------------------------------------------------------
    # Stimuli
    # -----------------------------------------------------------------------

    def post_span(self, tau):
        periods = min(max(POST_TAUS * tau / self.period, POST_PERIODS_MIN), POST_PERIODS_MAX)
        return periods * self.period

    def steps(self, state, name, levels):
        """Run a sequence of lead steps; levels is a list of (p, n) after each step."""
        start = (WINDOW_PERIODS + 30) * self.period
        span = self.post_span(state["tau"])
        times = [start + k * span for k in range(len(levels))]
        stop = times[-1] + span
        sources = []
        for lead in (0, 1):
            points = [(0.0, 0.0)]
            for time, level in zip(times, levels):
                points += smooth_edge(time, points[-1][1], level[lead])
            sources.append("pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")")
        table = self.simulate(name, sources, self.initial(state["vmid"], state["vmid"],
                                                          state["level"], state["level"]), stop)
        return table, times, span


def smooth_edge(start, before, after, segments=8):
    """Raised-cosine edge as PWL points; a sharp PWL corner on the electrode
    node has stopped ngspice with 'timestep too small'."""
    points = [(start, before)]
    for index in range(1, segments + 1):
        share = (1.0 - math.cos(math.pi * index / segments)) / 2.0
        points.append((start + EDGE * index / segments, before + (after - before) * share))
    return points


def step_figures(amp, table, column, input_step, before, step_time, span):
    centres, means = amp.means(table, column)
    return measure.step_response(centres, means, input_step, before, step_time,
                                 step_time + 0.7 * span, step_time + span)


def power(amp, table, start, stop):
    centres, current = amp.means(table, "idd")
    supply = -measure.window_mean(centres, current, start, stop) * amp.vdd
    if supply <= 0:
        raise measure.MeasureError("supply delivers no power")
    return supply


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def bench_step(amp):
    state = amp.search()
    table, (step_time,), span = amp.steps(state, "step", [(STEP_DIFF / 2, -STEP_DIFF / 2)])
    window_start = WINDOW_PERIODS * amp.period
    out = step_figures(amp, table, "out", STEP_DIFF, window_start, step_time, span)
    diff = step_figures(amp, table, "diff", STEP_DIFF, window_start, step_time, span)
    if out["gain"] <= 0:
        raise measure.MeasureError(f"out moved against the input (gain {out['gain']:.3g})")
    figures = {
        "gain_db": 20 * math.log10(out["gain"]),
        "overshoot_pct": out["overshoot_pct"],
        "ol_gain_db": 20 * math.log10(abs((out["final"] - out["initial"])
                                          / (diff["final"] - diff["initial"]))),
        "ol_gain_sign": math.copysign(1.0, (out["final"] - out["initial"])
                                      / (diff["final"] - diff["initial"])),
        "power_nw": power(amp, table, window_start, step_time) * 1e9,
        "fosc_khz": 1e-3 / amp.period,
        "tau_us": state["tau"] * 1e6,
        "vmid_mv": state["vmid"] * 1e3,
    }
    return figures


def bench_mismatch(amp):
    state = amp.search()
    levels = [(STEP_DIFF / 2, -STEP_DIFF / 2),
              (STEP_DIFF / 2 + STEP_COMMON, -STEP_DIFF / 2 + STEP_COMMON)]
    table, (diff_time, common_time), span = amp.steps(state, "mismatch", levels)
    window_start = WINDOW_PERIODS * amp.period
    centres, out = amp.means(table, "out")
    offset = measure.window_mean(centres, out, window_start, diff_time) - amp.vdd / 2.0
    differential = step_figures(amp, table, "out", STEP_DIFF, window_start, diff_time, span)
    common = step_figures(amp, table, "out", STEP_COMMON, diff_time + 0.7 * span,
                          common_time, span)
    resolution = 5e-6 / STEP_COMMON
    common_gain = max(abs(common["gain"]), resolution)
    return {
        "offset_mv": offset * 1e3,
        "cmrr_db": 20 * math.log10(abs(differential["gain"]) / common_gain),
        "adm_db": 20 * math.log10(abs(differential["gain"])),
        "vmid_mv": state["vmid"] * 1e3,
    }


def bench_typ(amp):
    state = amp.search()
    start = (WINDOW_PERIODS + 30) * amp.period
    stop = start + SINE_SPAN
    sine = f"sin(0 {{sign}}{SINE_AMPLITUDE / 2:.6g} {SINE_FREQUENCY:g} {start:.9g})"
    sources = (sine.format(sign=""), sine.format(sign="-"))
    table = amp.simulate("typ", sources, amp.initial(state["vmid"], state["vmid"],
                                                     state["level"], state["level"]), stop)
    centres, out = amp.means(table, "out")
    _, source_p = amp.means(table, "srcp")
    _, source_n = amp.means(table, "srcn")
    fit = centres >= stop - SINE_FIT_SPAN
    out_amplitude, out_phase = measure.sine_amplitude(centres[fit], out[fit], SINE_FREQUENCY)
    in_amplitude, in_phase = measure.sine_amplitude(centres[fit], (source_p - source_n)[fit],
                                                    SINE_FREQUENCY)
    shift = math.degrees((out_phase - in_phase + math.pi) % (2 * math.pi) - math.pi)
    if abs(shift) > 90:
        raise measure.MeasureError(f"out is {shift:.0f} degrees from the input")
    return {"gain_db": 20 * math.log10(out_amplitude / in_amplitude), "phase_deg": shift}


def bench_idle(amp):
    half = amp.vdd / 2.0
    table = amp.simulate("idle", ("0", "0"), amp.initial(half, half, half, half), IDLE_SPAN)
    amp.period = float(np.median(np.diff(table["edges"])))
    start = IDLE_SPAN * (1.0 - IDLE_WINDOW)
    centres, out = amp.means(table, "out")
    return {"power_nw": power(amp, table, start, IDLE_SPAN) * 1e9,
            "fosc_khz": 1e-3 / amp.period,
            "out_mv": measure.window_mean(centres, out, start, IDLE_SPAN) * 1e3}


def bench_startup(amp):
    """Supply ramp from 0 V with every node at 0 V; the span grows by 4 until
    the oscillation has run long enough to be judged."""
    span = START_SPAN
    for attempt in range(START_TRIES):
        table = amp.simulate(f"startup{attempt}", ("0", "0"), {}, span, least=0,
                             ramp=START_RAMP)
        try:
            start, edges = measure.oscillation_start(table["time"], table["vdd"], table["vcm"])
            break
        except measure.MeasureError:
            if attempt == START_TRIES - 1:
                raise
            span *= 4.0
    edges = edges[edges >= start]
    settled = []
    for side in ("sump", "sumn"):
        centres, offsets = measure.period_means(table["time"], table[side] - table["vmid"], edges)
        settled.append(measure.settle_time(centres, offsets))
    figures = {"osc_start_us": start * 1e6,
               "fosc_khz": 1e-3 / float(np.median(np.diff(edges[-20:])))}
    if None in settled:
        figures["unsettled_after_us"] = table["time"][-1] * 1e6
    else:
        figures["settle_us"] = max(settled) * 1e6
    return figures


BENCHES = {"step": bench_step, "mismatch": bench_mismatch, "typ": bench_typ,
           "idle": bench_idle, "startup": bench_startup}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--reltol", type=float, default=1e-4)
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("amp.py runs under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        amp = Amplifier(folder, arguments.reltol)
        figures = BENCHES[arguments.bench](amp)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return spice.print_figures(arguments.bench, figures, amp.runs)


if __name__ == "__main__":
    sys.exit(main())
