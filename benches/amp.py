#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# amp.py   whole-amplifier benches behind the DC search
# ---------------------------------------------------------------------------

import argparse
import math
import os
import resource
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
LOAD_SIDE         = "57.7u"     # two 5.0 pF cap_cmim on out, under the 8 pF of one PCell
CEILING_SHARE     = 50          # timestep ceiling, periods
ABSTOL            = 1e-14       # the summing nodes carry fA
TRTOL             = 1           # 7 stopped every tracking-design run with timestep too small
FIRST_PASS_US     = 100.0
FIRST_PASS_TRIES  = 6
LEAST_PERIODS     = 20
WINDOW_PERIODS    = 30          # one settling window of the DC search
SEARCH_PASSES     = 8
SEARCH_TOLERANCE  = 0.2e-3      # out minus sumn, extrapolated
FEEDBACK_RATIO    = 21.0        # (Cin + Cp) / Cf, the search slope
STEP_DIFF         = 2e-3
STEP_COMMON       = 20e-3
STEP_RANGE        = 50e-3       # common-mode level of the range check
EXPECTED_GAIN     = 20.0
QUIET_SHARE       = 0.02        # of the expected output step
QUIET_SUMMING     = 1e-6        # sump - sumn, 0.8 % of its step at the 50 dB limit
EDGE              = 1e-6        # stimulus rise time
LEAD_TAUS         = 3.0         # search state to first step
LEAD_PERIODS      = 30
QUIET_TAUS        = 1.0         # idle window before the first step
QUIET_PERIODS     = 20
FINAL_TAUS        = 7.0         # step to final window
POST_TAUS         = 9.0         # step to next step
STEP_TRIES        = 6
DUTY_LEAD_PERIODS = 30          # common-mode step to duty window
DUTY_PERIODS      = 30
SINE_FREQUENCY    = 100.0
SINE_AMPLITUDE    = 2e-3        # 4 mVpp differential
SINE_LEAD_TAUS    = 6.0
IDLE_SPAN         = 0.5e-3
START_RAMP        = 10e-6
START_SPAN        = 50e-6         # 440 periods at ff_0v55_70c
START_TRIES       = 6
START_GIVE_UP     = 4e-3        # four times the start-up limit
START_CONFIRM     = 20          # periods inside the band after settling
IDLE_WINDOW       = 0.4         # last share of the idle run that is averaged

PROBES = {"out":  "v(out)",            "sump": "v(xdut.sump)",
          "sumn": "v(xdut.sumn)",      "vmid": "v(xdut.xfb.vmid)",
          "vcm":  "v(xdut.xota.vcm)",  "idd":  "i(vdd)",
          "srcp": "v(srcp)",           "srcn": "v(srcn)",
          "vdd":  "v(vdd)",            "o2p":  "v(xdut.xota.o2p)",
          "o2n":  "v(xdut.xota.o2n)",  "x":    "v(xdut.xota.xd2s.x)"}
SEARCH_COLUMNS = ("out", "sumn", "vcm")
STEP_COLUMNS   = ("out", "sump", "sumn", "vcm", "idd", "o2p", "o2n", "x")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


