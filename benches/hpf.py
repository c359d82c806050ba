#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hpf.py   running gate current, pseudo-resistance and corner of fbnet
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
LEAD_SPANS        = 1           # first sweep level held this much longer, unread
EXTENSIONS        = 4
WINDOW            = 0.1         # share of a plateau in each convergence window
TOLERANCE         = 0.01        # of the step current
SUBWINDOWS        = 5
NOISE_LIMIT       = 0.05        # of the step current, see plateau_current
NOISE_FLOOR       = 0.04e-15    # A, see plateau_current
EDGE_SHARE        = 1e-3        # source edge as a share of the plateau
CEILING_SHARE     = 0.005       # five points or more in each part of a window
RAMP              = 10e-3
RAMP_TIME         = 10e-6
RAMP_SETTLE       = 50e-6       # vmid recovers in about 1 us
VMID_SPAN         = 10e-6
SWING             = 100e-3      # out swing for the large-signal Rf
LOAD_UNITS        = 10          # 1 pF cap_cmim units on out
INPUT_UNITS       = 20          # Cin of the bench loop
UNIT_SIDE         = "25.82u"    # 1.00 pF cap_cmim
CF_UNIT           = 1e-12
SUPPLY_RAMP       = 10e-6       # start run only
RAMP_PERIODS      = 5           # supply ramp of the gate runs
START_SPAN        = 20e-6       # twice the supply ramp
START_TRIES       = 6
START_PERIODS     = 20          # vcm periods from the supply ramp to the first mean
SETTLE_PERIODS    = 15          # after each move of the summing nodes
MEAN_PERIODS      = 20
LOOP_PERIODS      = 20          # R Cf of the bench loop
STEP_EDGE         = 0.1         # of a period
STILL_SHARE       = 0.1         # vcm swing below which it has stopped
CEILING_PERIODS   = 0.02
RELTOL            = 1e-4
RELTOL_CHECK      = 1e-5
GATE_PASSES       = 5
GATE_TOLERANCE    = 2e-3        # move of the DC point that ends the passes
MAP_PLATEAUS      = 6           # return level to half the supply, 45 mV apart at 0.45 V
MAP_BEHIND        = 3           # 135 mV behind the return level at 0.45 V
MAP_TAUS          = 7.5
MOVING            = {"sump": None, "sumn": ("out",)}

# reltol follows the kit notes. The stack currents are fA, so abstol sits
# below them at 1e-16 A, otherwise Newton accepts an iterate whose fA
# currents have not converged. With the Rf gates at vss the clamped
# operating point at ss_0v45_0c failed at itl1 = 400 and converged at 1000.
# A failed one falls back to a transient operating point, which drops every
# .ic and can leave the power-up path on.
OPTIONS = f".options method=gear reltol={RELTOL} abstol=1e-16 itl1=1000"
ROOT = Path.cwd()


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def clamped_start(name, log):
    """Refuse a run whose operating point fell back to a transient one.

    That fallback drops every .ic, so hold and the stack nodes start wherever
    it leaves them and the power-up path may be on.
    """
    if "transient op started" in log.lower():
        raise spice.SimulationError(f"{name}: the clamped operating point did not converge "
                                    f"and ngspice fell back to a transient one")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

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


def gate_probes(netlist, subckt="cpair", path="xota.xcpair"):
    """Static gate current of every device whose gate is on the first two
    ports of the C-element pair, by summing node.

    The kit wraps each PSP device in a subcircuit as N<model>, and ige is
    the current its gate drives into the node.
    """
    ports = None
    for line in netlist.splitlines():
        words = line.split("$")[0].split()
        if len(words) > 3 and words[0].lower() == ".subckt" and words[1].lower() == subckt:
            ports = [word.lower() for word in words[2:4]]
    if ports is None:
        raise measure.MeasureError(f"subcircuit {subckt} not found")
    probes = {}
    for side, port in zip(("sump", "sumn"), ports):
        probes[side] = [f"@n.{path}.{instance}.n{model}[ige]"
                        for instance, nodes, model in spice.subcircuit_devices(netlist, subckt)
                        if len(nodes) == 4 and nodes[1] == port]
        if not probes[side]:
            raise measure.MeasureError(f"no gate on {port} of {subckt}")
    return probes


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
    parts of each window, and must itself stay under NOISE_LIMIT of the step
    current or under NOISE_FLOOR. The stack alone carries about a tenth of the
    step current that it did with the held C-element pair attached. Its noise
    stays at 0.01 to 0.03 fA whatever the plateau length, which is 2 to 5 % of
    the step at tt but up to a third of it at ss_0v45_0c, where Rf is only
    known to about 30 % for that reason.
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
    converged = converged and noise <= max(NOISE_LIMIT * step_current, NOISE_FLOOR)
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


