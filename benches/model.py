#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py   block runs behind the model, and its gain error
# ---------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent / "model")]
import amp  # noqa: E402
import hpf  # noqa: E402
import lerbio  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------

RAMP_SPAN         = 4e-3        # differential input at the end of the ramp, below zero
RAMP_TAUS         = 16          # ramp, closed-loop time constants
RAMP_PERIODS      = 60          # ramp, at least
TURN_TAUS         = 6           # from the start of the ramp, left out of the fit
FIT_ORDER         = 3
NOISE_BAND        = (1.0, 150.0)
CAP_RAMP          = 10e-3
CAP_RAMP_TIME     = 10e-6
CAP_SETTLE        = 50e-6


# ---------------------------------------------------------------------------
# Capacitors of the inverting side
# ---------------------------------------------------------------------------

def summing_capacitors(network):
    """Cin-, Cf- and the rest of the sumn node (Cp), each from the charge that
    a ramp moves into the source holding sumn.

    Cp is fbnet's share only: the gates of cpair on sumn are left out.
    """
    starts = {"inn": CAP_SETTLE, "out": 3 * CAP_SETTLE, "sumn": 5 * CAP_SETTLE}
    stop = 7 * CAP_SETTLE

    # inn is held about the shift, as vss is
    shift = network.vmid
    levels = {"inn": -shift, "out": 0.0, "sumn": 0.0}
    sources = {node: (f"pwl(0 {levels[node]:.9g} {start:.9g} {levels[node]:.9g} "
                      f"{start + CAP_RAMP_TIME:.9g} {levels[node] + CAP_RAMP:.9g})")
               for node, start in starts.items()}
    table = network.simulate("cap", sources, network.initial("sump", 0.0, shift), ["i(vsumn)"],
                             ["isumn"], stop, CAP_RAMP_TIME / 50, shift)
    charges = {node: hpf.ramp_charge(table["time"], table["isumn"], start, CAP_RAMP_TIME)
               for node, start in starts.items()}
    cin = charges["inn"] / CAP_RAMP
    cf = charges["out"] / CAP_RAMP
    total = -charges["sumn"] / CAP_RAMP
    if min(cin, cf, total) <= 0:
        raise measure.MeasureError("a summing-node capacitor took no charge")
    return {"cin": cin, "cf": cf, "cp": total - cin - cf}


# ---------------------------------------------------------------------------
# Pseudo-resistors and gate current
# ---------------------------------------------------------------------------

def stack_resistances(network):
    """Rf of each stack at its return level, from +/-10 mV plateaus."""
    resistances = {}
    for side in ("sump", "sumn"):
        values = {"tau": network.time_constant(side)}
        network.stack_dc(side, values, 0.0, network.vmid)
        resistances[side] = values["rf"]
    return resistances


def gate_currents(network):
    """Gate current out of each summing node with the OTA running, both held at vmid."""
    result = network.gate_currents("gate", network.vmid, count=1)
    return {side: -result[side][0] for side in ("sump", "sumn")}


# ---------------------------------------------------------------------------
# OTA noise
# ---------------------------------------------------------------------------

def input_noise(folder, vdd, header, netlist, vmid):
    """In-band noise of cpair referred to its differential input, from .noise
    with vcm held at mid-supply; the running C-elements switch, so this is an
    estimate of their input devices' noise only."""
    low, high = NOISE_BAND
    deck = f"""* cpair input noise
{header}
{netlist}
.options reltol=1e-4 abstol=1e-14
vdd vdd 0 {vdd}
vvcm vcm 0 {vdd / 2}
vinp inp 0 dc {vmid} ac 1
vinn inn 0 dc {vmid}
xcp inp inn vcm o1p o1n vdd 0 cpair
.control
noise v(o1p,o1n) vinp dec 20 {low} {high}
setplot noise2
print inoise_total
.endc
.end
"""
    log = spice.run(folder, "noise", deck)
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] == "inoise_total":
            return float(words[1])
    raise measure.MeasureError("noise: inoise_total was not printed")


# ---------------------------------------------------------------------------
# Transistor step and slow ramps
# ---------------------------------------------------------------------------

def ramp_sources(start, end, span):
    """Both leads from the differential level start to end over span."""
    sources = []
    for sign in (1.0, -1.0):
        points = [(0.0, start), (span, end)]
        sources.append("pwl(" + " ".join(f"{t:.9g} {sign * v / 2:.9g}" for t, v in points)
                       + ")")
    return tuple(sources)