class Amplifier:
    def __init__(self, folder, reltol):
        self.vdd, self.header, self.netlist = spice.corner()
        self.folder = Path(folder)
        self.reltol = reltol
        self.plates = spice.cap_plates(self.netlist, "fbnet")
        self.runs = 0
        self.period = None
        self.cpu = 0.0
        self.periods = 0

    def deck(self, name, sources, initial, stop, step_ceiling, probes, ramp=EDGE):
        ic = " ".join(f"v({node})={value:.9g}" for node, value in initial.items())
        ic_line = f".ic {ic}" if initial else "* no initial conditions: the run starts from 0 V"
        uic = " uic" if initial else ""
        probes = " ".join(probes)
        return f"""* lerbio {name}
{self.header}
{self.netlist}
.include {ROOT}/ip/digota.sp
.include {ROOT}/ip/lerbio.sp
.options method=gear reltol={self.reltol} abstol={ABSTOL:g} trtol={TRTOL:g}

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
xload1 out 0 cap_cmim w={LOAD_SIDE} l={LOAD_SIDE}
xload2 out 0 cap_cmim w={LOAD_SIDE} l={LOAD_SIDE}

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

    def simulate(self, name, sources, initial, stop, columns=SEARCH_COLUMNS,
                 least=LEAST_PERIODS, ramp=EDGE):
        columns = tuple(dict.fromkeys(("vcm",) + tuple(columns)))
        ceiling = self.period / CEILING_SHARE if self.period else stop / 5000.0
        probes = [PROBES[column] for column in columns]
        self.runs += 1
        before = cpu_seconds()
        spice.run(self.folder, name,
                  self.deck(name, sources, initial, stop, ceiling, probes, ramp))
        self.cpu += cpu_seconds() - before
        table = spice.read_table(self.folder / f"{name}.dat", ("time",) + columns)
        table["edges"] = measure.crossings(table["time"], table["vcm"], self.vdd / 2.0)
        self.periods += table["edges"].size
        if table["edges"].size < least:
            error = measure.MeasureError(f"{name}: only {table['edges'].size} vcm periods")
            error.edges = table["edges"].size
            raise error
        return table

    def means(self, table, column):
        values = table[column] if column != "diff" else table["sump"] - table["sumn"]
        return measure.period_means(table["time"], values, table["edges"])

    def window(self, table, column, start, stop):
        centres, values = self.means(table, column)
        return measure.window_mean(centres, values, start, stop)

    def cost(self):
        """CPU milliseconds of one oscillation period, over every run so far."""
        if self.periods == 0:
            raise measure.MeasureError("no oscillation period in any run")
        return 1e3 * self.cpu / self.periods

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
        initial["xload1.1"] = out
        initial["xload2.1"] = out
        return initial

    def first_pass(self):
        half = self.vdd / 2.0
        span = FIRST_PASS_US * 1e-6
        for attempt in range(FIRST_PASS_TRIES):
            try:
                table = self.simulate(f"first{attempt}", ("0", "0"),
                                      self.initial(half, half, half, half), span,
                                      columns=SEARCH_COLUMNS + ("vmid",))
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
        """out minus sumn, fast loop settled, at the end of a pass from sumn = out = level,
        and the decay time of the pass where it shows one."""
        window = WINDOW_PERIODS * self.period
        table = self.simulate(name, ("0", "0"), self.initial(vmid, vmid, level, level),
                              5.0 * window)
        centres, out = self.means(table, "out")
        _, sumn = self.means(table, "sumn")
        windows = [measure.window_mean(centres, out - sumn, k * window, (k + 1) * window)
                   for k in (1, 2, 3, 4)]
        error, _, ratio = measure.settled_with_drift(windows)
        tau = window / math.log(1.0 / ratio) if 0.0 < ratio < 1.0 else None
        return error, tau

    def search(self):
        vmid = self.first_pass()
        level = vmid
        error, tau = self.settle("search0", vmid, level)
        history, taus = [(level, error)], [tau]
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
            taus.append(tau)
            print(f"search{index}: level {level * 1e3:.4f} mV, out - sumn {error * 1e3:.4f} mV",
                  file=sys.stderr)
        if abs(error) >= SEARCH_TOLERANCE:
            raise measure.MeasureError(f"DC search left out - sumn at {error * 1e3:.3f} mV")

        # The first pass moves furthest, so its decay is the cleanest guess of
        # the closed-loop time constant. A pass that shows no decay settled
        # inside its first window. The step reading corrects either guess.
        found = [tau for tau in taus if tau is not None]
        tau = found[0] if found else WINDOW_PERIODS * self.period / 5.0
        print(f"search: time constant {tau * 1e6:.4g} us, {tau / self.period:.1f} periods",
              file=sys.stderr)
        return {"vmid": vmid, "level": level, "tau": tau}

    # -----------------------------------------------------------------------
    # Stimuli
    # -----------------------------------------------------------------------

    def sequence(self, state, name, levels, tail_taus, tail_periods, columns, summing=False):
        """Lead steps to each (p, n) of levels, one post span apart, then a tail.

        The first step waits until the idle window before it is quiet, in out
        and, with summing, in sump - sumn too. The post span grows until the
        first step reads FINAL_TAUS time constants out. Both lengths are
        counted in time constants.
        """
        tau = state["tau"]
        lead = max(LEAD_TAUS * tau, LEAD_PERIODS * self.period)
        band = QUIET_SHARE * EXPECTED_GAIN * STEP_DIFF
        initial = self.initial(state["vmid"], state["vmid"], state["level"], state["level"])
        for attempt in range(STEP_TRIES):
            post = max(POST_TAUS * tau, 2 * LEAST_PERIODS * self.period)
            times = [lead + index * post for index in range(len(levels))]
            stop = times[-1] + max(tail_taus * tau, tail_periods * self.period)
            table = self.simulate(f"{name}{attempt}", lead_sources(times, levels), initial,
                                  stop, columns=columns)
            quiet = lead - max(QUIET_TAUS * tau, QUIET_PERIODS * self.period)
            centres, out = self.means(table, "out")
            end = times[1] if len(times) > 1 else stop
            # The step reading removes the idle slope, so that slope, carried
            # out to the final window, must stay inside the band too.
            width = lead - self.period - quiet
            reach = max(1.0, FINAL_TAUS * tau / width)
            drift, ringing = measure.drift_and_ringing(centres, out, quiet, lead - self.period)
            calm = max(drift * reach, ringing) <= band

            # The summing nodes settle on modes of their own that out hardly
            # shows, and the open-loop reading carries their idle slope too.
            if summing:
                _, difference = self.means(table, "diff")
                summing_drift, summing_ringing = measure.drift_and_ringing(
                    centres, difference, quiet, lead - self.period)
                if max(summing_drift * reach, summing_ringing) > QUIET_SUMMING:
                    extra = measure.decay_wait(centres, difference, quiet, lead - self.period,
                                               QUIET_SUMMING)
                    extra = LEAD_TAUS * tau if extra is None else max(extra, tau)
                    print(f"{name}{attempt}: sump - sumn drifts {summing_drift * 1e6:.3f} uV "
                          f"and rings {summing_ringing * 1e6:.3f} uV in the idle window, "
                          f"lead-in grows by {extra * 1e6:.4g} us", file=sys.stderr)
                    lead += extra
                    continue

            # A time constant read from a short record comes out low.
            try:
                response = measure.step_response(centres, out, STEP_DIFF, quiet, lead, end,
                                                  taus=FINAL_TAUS)
                found = response["tau"]
            except measure.ShortSpan as error:
                response, found = None, 1.25 * error.tau
            except measure.MeasureError:
                if calm:
                    raise
                response, found = None, tau

            # idle window
            if not calm:
                tau = max(tau, found)
                following = max(QUIET_TAUS * tau, QUIET_PERIODS * self.period)
                limit = band * min(1.0, following / (FINAL_TAUS * tau))
                extra = measure.decay_wait(centres, out, quiet, lead - self.period, limit,
                                           following)
                if extra is None:
                    extra = LEAD_TAUS * tau
                print(f"{name}{attempt}: idle window drifts {drift * 1e3:.3f} mV "
                      f"({drift * reach * 1e3:.3f} mV carried to the final window) and rings "
                      f"{ringing * 1e3:.3f} mV, lead-in grows by {extra * 1e6:.4g} us",
                      file=sys.stderr)
                lead += max(extra, tau)
                continue

            # post span
            if response is None:
                print(f"{name}{attempt}: step time constant {found * 1e6:.4g} us or more, "
                      f"post span grows", file=sys.stderr)
                tau = max(found, 1.5 * tau)
                continue
            return {"table": table, "times": times, "quiet": quiet, "post": post,
                    "stop": stop, "lead": lead, "response": response}
        raise measure.MeasureError(f"{name}: no readable step after {STEP_TRIES} runs")


def lead_sources(times, levels):
    """PWL sources of both leads, stepping to each (p, n) of levels at times."""
    sources = []
    for lead in (0, 1):
        points = [(0.0, 0.0)]
        for time, level in zip(times, levels):
            points += smooth_edge(time, points[-1][1], level[lead])
        sources.append("pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")")
    return sources


def smooth_edge(start, before, after, segments=8):
    """Raised-cosine edge as PWL points; a sharp PWL corner on the electrode
    node has stopped ngspice with 'timestep too small'."""
    points = [(start, before)]
    for index in range(1, segments + 1):
        share = (1.0 - math.cos(math.pi * index / segments)) / 2.0
        points.append((start + EDGE * index / segments, before + (after - before) * share))
    return points


def power(amp, table, start, stop):
    supply = -amp.window(table, "idd", start, stop) * amp.vdd
    if supply <= 0:
        raise measure.MeasureError("supply delivers no power")
    return supply


def duty(amp, table, start, stop):
    centres, shares = measure.duty_cycle(table["time"], table["vcm"], amp.vdd / 2.0)
    return 100.0 * measure.window_mean(centres, shares, start, stop)


def ripple(amp, table, column, start, stop):
    centres, spans = measure.period_ripple(table["time"], table[column], table["edges"])
    return measure.window_mean(centres, spans, start, stop)


def follow(amp, run, column, index, input_step, tau, band):
    """Step figures of a later step of a sequence, read with the first step's time constant."""
    times = run["times"]
    before = times[index - 1] + FINAL_TAUS * tau if index else run["quiet"]
    end = times[index + 1] if index + 1 < len(times) else run["stop"]
    centres, means = amp.means(run["table"], column)
    return measure.step_response(centres, means, input_step, before, times[index], end,
                                 taus=FINAL_TAUS, tau=tau, band=band)


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def bench_step(amp):
    state = amp.search()
    levels = [(STEP_DIFF / 2, -STEP_DIFF / 2),
              (STEP_DIFF / 2 + STEP_COMMON, -STEP_DIFF / 2 + STEP_COMMON)]
    run = amp.sequence(state, "step", levels, 0.0, DUTY_LEAD_PERIODS + DUTY_PERIODS,
                       STEP_COLUMNS, summing=True)
    table, response = run["table"], run["response"]
    tau = response["tau"]
    step_time, common_time = run["times"]
    idle = (run["quiet"], step_time - amp.period)
    if response["gain"] <= 0:
        raise measure.MeasureError(f"out moved against the input (gain {response['gain']:.3g})")

    # open-loop gain over the same windows
    summing = follow(amp, run, "diff", 0, STEP_DIFF, tau, np.inf)
    open_loop = measure.open_loop_gain(response["final"] - response["initial"],
                                       summing["final"] - summing["initial"])

    figures = {
        "gain_db": 20 * math.log10(response["gain"]),
        "overshoot_pct": response["overshoot_pct"],
        "ol_gain_db": 20 * math.log10(open_loop),
        "power_nw": power(amp, table, *idle) * 1e9,
        "fosc_khz": 1e-3 / amp.period,
        "fcl_hz": 1.0 / (2 * math.pi * tau),
        "tau_us": tau * 1e6,
        "final_taus": (response["settle"] - step_time) / tau,
        "post_taus": (common_time - step_time) / tau,
        "post_periods": (common_time - step_time) / amp.period,
        "lead_taus": step_time / tau,
        "duty_pct": duty(amp, table, *idle),
        "o2p_mean_mv": amp.window(table, "o2p", *idle) * 1e3,
        "o2n_mean_mv": amp.window(table, "o2n", *idle) * 1e3,
        "o2p_ripple_mv": ripple(amp, table, "o2p", *idle) * 1e3,
        "o2n_ripple_mv": ripple(amp, table, "o2n", *idle) * 1e3,
        "x_mean_mv": amp.window(table, "x", *idle) * 1e3,
        "ripple_mv": ripple(amp, table, "out", *idle) * 1e3,
        "duty_cm_pct": duty(amp, table, common_time + DUTY_LEAD_PERIODS * amp.period,
                            run["stop"]),
        "vmid_mv": state["vmid"] * 1e3,
        "cpu_per_period_ms": amp.cost(),
    }
    return figures


