#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hpf.py   pseudo-resistance, leakage and corner of fbnet
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------

STEP              = 10e-3       # about the DC point
PROBE_SPAN        = 1.0         # first guess of the probe plateau, s
PROBE_TRIES       = 4
PROBE_WINDOWS     = 40
SETTLE_BAND       = 0.05        # of the mid-stack step, for the time constant only
PLATEAU_TAUS      = 15.0
EXTENSIONS        = 4
WINDOW            = 0.1         # share of a plateau in each convergence window
TOLERANCE         = 0.01        # of the step current
SUBWINDOWS        = 5
NOISE_LIMIT       = 0.02        # of the step current
EDGE_SHARE        = 1e-3        # source edge as a share of the plateau
CEILING_SHARE     = 0.005       # five points or more in each part of a window
RAMP              = 10e-3
RAMP_TIME         = 10e-6
RAMP_SETTLE       = 50e-6       # vmid recovers in about 1 us
VMID_SPAN         = 10e-6

# reltol follows the kit notes. The stack currents are fA, so abstol sits
# below them at 1e-16 A, otherwise Newton accepts an iterate whose fA
# currents have not converged.
OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-16"


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def subcircuit_devices(netlist, subckt):
    """(instance, nodes, model) of every X line inside one subcircuit."""
    devices, inside, found = [], False, False
    for line in netlist.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
            found = found or inside
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x"):
            positional = [word.lower() for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise measure.MeasureError(f"unparsed instance line: {line.strip()}")
            devices.append((keyword, positional[:-1], positional[-1]))
    if not found:
        raise measure.MeasureError(f"subcircuit {subckt} not found")
    return devices


def stack_nodes(devices, start, end, model="sg13_lv_pmos"):
    """Inner nodes of the chain of `model` channels from start to end, in order.

    Every inner node must join exactly two channels, and exactly one such
    chain may join start to end.
    """
    channels = {}
    for instance, nodes, device_model in devices:
        if device_model != model or len(nodes) != 4:
            continue
        drain, source = nodes[0], nodes[2]
        if drain == source:
            continue
        channels.setdefault(drain, []).append((source, instance))
        channels.setdefault(source, []).append((drain, instance))
    if start not in channels or end not in channels:
        raise measure.MeasureError(f"no {model} channel between {start} and {end}")
    chains = []
    for node, instance in channels[start]:
        path = []
        while node != end and len(channels[node]) == 2 and node not in path:
            path.append(node)
            (node, instance), = [(other, name) for other, name in channels[node]
                                 if name != instance]
        if node == end and path:
            chains.append(path)
    if len(chains) != 1:
        raise measure.MeasureError(f"{len(chains)} {model} chains from {start} to {end}")
    return chains[0]


# ---------------------------------------------------------------------------
# Waveform arithmetic
# ---------------------------------------------------------------------------

def time_mean(time, signal, start, stop):
    """Time-weighted mean of signal over [start, stop]."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not stop > start:
        raise measure.MeasureError("empty window")
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 3:
        raise measure.MeasureError(f"fewer than 3 points in [{start:.4g}, {stop:.4g}] s")
    return float(np.trapezoid(signal[chosen], time[chosen]) / (time[chosen][-1]
                                                               - time[chosen][0]))


def plateau_current(time, current, start, stop, step_current):
    """Mean over the last window of a plateau, and whether it has converged.

    The last window and the one before it must agree within TOLERANCE of the
    step current. The rounding noise of the kit's model (see deck) is added
    to that as three standard errors, taken from the scatter of SUBWINDOWS
    parts of each window, and must itself stay under NOISE_LIMIT.
    """
    if step_current <= 0 or not np.isfinite(step_current):
        raise measure.MeasureError("step current is not positive")
    width = WINDOW * (stop - start)
    means, errors = [], []
    for window_start in (stop - 2 * width, stop - width):
        part = width / SUBWINDOWS
        parts = [time_mean(time, current, window_start + k * part,
                             window_start + (k + 1) * part) for k in range(SUBWINDOWS)]
        means.append(float(np.mean(parts)))
        errors.append(float(np.std(parts, ddof=1)) / math.sqrt(SUBWINDOWS))
    noise = math.hypot(*errors)
    drift = abs(means[1] - means[0])
    converged = drift <= TOLERANCE * step_current + 3 * noise
    converged = converged and noise <= NOISE_LIMIT * step_current
    return means[1], converged


def resistance(current_up, current_down, step=STEP):
    """Small-signal resistance from the source currents at +step and -step.

    The currents are ngspice branch currents, positive into the driven node's
    source, so a resistor to the return node gives current_down > current_up.
    """
    difference = current_down - current_up
    if not np.isfinite(difference) or difference <= 0:
        raise measure.MeasureError(f"the I-V slope is not positive "
                                   f"({current_up:.3g} A at +, {current_down:.3g} A at -)")
    return 2.0 * step / difference


def dc_offset(level, current_return, current_level):
    """Zero of the secant through (0, current_return) and (level, current_level)."""
    if level == 0:
        return 0.0
    slope = (current_level - current_return) / level
    if slope >= 0 or not np.isfinite(slope):
        raise measure.MeasureError("the secant to the DC point does not fall")
    return -current_return / slope


def corner_frequency(rf, cf):
    if rf <= 0 or cf <= 0:
        raise measure.MeasureError("Rf and Cf must be positive")
    return 1.0 / (2.0 * math.pi * rf * cf)


def worse_side(sides):
    """Name of the side with the higher corner."""
    if not sides:
        raise measure.MeasureError("no side measured")
    return max(sides, key=lambda name: sides[name]["fhp"])


def settle_time(time, signal, step_time, stop, windows=PROBE_WINDOWS, band=SETTLE_BAND):
    """Time after the step from which every window stays within band of the end.

    Returns None when the response has not settled by stop.
    """
    width = (stop - step_time) / windows
    means = [time_mean(time, signal, step_time + k * width, step_time + (k + 1) * width)
             for k in range(windows)]
    before = time_mean(time, signal, step_time - width, step_time)
    final = float(np.mean(means[-4:]))
    step = abs(final - before)
    if step == 0:
        raise measure.MeasureError("the probe step did not move")
    outside = [k for k, mean in enumerate(means) if abs(mean - final) > band * step]
    if not outside:
        return width
    if outside[-1] >= windows - 8:
        return None
    return (outside[-1] + 1) * width


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

class Network:
    def __init__(self, folder):
        self.vdd, self.header, self.netlist = spice.corner()
        self.folder = Path(folder)
        devices = subcircuit_devices(self.netlist, "fbnet")
        self.stacks = {"sump": ("vmid", stack_nodes(devices, "sump", "vmid")),
                       "sumn": ("out", stack_nodes(devices, "sumn", "out"))}
        self.runs = 0
        self.shift = 0.0

    def deck(self, name, sources, initial, probes, stop, ceiling, driven=None, moves=None):
        # Levels are given about vmid. The kit's MOS model ties each gate to
        # an inner node through a large conductance, so the rounding of a gate
        # voltage of 0.25 V leaves about 1e-16 A of error in the currents read
        # at that node, as much as the whole stack current. The driven summing
        # node therefore stays at 0 V, and a plateau moves every other source
        # the opposite way, which leaves every voltage between nodes as if the
        # summing node alone had moved.
        levels = {"vss": -self.shift, "vdd": self.vdd - self.shift,
                  "vcm": self.vdd / 2 - self.shift, "inp": -self.shift, "inn": -self.shift,
                  "o1p": self.vdd / 2 - self.shift, "o1n": self.vdd / 2 - self.shift,
                  "sump": 0.0, "sumn": 0.0, "out": 0.0}
        lines = []
        for node, level in levels.items():
            if node in sources:
                value = sources[node]
            elif moves and node != driven:
                value = "pwl(" + " ".join(f"{time:.9g} {level - move:.9g}"
                                          for time, move in moves) + ")"
            else:
                value = f"{level:.9g}"
            lines.append(f"v{node} {node} 0 {value}")
        ic = " ".join(f"v({node})={value:.9g}" for node, value in initial.items())
        saved = " ".join(probes)
        return f"""* fbnet {name}
{self.header}
{self.netlist}
{OPTIONS}

* held nodes
* vcm is held, so the C-element outputs sit at a high-gain point where
* Newton chatters. They are held at mid-supply, the mean of their swing.
{chr(10).join(lines)}

xfb inp inn sump sumn out vdd vss fbnet
xcp sump sumn vcm o1p o1n vdd vss cpair

* The clamped operating point starts the run, not uic. With uic the gate
* charge of each stack device starts on a model node that .ic cannot reach,
* and the stack nodes drop by tens of mV.
.ic {ic}
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {ceiling / 20:.6g} {stop:.9g} 0 {ceiling:.6g}
wrdata {name}.dat {saved}
.endc
.end
"""

    def simulate(self, name, sources, initial, probes, columns, stop, ceiling, driven=None,
                 moves=None):
        self.runs += 1
        spice.run(self.folder, name, self.deck(name, sources, initial, probes, stop, ceiling,
                                               driven, moves))
        return spice.read_table(self.folder / f"{name}.dat", ["time"] + columns)

    def initial(self, driven, level):
        """Released power-up detector and stack nodes on their straight line.

        The driven node sits at 0 V and everything else at -level.
        """
        initial = {"xfb.hold": self.vdd - self.shift - level}
        for node, (_, inner) in self.stacks.items():
            for index, inner_node in enumerate(inner, 1):
                share = index / (len(inner) + 1)
                initial[f"xfb.{inner_node}"] = -level * (share if node == driven else 1.0)
        return initial

    # -----------------------------------------------------------------------
    # vmid
    # -----------------------------------------------------------------------

    def find_vmid(self):
        """vmid from the clamped operating point with every summing node at vdd/2."""
        half = self.vdd / 2
        self.shift = half
        table = self.simulate("vmid", {}, self.initial("sump", 0.0), ["v(xfb.vmid)"],
                              ["vmid"], VMID_SPAN, VMID_SPAN / 50)
        self.shift = half + float(table["vmid"][-1])
        return self.shift

    # -----------------------------------------------------------------------
    # Plateaus
    # -----------------------------------------------------------------------

    def plateaus(self, name, driven, levels, span, ceiling_share=CEILING_SHARE, middle=None):
        """One run of consecutive plateaus of the driven node; returns the table."""
        edge = EDGE_SHARE * span
        moves = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            moves += [(index * span, levels[index - 1]), (index * span + edge, levels[index])]
        probes, columns = [f"i(v{driven})"], ["current"]
        if middle:
            probes, columns = probes + [middle], columns + ["middle"]
        return self.simulate(name, {}, self.initial(driven, levels[0]), probes, columns,
                             len(levels) * span, ceiling_share * span, driven, moves)

    def time_constant(self, driven):
        """Settling time constant of a +STEP on the driven node (count-limited).

        A probe that settles within its first window is rerun four times
        shorter, and one that does not settle four times longer.
        """
        inner = self.stacks[driven][1]
        middle = f"v(xfb.{inner[len(inner) // 2]})"
        span, previous = PROBE_SPAN, None
        for attempt in range(PROBE_TRIES):
            table = self.plateaus(f"probe_{driven}{attempt}", driven, [0.0, STEP], span,
                                  0.25 / PROBE_WINDOWS, middle)
            settled = settle_time(table["time"], table["middle"], span, 2 * span)
            if settled is None:
                if previous == "fast":
                    return span / math.log(1.0 / SETTLE_BAND)
                previous, span = "slow", span * 4.0
            elif settled <= span / PROBE_WINDOWS and previous != "slow":
                previous, span = "fast", span / 4.0
            else:
                return settled / math.log(1.0 / SETTLE_BAND)
        if previous == "fast":
            return span * 4.0 / PROBE_WINDOWS / math.log(1.0 / SETTLE_BAND)
        raise measure.MeasureError(f"{driven}: the probe step did not settle in "
                                   f"{span / 4:.3g} s")

    def sweep(self, name, driven, centre, tau):
        """Currents at centre, centre + STEP and centre - STEP, each converged."""
        span = PLATEAU_TAUS * tau
        levels = [centre, centre + STEP, centre - STEP]
        for extension in range(EXTENSIONS + 1):
            table = self.plateaus(f"{name}{extension}", driven, levels, span)
            time, current = table["time"], table["current"]
            ends = [time_mean(time, current, (k + 1 - WINDOW) * span, (k + 1) * span)
                    for k in (1, 2)]
            step_current = abs(ends[1] - ends[0]) / 2
            results = [plateau_current(time, current, k * span, (k + 1) * span, step_current)
                       for k in range(3)]
            if all(converged for _, converged in results):
                return [value for value, _ in results], span
            span *= 2.0
        raise measure.MeasureError(f"{name}: plateaus not converged after {EXTENSIONS} "
                                   f"extensions ({span / 2:.3g} s each)")

    def side(self, driven):
        tau = self.time_constant(driven)
        (leak, up, down), span = self.sweep(f"return_{driven}", driven, 0.0, tau)
        level = leak * resistance(up, down)
        (at_dc, up, down), _ = self.sweep(f"dc_{driven}", driven, level, tau)
        rf = resistance(up, down)
        return {"rf": rf, "ileak": leak, "offset": dc_offset(level, leak, at_dc),
                "tau": tau}

    # -----------------------------------------------------------------------
    # Feedback capacitors
    # -----------------------------------------------------------------------

    def feedback_capacitors(self):
        """Cf- from the charge into vsumn while out ramps, Cf+ from the charge
        through the series resistor of its cap_cmim while sump ramps.

        vmid is internal and cannot be driven, so Cf+ is read at the capacitor
        itself. Cf- includes the direct out-to-sumn coupling of its stack.
        """
        plus = self.cap_instance("sump", "vmid")
        start_n, start_p = RAMP_SETTLE, 3 * RAMP_SETTLE
        stop = 5 * RAMP_SETTLE
        ramp = "pwl(0 0 {t0:.9g} 0 {t1:.9g} {r:.9g})"
        sources = {"out": ramp.format(t0=start_n, t1=start_n + RAMP_TIME, r=RAMP),
                   "sump": ramp.format(t0=start_p, t1=start_p + RAMP_TIME, r=RAMP)}
        probes = ["i(vsumn)", f"@r.xfb.{plus}.r1[i]", "v(sump)", "v(xfb.vmid)"]
        table = self.simulate("cf", sources, self.initial("sump", 0.0), probes,
                              ["isumn", "icfp", "sump", "vmid"], stop, RAMP_TIME / 50)
        time = table["time"]
        charge_n = ramp_charge(time, table["isumn"], start_n, RAMP_TIME)
        charge_p = ramp_charge(time, table["icfp"], start_p, RAMP_TIME)
        across = (table["sump"] - table["vmid"])
        swing = (time_mean(time, across, start_p + RAMP_TIME + 0.5 * RAMP_SETTLE,
                             start_p + 1.5 * RAMP_SETTLE)
                 - time_mean(time, across, start_p - 0.5 * RAMP_SETTLE, start_p))
        if charge_n <= 0 or charge_p <= 0 or swing <= 0:
            raise measure.MeasureError("a feedback capacitor took no charge")
        return {"sumn": charge_n / RAMP, "sump": charge_p / swing}

    def cap_instance(self, plus, minus):
        for instance, nodes, model in subcircuit_devices(self.netlist, "fbnet"):
            if model == "cap_cmim" and nodes[:2] == [plus, minus]:
                return instance
        raise measure.MeasureError(f"no cap_cmim from {plus} to {minus}")


def ramp_charge(time, current, start, duration):
    """Charge moved by a ramp, baseline current removed."""
    settle = RAMP_SETTLE / 2
    baseline = time_mean(time, current, start - settle, start)
    stop = start + duration + settle
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 3:
        raise measure.MeasureError("too few points across the ramp")
    span = time[chosen][-1] - time[chosen][0]
    return float(np.trapezoid(current[chosen], time[chosen]) - baseline * span)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def figures(network):
    network.find_vmid()
    capacitance = network.feedback_capacitors()
    sides = {}
    for driven in ("sump", "sumn"):
        side = network.side(driven)
        side["cf"] = capacitance[driven]
        side["fhp"] = corner_frequency(side["rf"], side["cf"])
        sides[driven] = side
    worse = worse_side(sides)
    offsets = [sides[name]["offset"] for name in ("sump", "sumn")]
    return {
        "rf_gohm": sides[worse]["rf"] * 1e-9,
        "rfp_gohm": sides["sump"]["rf"] * 1e-9,
        "rfn_gohm": sides["sumn"]["rf"] * 1e-9,
        "cf_pf": sides[worse]["cf"] * 1e12,
        "cfp_pf": sides["sump"]["cf"] * 1e12,
        "cfn_pf": sides["sumn"]["cf"] * 1e12,
        "fhp_hz": sides[worse]["fhp"],
        "leak_offset_mv": measure.worst(offsets) * 1e3,
        "leak_diff_mv": (offsets[0] - offsets[1]) * 1e3,
        "ileak_fa": measure.worst([sides[name]["ileak"] for name in sides]) * 1e15,
        "vmid_mv": network.shift * 1e3,
        "tau_s": max(side["tau"] for side in sides.values()),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("hpf.py runs under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        network = Network(folder)
        results = figures(network)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"hpf: {error}", file=sys.stderr)
        return 1
    return spice.print_figures("hpf", results, network.runs)


if __name__ == "__main__":
    sys.exit(main())