def corner_frequency(rf, cf):
    if rf <= 0 or cf <= 0:
        raise measure.MeasureError("Rf and Cf must be positive")
    return 1.0 / (2.0 * math.pi * rf * cf)


def worse_side(sides):
    """Name of the side with the higher corner."""
    if not sides:
        raise measure.MeasureError("no side measured")
    return max(sides, key=lambda name: sides[name]["fhp"])


def line_through(levels, currents):
    """Value at the first level and slope of the straight line through the points."""
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if levels.size < 2 or levels.shape != currents.shape or np.ptp(levels) == 0:
        raise measure.MeasureError("a line needs two distinct levels")
    if not np.all(np.isfinite(currents)):
        raise measure.MeasureError("a current is not finite")
    slope, intercept = np.polyfit(levels - levels[0], currents, 1)
    return float(intercept), float(slope)


def dc_point(level, total, rf, slope=0.0):
    """Zero of the net current into a summing node, from its value at level.

    total is the stack current plus the gate current at level, rf the stack
    resistance there and slope the change of the gate current with the node.
    """
    conductance = 1.0 / rf - slope
    if not np.isfinite(conductance) or conductance <= 0:
        raise measure.MeasureError("the net current into the node does not fall with it")
    return level + total / conductance


def gate_model(levels, currents):
    """Gate current as a function of the node level, from measured points.

    Between the points it is interpolated. Beyond them it continues as an
    exponential with the slope of the two end points where that falls away
    from the points, and is held where it would grow.
    """
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if levels.size < 2 or levels.shape != currents.shape:
        raise measure.MeasureError("the gate current needs two points or more")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(currents)):
        raise measure.MeasureError("a gate current is not finite")
    order = np.argsort(levels)
    levels, currents = levels[order], currents[order]
    if np.any(np.diff(levels) == 0):
        raise measure.MeasureError("two gate currents at one level")

    def value(voltage):
        if levels[0] <= voltage <= levels[-1]:
            return float(np.interp(voltage, levels, currents))
        end, other = (0, 1) if voltage < levels[0] else (-1, -2)
        gate, distance = currents[end], voltage - levels[end]
        slope = (currents[other] - gate) / (levels[other] - levels[end])
        if gate != 0 and slope * gate * distance < 0:
            return float(gate * math.exp(slope / gate * distance))
        return float(gate)

    return value


def map_point(levels, stack, gate, resolution=1e-3):
    """Level nearest the return level at which the mapped stack current
    cancels the gate current, a function of the level. It must lie inside
    the map.
    """
    levels = np.asarray(levels, dtype=float)
    stack = np.asarray(stack, dtype=float)
    if levels.size < 2 or levels.shape != stack.shape or not np.all(np.isfinite(stack)):
        raise measure.MeasureError("the stack map is empty or not finite")
    order = np.argsort(levels)
    levels, stack = levels[order], stack[order]

    def net(voltage):
        return float(np.interp(voltage, levels, stack)) + gate(voltage)

    count = int(math.ceil((levels[-1] - levels[0]) / resolution)) + 1
    grid = np.linspace(levels[0], levels[-1], count)
    grid = grid[np.argsort(np.abs(grid))]
    roots = []
    for voltage in grid:
        for neighbour in (voltage - resolution, voltage + resolution):
            if levels[0] <= neighbour <= levels[-1] and (net(voltage) > 0) != (net(neighbour) > 0):
                roots.append((voltage, neighbour))
        if roots:
            break
    if not roots:
        raise measure.MeasureError(f"the stack does not cancel the gate current within "
                                   f"{levels[0] * 1e3:.0f} to {levels[-1] * 1e3:.0f} mV")
    low, high = roots[0]
    positive = net(low) > 0
    for _ in range(40):
        middle = 0.5 * (low + high)
        if (net(middle) > 0) == positive:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def swing_ratio(rf, chords):
    """Largest factor between Rf and the chord resistances over the swing."""
    if rf <= 0 or not chords or min(chords) <= 0:
        raise measure.MeasureError("Rf and every chord resistance must be positive")
    return max(max(chord / rf, rf / chord) for chord in chords)