def bench_mismatch(amp):
    state = amp.search()
    levels = [(STEP_DIFF / 2, -STEP_DIFF / 2),
              (STEP_DIFF / 2 + STEP_COMMON, -STEP_DIFF / 2 + STEP_COMMON),
              (STEP_DIFF / 2 + STEP_RANGE, -STEP_DIFF / 2 + STEP_RANGE)]
    run = amp.sequence(state, "mismatch", levels, POST_TAUS, 2 * LEAST_PERIODS, ("out",))
    table, differential = run["table"], run["response"]
    tau = differential["tau"]
    band = QUIET_SHARE * EXPECTED_GAIN * STEP_DIFF
    common = follow(amp, run, "out", 1, STEP_COMMON, tau, band)
    wide = follow(amp, run, "out", 2, STEP_RANGE - STEP_COMMON, tau, np.inf)
    resolution = 5e-6 / STEP_COMMON
    common_gain = max(abs(common["gain"]), resolution)
    if differential["gain"] <= 0:
        raise measure.MeasureError(f"out moved against the input "
                                   f"(gain {differential['gain']:.3g})")
    windows = [(run["quiet"], run["times"][0] - amp.period)]
    windows += [(response["settle"], end - amp.period) for response, end in
                ((differential, run["times"][1]), (common, run["times"][2]),
                 (wide, run["stop"]))]
    duties = [duty(amp, table, *window) for window in windows]
    return {
        "offset_mv": (amp.window(table, "out", *windows[0]) - amp.vdd / 2.0) * 1e3,
        "cmrr_db": 20 * math.log10(differential["gain"] / common_gain),
        "adm_db": 20 * math.log10(differential["gain"]),
        "acm_db": 20 * math.log10(common_gain),
        "duty_pct": duties[0],
        "duty_diff_pct": duties[1],
        "duty_cm_pct": duties[2],
        "duty_cm50_pct": duties[3],
        "cm50_shift_mv": (wide["final"] - common["initial"]) * 1e3,
        "tau_us": tau * 1e6,
        "vmid_mv": state["vmid"] * 1e3,
        "cpu_per_period_ms": amp.cost(),
    }