def error_polynomial(swing, error):
    """Coefficients of error = c0 + c1 swing + c2 swing^2 + c3 swing^3, with
    c1 = 1/A, from the period means of a ramp.

    The loop lags the ramp with the closed-loop time constant, and the tail
    of that lag reads as curvature. A decaying term fitted beside the
    polynomial took its place and moved c2 and c3 several times, so the fit
    starts TURN_TAUS time constants into the ramp instead.
    """
    swing, error = (np.asarray(values, dtype=float) for values in (swing, error))
    if swing.size != error.size:
        raise measure.MeasureError("ramp records of unequal length")
    if swing.size < 4 * FIT_ORDER or not np.all(np.isfinite(error)):
        raise measure.MeasureError(f"only {swing.size} usable periods in the ramp fit")
    coefficients = np.polynomial.polynomial.polyfit(swing, error, FIT_ORDER)
    if coefficients[1] <= 0:
        raise measure.MeasureError(f"the summing-node error falls as out rises "
                                   f"({coefficients[1]:.3g})")
    return coefficients


def step_and_ramps(bench):
    """Transistor gain and open-loop gain from a 2 mV differential step, then
    the summing-node error against out over a slow ramp of the input from the
    step's level down to -RAMP_SPAN, for the nonlinearity.

    The open-loop gain of the model is the step's, as the specification's
    row reads it. The ramp's slope is printed beside it: it falls as out
    nears the lower end of its range, and it moved by several dB with the
    ramp's span and length.
    """
    state = bench.search()
    levels = [(amp.STEP_DIFF / 2, -amp.STEP_DIFF / 2)]
    columns = ("out", "sump", "sumn")
    run = bench.sequence(state, "model", levels, columns, [], summing=True)
    response, tau = run["response"], run["tau"]
    if response["gain"] <= 0:
        raise measure.MeasureError(f"out moved against the input (gain {response['gain']:.3g})")
    summing = amp.follow(bench, run, "diff", 0, amp.STEP_DIFF, tau, np.inf)

    period = bench.period
    span = max(RAMP_TAUS * tau, RAMP_PERIODS * period)
    sources = ramp_sources(amp.STEP_DIFF, -RAMP_SPAN, span)
    record = bench.go_on(run["table"], "ramp", sources, span, columns)

    start = run["stop"]
    centres, out = bench.means(record, "out")
    _, error = bench.means(record, "diff")
    chosen = (centres >= start + TURN_TAUS * tau) & (centres <= start + span - period)
    if np.count_nonzero(chosen) < 4 * FIT_ORDER:
        raise measure.MeasureError(f"only {np.count_nonzero(chosen)} periods in the ramp fit")
    swing = out[chosen] - response["initial"]
    coefficients = error_polynomial(swing, error[chosen])
    return {
        "gain_transistor_db": 20 * math.log10(response["gain"]),
        "fcl_hz": 1.0 / (2 * math.pi * tau),
        "ol_gain_db": 20 * math.log10(measure.open_loop_gain(
            response["final"] - response["initial"], summing["final"] - summing["initial"])),
        "ol_gain_ramp_db": -20 * math.log10(coefficients[1]),
        "err_k2_per_v": coefficients[2],
        "err_k3_per_v2": coefficients[3],
        "ramp_out_span_mv": float(np.ptp(swing)) * 1e3,
        "vos_mv": summing["initial"] * 1e3,
        "vmid_mv": state["vmid"] * 1e3,
        "fit_periods": int(np.count_nonzero(chosen)),
    }


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def temperature(header):
    found = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise measure.MeasureError("the corner header sets no temperature")
    return float(found.group(1))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model.py runs under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        bench = amp.Amplifier(folder, 1e-4)
        transistor = step_and_ramps(bench)

        # The gate-current run takes the amplifier's period, with no start run
        # of its own.
        network = hpf.Network(folder)
        network.find_vmid()
        network.period = bench.period
        capacitors = summing_capacitors(network)
        resistances = stack_resistances(network)
        currents = gate_currents(network)
        noise = input_noise(folder, network.vdd, network.header, network.netlist,
                            network.vmid)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    parameters = {
        "vdd": network.vdd,
        "temp_c": temperature(network.header),
        "cin_pf": capacitors["cin"] * 1e12,
        "cf_pf": capacitors["cf"] * 1e12,
        "cp_pf": capacitors["cp"] * 1e12,
        "rf_p_gohm": resistances["sump"] * 1e-9,
        "rf_n_gohm": resistances["sumn"] * 1e-9,
        "igate_p_fa": currents["sump"] * 1e15,
        "igate_n_fa": currents["sumn"] * 1e15,
        "ota_noise_uvrms": noise * 1e6,
    }
    parameters.update(transistor)
    text = "\n".join(f"{name} = {value:.9g}" for name, value in parameters.items())
    try:
        predicted = lerbio.predict(lerbio.read_parameters(text))
    except lerbio.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures = dict(parameters, **predicted)
    return spice.print_figures("model", figures, network.runs + bench.runs + 1)


if __name__ == "__main__":
    sys.exit(main())