def window_means(time, signal, edges, windows, least, vcm=None, still=0.0):
    """Mean of signal over the whole periods inside each (start, stop) window,
    and the number of periods.

    A window in which vcm has stopped, moving less than still, is at DC and
    takes the plain time mean instead.
    """
    means, counts = [], []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size >= least + 1:
            _, values = measure.period_means(time, signal, inside)
            means.append(float(np.mean(values)))
            counts.append(inside.size - 1)
            continue
        chosen = (time >= start) & (time <= stop)
        if vcm is None or np.ptp(np.asarray(vcm)[chosen]) >= still:
            raise measure.MeasureError(f"{max(inside.size - 1, 0)} whole vcm periods in "
                                       f"[{start:.4g}, {stop:.4g}] s, {least} needed")
        means.append(time_mean(time, signal, start, stop))
        counts.append(0)
    return means, counts


def change_pct(reference, values):
    """Largest change of values from reference, in percent."""
    pairs = list(zip(reference, values))
    if not pairs or any(value == 0 for value, _ in pairs):
        raise measure.MeasureError("no reference to compare with")
    return max(abs(other / value - 1.0) for value, other in pairs) * 100.0


def plateau_moves(levels, span, edge, lead=0):
    """(time, level) corners of a run of plateaus, the first held lead spans longer."""
    if span <= 0 or not 0 < edge < span or lead < 0 or not levels:
        raise measure.MeasureError("plateaus need levels, a span and an edge inside it")
    moves = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        start = (index + lead) * span
        moves += [(start, levels[index - 1]), (start + edge, levels[index])]
    return moves


def map_levels(top, plateaus=MAP_PLATEAUS, behind=MAP_BEHIND):
    """Map levels from the return level out to top, then behind it at the same spacing."""
    if top == 0 or plateaus < 2 or behind < 0:
        raise measure.MeasureError("a map needs a direction and two plateaus")
    levels = [float(level) for level in np.linspace(0.0, top, plateaus)]
    return levels + [-index * levels[1] for index in range(1, behind + 1)]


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
        devices = spice.subcircuit_devices(self.netlist, "fbnet")
        self.stacks = {"sump": ("vmid", stack_nodes(devices, "sump", "vmid")),
                       "sumn": ("out", stack_nodes(devices, "sumn", "out"))}
        self.gates = gate_probes(self.netlist)
        self.runs = 0
        self.vmid = self.vdd / 2
        self.period = None

    def deck(self, name, sources, initial, probes, stop, ceiling, shift, driven=None,
             moves=None, moving=None):
        # Levels are given about shift, the absolute level of the driven node.
        # The kit's MOS model ties each gate to an inner node through a large
        # conductance, so the rounding of a gate voltage of 0.25 V leaves about
        # 1e-16 A of error in the currents read at that node, as much as the
        # whole stack current. The driven summing node therefore stays at 0 V,
        # and a plateau moves every other source the opposite way, which leaves
        # every voltage between nodes as if the summing node alone had moved.
        # On the sumn side only out moves, as it does in the amplifier, because
        # the leakage of the power-up switch follows the level of out.
        levels = {"vss": -shift, "vdd": self.vdd - shift, "inp": -shift, "inn": -shift,
                  "sump": 0.0, "sumn": 0.0, "out": 0.0}
        lines = []
        for node, level in levels.items():
            if node in sources:
                value = sources[node]
            elif moves and node != driven and (moving is None or node in moving):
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
{chr(10).join(lines)}