def bench_typ(amp):
    state = amp.search()
    lead = max(SINE_LEAD_TAUS * state["tau"], LEAD_PERIODS * amp.period)
    cycle = 1.0 / SINE_FREQUENCY
    stop = lead + cycle + 3 * amp.period
    sine = f"sin(0 {{sign}}{SINE_AMPLITUDE / 2:.6g} {SINE_FREQUENCY:g} 0)"
    sources = (sine.format(sign=""), sine.format(sign="-"))
    table = amp.simulate("typ", sources, amp.initial(state["vmid"], state["vmid"],
                                                     state["level"], state["level"]), stop,
                         columns=("out", "srcp", "srcn"))
    centres, out = amp.means(table, "out")
    _, source_p = amp.means(table, "srcp")
    _, source_n = amp.means(table, "srcn")
    after = np.nonzero(centres >= lead)[0]
    if after.size == 0:
        raise measure.MeasureError("no whole period after the lead-in")
    closing = np.nonzero(centres >= centres[after[0]] + cycle)[0]
    if closing.size == 0:
        raise measure.MeasureError("the record ends before one whole sine cycle")
    fit = slice(after[0], closing[0] + 1)
    out_amplitude, out_phase = measure.sine_amplitude(centres[fit], out[fit], SINE_FREQUENCY)
    in_amplitude, in_phase = measure.sine_amplitude(centres[fit], (source_p - source_n)[fit],
                                                    SINE_FREQUENCY)
    shift = math.degrees((out_phase - in_phase + math.pi) % (2 * math.pi) - math.pi)
    if abs(shift) > 90:
        raise measure.MeasureError(f"out is {shift:.0f} degrees from the input")
    return {"gain_db": 20 * math.log10(out_amplitude / in_amplitude), "phase_deg": shift,
            "lead_taus": lead / state["tau"], "cpu_per_period_ms": amp.cost()}


def bench_idle(amp):
    half = amp.vdd / 2.0
    table = amp.simulate("idle", ("0", "0"), amp.initial(half, half, half, half), IDLE_SPAN,
                         columns=("out", "idd"))
    amp.period = float(np.median(np.diff(table["edges"])))
    start = IDLE_SPAN * (1.0 - IDLE_WINDOW)
    return {"power_nw": power(amp, table, start, IDLE_SPAN) * 1e9,
            "fosc_khz": 1e-3 / amp.period,
            "out_mv": amp.window(table, "out", start, IDLE_SPAN) * 1e3,
            "cpu_per_period_ms": amp.cost()}


def judge_startup(table):
    """Oscillation start, period and settling of the summing nodes in one start-up record.

    The settling time is None while a summing node is still outside the band
    at the end of the record. A record without a running oscillation fails.
    """
    start, edges = measure.oscillation_start(table["time"], table["vdd"], table["vcm"])
    edges = edges[edges >= start]
    period = float(np.median(np.diff(edges[-20:])))
    settled = []
    for side in ("sump", "sumn"):
        centres, offsets = measure.period_means(table["time"], table[side] - table["vmid"], edges)
        settled.append(measure.settle_time(centres, offsets))
    return start, period, None if None in settled else max(settled)


def bench_startup(amp):
    """Supply ramp from 0 V with every node at 0 V. The span grows until the
    oscillation start and the settling of the summing nodes are both decided."""
    span = START_SPAN
    for attempt in range(START_TRIES):
        last = attempt == START_TRIES - 1
        table = amp.simulate(f"startup{attempt}", ("0", "0"), {}, span,
                             columns=("sump", "sumn", "vmid", "vdd"), least=0, ramp=START_RAMP)
        try:
            start, period, settle = judge_startup(table)
        except measure.MeasureError as error:
            # No start within four times the start-up limit is a figure,
            # not a failed run: the span is printed as a lower bound.
            if span >= START_GIVE_UP:
                print(f"startup: {error}; no start within {span * 1e6:.0f} us",
                      file=sys.stderr)
                return {"osc_start_us": span * 1e6, "runs_without_start": attempt + 1}
            if last:
                raise
            span *= 4.0
            continue
        if settle is None:
            if last:
                break
            span *= 2.0
        elif (span - settle) / period >= START_CONFIRM or last:
            break
        else:
            span = settle + (START_CONFIRM + 2) * period
    figures = {"osc_start_us": start * 1e6, "fosc_khz": 1e-3 / period}
    if settle is None:
        figures["unsettled_after_us"] = span * 1e6
    else:
        figures["settle_us"] = settle * 1e6
    figures["cpu_per_period_ms"] = amp.cost()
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