xfb inp inn sump sumn out vdd vss fbnet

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

    def simulate(self, name, sources, initial, probes, columns, stop, ceiling, shift,
                 driven=None, moves=None, moving=None, count=None):
        self.runs += 1
        before = spice.cpu_seconds()
        log = spice.run(self.folder, name, self.deck(name, sources, initial, probes, stop,
                                                     ceiling, shift, driven, moves, moving))
        used = spice.cpu_seconds() - before
        table = spice.read_table(self.folder / f"{name}.dat", ["time"] + columns)
        counted = f"{count}, " if count else ""
        print(f"{name}: {counted}{table['time'].size} points, {used:.1f} CPU s", file=sys.stderr)
        clamped_start(name, log)
        return table

    def initial(self, driven, level, shift, moving=None):
        """Released power-up detector and stack nodes on their straight line."""
        def start(node):
            moved = node != driven and (moving is None or node in moving)
            return -level if moved else 0.0

        ends = {"sump": start("sump"), "sumn": start("sumn"), "out": start("out"),
                "vmid": self.vmid - shift + (start("vss") if moving is None else 0.0)}
        # slope and rise start at their released levels too. A free operating
        # point left the slope diode on at ss_0v45_0c, and the detector then
        # pulled hold down during the probe runs. The phase nodes of the lag
        # and its timer start released as well: left free, the clamped
        # operating point did not converge at tt and ss_0v45_0c.
        high, low = self.vdd - shift + start("vdd"), -shift + start("vss")
        initial = {"xfb.hold": high, "xfb.slope": high, "xfb.rise": low,
                   "xfb.tie": low, "xfb.ntie": high, "xfb.timer": low,
                   "xfb.pumpoff": high, "xfb.pumpon": low, "xfb.boost": low,
                   "xfb.settle": low, "xfb.nsettle": low}
        for node, (return_node, inner) in self.stacks.items():
            for index, inner_node in enumerate(inner, 1):
                share = index / (len(inner) + 1)
                initial[f"xfb.{inner_node}"] = ends[node] + share * (ends[return_node]
                                                                     - ends[node])
        return initial

    # -----------------------------------------------------------------------
    # vmid
    # -----------------------------------------------------------------------

    def find_vmid(self):
        """vmid from the clamped operating point with every summing node at vdd/2."""
        half = self.vdd / 2
        table = self.simulate("vmid", {}, self.initial("sump", 0.0, half), ["v(xfb.vmid)"],
                              ["vmid"], VMID_SPAN, VMID_SPAN / 50, half)
        self.vmid = half + float(table["vmid"][-1])
        return self.vmid

    # -----------------------------------------------------------------------
    # Stack plateaus
    # -----------------------------------------------------------------------

    def plateaus(self, name, driven, levels, span, shift, ceiling_share=CEILING_SHARE,
                 middle=None, lead=0, grid=None):
        """One run of consecutive plateaus of the driven node; returns the table.

        The first level is held for lead spans before the plateaus, and the
        table's time starts with the first plateau. The edges and the
        timestep ceiling are shares of grid, by default the span.
        """
        moving = MOVING[driven]
        grid = grid or span
        moves = plateau_moves(levels, span, EDGE_SHARE * grid, lead)
        probes, columns = [f"i(v{driven})"], ["current"]
        if middle:
            probes, columns = probes + [middle], columns + ["middle"]
        table = self.simulate(name, {}, self.initial(driven, levels[0], shift, moving), probes,
                              columns, (len(levels) + lead) * span, ceiling_share * grid, shift,
                              driven, moves, moving, f"{len(levels)} plateaus")
        table["time"] = table["time"] - lead * span
        return table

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
                                  self.vmid, 0.25 / PROBE_WINDOWS, middle)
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

    def sweep(self, name, driven, levels, tau, shift):
        """Stack current on each plateau of levels, every one converged.

        levels[1] and levels[2] are the centre +STEP and -STEP, whose
        difference sets the tolerance of every plateau. The first level is
        held LEAD_SPANS longer, because the stack starts on its straight line
        and at ss_0v45_0c that plateau alone failed its check after 15 time
        constants, which cost a rerun at twice the span.
        """
        span = PLATEAU_TAUS * tau
        for extension in range(EXTENSIONS + 1):
            table = self.plateaus(f"{name}{extension}", driven, levels, span, shift,
                                  lead=LEAD_SPANS)
            time, current = table["time"], table["current"]
            ends = [time_mean(time, current, (k + 1 - WINDOW) * span, (k + 1) * span)
                    for k in (1, 2)]
            step_current = abs(ends[1] - ends[0]) / 2
            # The swing plateaus are judged against their own step.
            scales = [max(1.0, abs(level - levels[0]) / STEP) for level in levels]
            results = [plateau_current(time, current, k * span, (k + 1) * span,
                                       step_current * scales[k])
                       for k in range(len(levels))]
            if all(converged for _, converged in results):
                return [value for value, _ in results]
            span *= 2.0
        raise measure.MeasureError(f"{name}: plateaus not converged after {EXTENSIONS} "
                                   f"extensions ({span / 2:.3g} s each)")

    def stack_map(self, driven, direction, tau, shift):
        """Stack current on MAP_PLATEAUS plateaus from the return level out to
        half the supply, the way the gate current moves the node, and on
        MAP_BEHIND plateaus the other way.

        The map only places the DC point, which a sweep then reads about, so
        its plateaus are half as long as a sweep's and are not extended. They
        keep the edges and timestep ceiling of a sweep, because with both
        halved a run at tt stopped with 'timestep too small' on vout. A stack
        that leaks more than the gates draw (a shorted Rf, for one) puts the
        DC point behind the return level.
        """
        levels = map_levels(direction * self.vdd / 2)
        span = MAP_TAUS * tau
        table = self.plateaus(f"map_{driven}", driven, levels, span, shift,
                              grid=PLATEAU_TAUS * tau)
        currents = [time_mean(table["time"], table["current"], (k + 1 - WINDOW) * span,
                              (k + 1) * span) for k in range(len(levels))]
        return np.array(levels), np.array(currents)

    def stack_dc(self, driven, side, level, absolute, swing=False):
        """Stack current and Rf at level about the return node, and the chord
        resistances over +/-SWING when asked.

        absolute is the level of the summing node itself, which sets the
        leakage of the power-up switch.
        """
        levels = [level, level + STEP, level - STEP]
        if swing:
            levels += [level + SWING, level - SWING]
        shift = absolute if MOVING[driven] else absolute - level
        currents = self.sweep(f"dc_{driven}", driven, levels, side["tau"], shift)
        side.update(level=level, stack=currents[0], rf=resistance(currents[1], currents[2]))
        if swing:
            chords = [SWING / (currents[0] - currents[3]), SWING / (currents[4] - currents[0])]
            side["rf_ratio"] = swing_ratio(side["rf"], chords)
        return side

    # -----------------------------------------------------------------------
    # Gate current with the OTA running
    # -----------------------------------------------------------------------

    def ota_deck(self, name, source, start, stop, loop, reltol, ramp):
        ceiling = CEILING_PERIODS * self.period if self.period else stop / 2000.0
        cin = "\n".join(f"xcin{index} sumn inn cap_cmim w={UNIT_SIDE} l={UNIT_SIDE}"
                        for index in range(INPUT_UNITS))
        load = "\n".join(f"xload{index} out 0 cap_cmim w={UNIT_SIDE} l={UNIT_SIDE}"
                         for index in range(LOAD_UNITS))
        probes = " ".join(["v(xota.vcm)", "v(sumn)"] + self.gates["sump"] + self.gates["sumn"])
        return f"""* digota gate current {name}
{self.header}
{self.netlist}
.include {ROOT}/ip/digota.sp
.options method=gear reltol={reltol} abstol=1e-16 chgtol=1e-16

* supply and held nodes
* inn, the far side of Cin, moves with sump, so a step needs no charge on Cin.
vdd vdd 0 pwl(0 0 {ramp:.6g} {self.vdd:.9g})
vsump sump 0 {source}
vinn inn 0 {source}

* OTA and loop
* An ideal resistor across Cf closes the loop at DC. A kit rhigh of this
* value would hang hundreds of pF on its body terminal.
xota sump sumn out vdd 0 digota
{cin}
xcf sumn out cap_cmim w={UNIT_SIDE} l={UNIT_SIDE}
rloop out sumn {loop:.6g}
{load}

.ic v(sumn)={start:.9g} v(out)={start:.9g}
.control
set wr_singlescale
set wr_vecnames
save {probes}
tran {ceiling / 4:.4g} {stop:.9g} 0 {ceiling:.4g}
wrdata {name}.dat {probes}
.endc
.end
"""

    def ota_run(self, name, source, start, stop, loop, reltol=RELTOL, ramp=SUPPLY_RAMP):
        self.runs += 1
        before = spice.cpu_seconds()
        spice.run(self.folder, name, self.ota_deck(name, source, start, stop, loop, reltol,
                                                   ramp))
        used = spice.cpu_seconds() - before
        columns = ["time", "vcm", "vsumn"] + [f"p{index}" for index in
                                             range(len(self.gates["sump"]))]
        columns += [f"n{index}" for index in range(len(self.gates["sumn"]))]
        table = spice.read_table(self.folder / f"{name}.dat", columns)
        table["edges"] = measure.crossings(table["time"], table["vcm"], self.vdd / 2, "rise")
        print(f"{name}: {table['edges'].size} periods, {used:.1f} CPU s", file=sys.stderr)
        for side, prefix in (("sump", "p"), ("sumn", "n")):
            table[side] = sum(table[f"{prefix}{index}"] for index in
                              range(len(self.gates[side])))
        return table

    def ota_start(self):
        """vcm period at vmid, the span growing until START_PERIODS are held."""
        span = START_SPAN
        for attempt in range(START_TRIES):
            table = self.ota_run(f"ota_start{attempt}", f"{self.vmid:.9g}", self.vmid, span,
                                 span / LOOP_PERIODS / CF_UNIT)
            edges = table["edges"]
            if edges.size > START_PERIODS:
                self.period = float(np.median(np.diff(edges[edges.size // 2:])))
                return self.period
            if edges.size > 3:
                span = SUPPLY_RAMP + 1.5 * START_PERIODS * float(np.median(np.diff(edges)))
            else:
                span *= 4.0
        raise measure.MeasureError(f"vcm ran {edges.size} periods in {span / 4:.3g} s")

    def gate_currents(self, name, centre, reltol=RELTOL, count=3):
        """Gate current into each summing node, averaged over whole vcm periods,
        with sump held at centre, centre + STEP and centre - STEP in turn."""
        if self.period is None:
            self.ota_start()
        period = self.period
        levels = [centre, centre + STEP, centre - STEP][:count]
        ramp = RAMP_PERIODS * period
        ends = [ramp + (START_PERIODS + MEAN_PERIODS) * period]
        for _ in levels[1:]:
            ends.append(ends[-1] + (SETTLE_PERIODS + MEAN_PERIODS) * period)
        points = [(0.0, levels[0])]
        for end, before, after in zip(ends, levels, levels[1:]):
            points += [(end, before), (end + STEP_EDGE * period, after)]
        source = "pwl(" + " ".join(f"{time:.9g} {level:.9g}" for time, level in points) + ")"
        table = self.ota_run(name, source, centre, ends[-1], LOOP_PERIODS * period / CF_UNIT,
                             reltol, ramp)
        windows = [(end - MEAN_PERIODS * period, end) for end in ends]
        least = MEAN_PERIODS // 4
        result = {"levels": levels}
        still = STILL_SHARE * self.vdd
        for side in ("sump", "sumn", "vsumn"):
            result[side], result["periods"] = window_means(
                table["time"], table[side], table["edges"], windows, least, table["vcm"], still)
        sumn = result.pop("vsumn")
        result["loop"] = [mean - level for mean, level in zip(sumn, levels)]
        def listed(values, scale):
            return " ".join(f"{value * scale:.3f}" for value in values)

        print(f"{name}: levels {listed(levels, 1e3)} mV, sump {listed(result['sump'], 1e15)} fA, "
              f"sumn {listed(result['sumn'], 1e15)} fA, "
              f"sumn - sump {listed(result['loop'], 1e3)} mV, "
              f"periods {result['periods']}", file=sys.stderr)
        return result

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
        table = self.simulate("cf", sources, self.initial("sump", 0.0, self.vmid), probes,
                              ["isumn", "icfp", "sump", "vmid"], stop, RAMP_TIME / 50,
                              self.vmid)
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
        for instance, nodes, model in spice.subcircuit_devices(self.netlist, "fbnet"):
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

def figures(network, check=True):
    vmid = network.find_vmid()
    capacitance = network.feedback_capacitors()
    at_vmid = network.gate_currents("gate0", vmid)
    sides = {name: {"tau": network.time_constant(name),
                    "direction": 1.0 if at_vmid[name][0] >= 0 else -1.0}
             for name in ("sump", "sumn")}
    sump = sides["sump"]
    sump["map"] = network.stack_map("sump", sump["direction"], sump["tau"], vmid)

    # DC point of sump with the OTA running
    level, gates, moves = 0.0, at_vmid, []
    points, currents = [], []
    for index in range(1, GATE_PASSES + 1):
        points += [value - vmid for value in gates["levels"]]
        currents += gates["sump"]
        target = map_point(*sides["sump"]["map"], gate_model(points, currents))
        moves.append(target - level)
        if abs(target - level) < GATE_TOLERANCE:
            break
        if index == GATE_PASSES:
            raise measure.MeasureError(f"the DC point of sump still moved "
                                       f"{moves[-1] * 1e3:.2f} mV after {GATE_PASSES} passes")
        level = target
        gates = network.gate_currents(f"gate{index}", vmid + level)
    for name in ("sump", "sumn"):
        value, slope = line_through(gates["levels"], gates[name])
        sides[name].update(gate=value, gate_slope=slope)

    # Rf and offset at the DC point
    sump = network.stack_dc("sump", sides["sump"], level, vmid + level)
    sump["offset"] = dc_point(level, sump["stack"] + sump["gate"], sump["rf"],
                              sump["gate_slope"])
    sumn = sides["sumn"]
    sumn["gate"] += sumn["gate_slope"] * (sump["offset"] - level)
    sumn["map"] = network.stack_map("sumn", sumn["direction"], sumn["tau"],
                                    vmid + sump["offset"])
    first = map_point(*sumn["map"], lambda voltage: sumn["gate"])
    network.stack_dc("sumn", sumn, first, vmid + sump["offset"], swing=True)
    sumn["offset"] = dc_point(first, sumn["stack"] + sumn["gate"], sumn["rf"])
    for name, side in sides.items():
        side["cf"] = capacitance[name]
        side["fhp"] = corner_frequency(side["rf"], side["cf"])

    worse = worse_side(sides)
    offsets = [sides[name]["offset"] for name in ("sump", "sumn")]
    results = {
        "rf_gohm": sides[worse]["rf"] * 1e-9,
        "rfp_gohm": sump["rf"] * 1e-9,
        "rfn_gohm": sumn["rf"] * 1e-9,
        "rf_100mv_ratio": sumn["rf_ratio"],
        "cf_pf": sides[worse]["cf"] * 1e12,
        "cfp_pf": sump["cf"] * 1e12,
        "cfn_pf": sumn["cf"] * 1e12,
        "fhp_hz": sides[worse]["fhp"],
        "leak_offset_mv": measure.worst(offsets) * 1e3,
        "leak_diff_mv": (offsets[0] - offsets[1]) * 1e3,
        "ileak_fa": measure.worst([side["gate"] for side in sides.values()]) * 1e15,
        "ileakp_fa": sump["gate"] * 1e15,
        "ileakn_fa": sumn["gate"] * 1e15,
        "ileak_vmid_fa": measure.worst([at_vmid["sump"][0], at_vmid["sumn"][0]]) * 1e15,
        "gate_slope_fa_per_mv": sump["gate_slope"] * 1e12,
        "loop_error_mv": gates["loop"][0] * 1e3,
        "dc_periods": gates["periods"][0],
        "gate_passes": len(moves),
        "vmid_mv": vmid * 1e3,
        "fosc_khz": 1e-3 / network.period,
        "tau_s": max(side["tau"] for side in sides.values()),
    }
    if check:
        tight = network.gate_currents("gate_reltol", vmid + level, RELTOL_CHECK, count=1)
        results["ileak_reltol_change_pct"] = change_pct(
            [gates["sump"][0], gates["sumn"][0]], [tight["sump"][0], tight["sumn"][0]])
    return results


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
