#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# amp.py   whole-amplifier benches behind the DC search
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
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
TRTOL             = 2           # 7 stopped every tracking-design run with timestep too small;
                                # 2 against 1 (doc/cpu.rst): under 0.01 dB and 0.05 % in the
                                # step rows, 24 to 35 % less CPU on the extraction
FIRST_PASS_US     = 10.0
FIRST_PASS_TRIES  = 10
FIRST_CEILING     = 500         # timestep ceiling, share of a run before the period is known
LEAST_PERIODS     = 20
FEEDBACK_CAP      = 0.97e-12    # Cf, for the search resistor only
SERVO_PERIODS     = 10          # R Cf of the search resistor
SEARCH_PERIODS    = 40          # one search run
SEARCH_PASSES     = 6
SEARCH_WINDOW     = 8           # periods, each of the last two windows
SEARCH_TOLERANCE  = 1e-3        # out minus sumn, end of the search and idle window
INPUT_RATIO       = 20.7        # Cin / Cf, 20 units over a Cf of 0.966 of a unit
CENTRE_TRIES      = 3
TAU_PERIODS       = 8.0         # first guess of the closed-loop time constant
STEP_DIFF         = 2e-3
STEP_COMMON       = 20e-3
STEP_RANGE        = 50e-3       # common-mode level of the range check
OVERLOAD          = 16e-3       # differential electrode overload, out to a rail
OVERLOAD_PERIODS  = 60          # overload held, then its return, each this many periods
EXPECTED_GAIN     = 20.0
QUIET_SHARE       = 0.02        # of the expected output step
QUIET_SUMMING     = 1e-6        # sump - sumn, 0.8 % of its step at the 50 dB limit
EDGE              = 1e-6        # stimulus rise time
STEP_DELAY        = 3           # periods from the start of a step run to its edge
QUIET_TAUS        = 1.0         # idle window before the first step
QUIET_PERIODS     = 20
IDLE_TRIES        = 8
FINAL_TAUS        = 7.0         # step to final window
FINAL_PERIODS     = 20          # final window
EXTEND_TRIES      = 4
DUTY_LEAD_PERIODS = 30          # common-mode step to duty window
DUTY_PERIODS      = 30
SINE_FREQUENCY    = 100.0
SINE_AMPLITUDE    = 2e-3        # 4 mVpp differential
SINE_LEAD_TAUS    = 6.0
SINE_PIECES       = 4
LEAD_PERIODS      = 30
IDLE_SPAN         = 0.5e-3
START_RAMP        = 10e-6
START_SPAN        = 50e-6         # 440 periods at ff_0v55_70c
START_TRIES       = 6
START_GIVE_UP     = 4e-3        # four times the start-up limit
START_CONFIRM     = 20          # periods inside the band after settling
IDLE_WINDOW       = 0.4         # last share of the idle run that is averaged
RELEASE_CHUNK     = 200         # periods of each run on towards the release
RELEASE_TRIES     = 12          # runs on before a path that never releases fails
RELEASE_WAIT      = 100         # periods from the release to the offset window: 13 closed-
                                # loop time constants at tt, 4.7 at ff_0v55_70c
RELEASE_WINDOW    = 20          # periods of the offset window
STATE_CHUNK       = 8           # vectors on one print line of the state

# A vcm edge that starts inside a step at the ceiling can stop a run with
# 'timestep too small', most often in mismatch samples. A stopped run goes
# on from its last point with a lower ceiling for a few periods, and a run
# that cannot goes again, first with a ceiling four times lower.
RETRIES         = (spice.finer_steps,) + spice.RETRY_OPTIONS
BRIDGE_PERIODS  = 3
FINER_CEILING   = 4

PROBES = {"out":  "v(out)",            "sump": "v(xdut.sump)",
          "sumn": "v(xdut.sumn)",      "vmid": "v(xdut.xfb.vmid)",
          "vcm":  "v(xdut.xota.vcm)",  "idd":  "i(vdd)",
          "srcp": "v(srcp)",           "srcn": "v(srcn)",
          "vdd":  "v(vdd)",            "o2p":  "v(xdut.xota.o2p)",
          "o2n":  "v(xdut.xota.o2n)",  "x":    "v(xdut.xota.xd2s.x)",
          "reset": "v(xdut.xfb.reset)"}
NODES = {"sump": "xdut.sump", "sumn": "xdut.sumn", "out": "out", "vmid": "xdut.xfb.vmid",
         "inn": "inn"}
DRIVEN = ("vdd", "srcp", "srcn")
SEARCH_COLUMNS = ("out", "sumn", "vcm")
STEP_COLUMNS   = ("out", "sump", "sumn", "vcm", "idd", "o2p", "o2n", "x")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

class Amplifier:
    def __init__(self, folder, reltol, share=CEILING_SHARE, method="gear"):
        self.vdd, self.header, self.netlist = spice.corner()
        self.folder = Path(folder)
        self.reltol = reltol
        self.share = share
        self.method = method
        self.plates = spice.cap_plates(self.netlist, "fbnet")
        self.runs = 0
        self.period = None
        self.cpu = 0.0
        self.periods = 0
        self.state = None
        cells = subcircuits("\n".join((self.netlist, (ROOT / "ip/digota.sp").read_text(),
                                       (ROOT / "ip/lerbio.sp").read_text(),
                                       ".subckt bench\n" + self.body(("0", "0")) + "\n.ends")))
        nodes, self.inner_plates = [], []
        flatten(cells, "bench", "", {}, nodes, self.inner_plates)
        self.nodes = [node for node in dict.fromkeys(nodes) if node not in DRIVEN]

    def body(self, sources, ramp=EDGE, servo=None):
        supply = f"pwl(0 0 {ramp} {self.vdd})" if ramp else f"{self.vdd}"
        lines = f"""* supply and leads
vdd vdd 0 {supply}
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
xload2 out 0 cap_cmim w={LOAD_SIDE} l={LOAD_SIDE}"""
        if servo:
            lines += f"""

* search resistor across Cf
rservo out xdut.sumn {servo:.6g}"""
        return lines

    def deck(self, name, body, initial, stop, step_ceiling, probes, keep=True, uic=True):
        ic = " ".join(f"v({node})={value:.10g}" for node, value in initial.items())
        ic_line = f".ic {ic}" if initial else "* no initial conditions: the run starts from 0 V"
        uic = " uic" if initial and uic else ""
        nodes = self.nodes if keep else []
        state = [f"v({node})[last]" for node in nodes]
        prints = "\n".join(f"print {' '.join(state[index:index + STATE_CHUNK])} "
                           f"{'>' if index == 0 else '>>'} {name}.state"
                           for index in range(0, len(state), STATE_CHUNK))
        saved = " ".join(dict.fromkeys(probes + [f"v({node})" for node in nodes]))
        return f"""* lerbio {name}
{self.header}
{self.netlist}
.include {ROOT}/ip/digota.sp
.include {ROOT}/ip/lerbio.sp
.options method={self.method} reltol={self.reltol} abstol={ABSTOL:g} trtol={TRTOL:g}

{body}

{ic_line}
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {step_ceiling / 4:.4g} {stop:.6g} 0 {step_ceiling:.4g}{uic}
wrdata {name}.dat {" ".join(probes)}
{"let last = length(time) - 1" if keep else ""}
{prints}
.endc
.end
"""

    def simulate(self, name, sources, initial, stop, columns=SEARCH_COLUMNS,
                 least=LEAST_PERIODS, ramp=EDGE, servo=None, keep=True):
        """One run; with keep, the state of every node at its end becomes self.state.

        A run from partial initial conditions starts with uic. A run on from a
        whole state starts from an operating point with every node held,
        because uic leaves the inner nodes of the kit's MOS models at 0 V and
        the kick rings in out for some 20 periods.
        """
        columns = tuple(dict.fromkeys(("vcm",) + tuple(columns)))
        ceiling = self.period / self.share if self.period else stop / FIRST_CEILING
        probes = [PROBES[column] for column in columns]
        self.runs += 1
        before = spice.cpu_seconds()
        table = self.run_on(name, sources, initial, stop, ceiling, probes, columns, ramp, servo,
                            keep)
        used = spice.cpu_seconds() - before
        self.cpu += used
        table["edges"] = measure.crossings(table["time"], table["vcm"], self.vdd / 2.0)
        self.periods += table["edges"].size
        print(f"{name}: {table['edges'].size} periods, {used:.1f} CPU s", file=sys.stderr)
        if table["edges"].size < least:
            error = measure.MeasureError(f"{name}: only {table['edges'].size} vcm periods")
            error.edges = table["edges"].size
            raise error
        return table

    def run_on(self, name, sources, initial, stop, ceiling, probes, columns, ramp, servo, keep):
        """Table of one run; with keep, its end state becomes self.state.

        A run that stops with 'timestep too small' after its supply ramp goes
        on from the state at the stop: BRIDGE_PERIODS with a ceiling
        FINER_CEILING times lower, then the rest as before, so a stop costs a
        few periods and not the run again. Other stops take the retries.
        """
        whole = self.state is not None and set(self.nodes) <= set(initial)
        deck = self.deck(name, self.body(sources, ramp, servo), initial, stop, ceiling, probes,
                         keep, uic=not whole)
        try:
            spice.run(self.folder, name, deck, ())
            partial = None
        except spice.SimulationError as error:
            partial = self.stopped_record(name, columns, error, keep, ramp)
            if partial is None:
                print(f"{name}: timestep too small, run again with "
                      f"{spice.retry_name(RETRIES[0])}", file=sys.stderr)
                spice.run(self.folder, name, spice.retried(deck, RETRIES[0]), RETRIES[1:])
        if partial is None:
            table = spice.read_table(self.folder / f"{name}.dat", ("time",) + columns)
            if keep:
                self.state = read_state(self.folder / f"{name}.state", self.nodes)
            return table

        reached = float(partial["time"][-1])
        bridge = min(BRIDGE_PERIODS * self.period, stop - reached)
        print(f"{name}: stopped at {reached * 1e6:.4g} us, goes on with a ceiling "
              f"{FINER_CEILING} times lower for {bridge * 1e6:.4g} us", file=sys.stderr)
        shifted = tuple(later_source(source, reached) for source in sources)
        part = f"{name}_bridge"
        spice.run(self.folder, part, self.deck(part, self.body(shifted, None, servo),
                                               self.resume(), bridge, ceiling / FINER_CEILING,
                                               probes, True, uic=False), RETRIES)
        table = join(partial, spice.read_table(self.folder / f"{part}.dat", ("time",) + columns),
                     self.vdd)
        self.state = read_state(self.folder / f"{part}.state", self.nodes)
        rest = stop - reached - bridge
        if rest > ceiling:
            shifted = tuple(later_source(source, reached + bridge) for source in sources)
            table = join(table, self.run_on(f"{name}_rest", shifted, self.resume(), rest, ceiling,
                                            probes, columns, None, servo, True), self.vdd)
        return table

    def stopped_record(self, name, columns, error, keep, ramp):
        """Record and state up to the last point of a run that stopped, where
        it can go on from there, else None."""
        if not getattr(error, "stalled", False):
            raise error
        if not keep or self.period is None:
            return None
        try:
            partial = spice.read_table(self.folder / f"{name}.dat", ("time",) + columns)
            state = read_state(self.folder / f"{name}.state", self.nodes)
        except (spice.SimulationError, measure.MeasureError):
            return None
        if partial["time"][-1] <= (ramp or 0.0):
            return None
        self.state = state
        return partial

    def resume(self, **levels):
        """Initial conditions from the state of the last run, with levels set by name."""
        initial = dict(self.state)
        for key, value in levels.items():
            initial[NODES[key]] = value
        for inner, plus in self.inner_plates:
            if plus in initial:
                initial[inner] = initial[plus]
        return initial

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

    def initial(self, vmid, sump, sumn, out):
        # The power-up detector starts released, as it is once the supply has settled.
        levels = {"sump": sump, "sumn": sumn, "out": out, "vmid": vmid, "hold": self.vdd}
        initial = {"inp": 0.0, "inn": 0.0, "xdut.xfb.reset": 0.0, "out": out}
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
        """vmid and the oscillation period, from mid-supply on every node. A run
        with too few periods goes on from its end."""
        half = self.vdd / 2.0
        span = FIRST_PASS_US * 1e-6
        table = self.simulate("first0", ("0", "0"), self.initial(half, half, half, half), span,
                              columns=SEARCH_COLUMNS + ("vmid",), least=0)
        for attempt in range(1, FIRST_PASS_TRIES):
            if table["edges"].size >= LEAST_PERIODS:
                break
            edges = table["edges"].size
            if edges < 3:
                span *= 4.0
            else:
                self.period = float(np.median(np.diff(table["edges"])))
                span = (LEAST_PERIODS + 2 - edges) * self.period
            table = join(table, self.simulate(f"first{attempt}", ("0", "0"), self.resume(), span,
                                              columns=SEARCH_COLUMNS + ("vmid",), least=0,
                                              ramp=None), self.vdd)
        else:
            raise measure.MeasureError(f"first pass: only {table['edges'].size} vcm periods")
        self.period = float(np.median(np.diff(table["edges"][-LEAST_PERIODS:])))
        centres, vmid = self.means(table, "vmid")
        return measure.window_mean(centres, vmid, centres[len(centres) // 2], np.inf)

    def search(self):
        """DC point with sumn at out.

        A resistor across Cf closes the loop at DC and pulls a railed output
        into its range. Each run goes on from the state of the last one, until
        out - sumn is inside the tolerance in the last two windows. Taking the
        resistor off while out still slews on it moves out by more than the
        tolerance, hence the second window.
        """
        vmid = self.first_pass()
        levels = {"sump": vmid}
        window = SEARCH_WINDOW * self.period
        for index in range(SEARCH_PASSES):
            table = self.simulate(f"search{index}", ("0", "0"), self.resume(**levels),
                                  SEARCH_PERIODS * self.period, ramp=None,
                                  servo=SERVO_PERIODS * self.period / FEEDBACK_CAP)
            levels = {}
            self.period = float(np.median(np.diff(table["edges"][-LEAST_PERIODS:])))
            centres, out = self.means(table, "out")
            _, sumn = self.means(table, "sumn")
            end = centres[-1]
            errors = [measure.window_mean(centres, out - sumn, end - (k + 1) * window,
                                          end - k * window) for k in (1, 0)]
            print(f"search{index}: out - sumn {errors[0] * 1e3:.4f} mV, then "
                  f"{errors[1] * 1e3:.4f} mV", file=sys.stderr)
            if max(abs(error) for error in errors) < SEARCH_TOLERANCE:
                break
        else:
            raise measure.MeasureError(f"DC search left out - sumn at {errors[1] * 1e3:.3f} mV")
        return {"vmid": vmid, "error": errors[1], "tau": TAU_PERIODS * self.period}

    def centred(self, error):
        """Initial conditions from the last state with inn moved so that out
        settles error lower. inn relaxes onto its lead within ns, and its
        charge through Cin- moves out by Cin/Cf times the move of inn."""
        return self.resume(inn=self.state[NODES["inn"]] - error / INPUT_RATIO)

    # -----------------------------------------------------------------------
    # Stimuli
    # -----------------------------------------------------------------------

    def go_on(self, record, name, sources, span, columns, initial=None):
        """Run on from the last state, or from initial, and join the new run to record."""
        initial = self.resume() if initial is None else initial
        table = self.simulate(name, sources, initial, span, columns=columns, least=0,
                              ramp=None)
        return join(record, table, self.vdd)

    def sequence(self, state, name, levels, columns, later, tail_periods=0, summing=False,
                 tail_taus=0.0):
        """Idle, then steps to each (p, n) of levels, each run on from the state before.

        The idle record grows until it is quiet, in out and, with summing, in
        sump - sumn too. Each step then runs until its final window, FINAL_TAUS
        time constants on, keeps its band. The first step sets the time
        constant. Each later step has its (input step, band) in later, or
        None where it runs tail_periods only, or tail_taus time constants
        where that is longer.
        """
        period = self.period
        tau = state["tau"]
        band = QUIET_SHARE * EXPECTED_GAIN * STEP_DIFF
        columns = tuple(dict.fromkeys(tuple(columns) + ("out", "sumn")))
        idle = max(QUIET_TAUS * tau, QUIET_PERIODS * period)
        record, runs, error, centring = None, 0, None, 0

        # idle window
        for attempt in range(IDLE_TRIES + CENTRE_TRIES):
            initial = None
            if error is not None:
                initial, record, centring = self.centred(error), None, centring + 1
            record = self.go_on(record, f"{name}{runs}", ("0", "0"), idle + 2 * period, columns,
                                initial)
            runs += 1
            lead = record["time"][-1]
            quiet = lead - idle - period
            centres, out = self.means(record, "out")
            _, sumn = self.means(record, "sumn")
            drift, ringing = measure.drift_and_ringing(centres, out, quiet, lead - period)
            reach = max(1.0, FINAL_TAUS * tau / idle)
            problems = []
            if max(drift * reach, ringing) > band:
                problems.append(f"out drifts {drift * 1e3:.3f} mV and rings "
                                f"{ringing * 1e3:.3f} mV")
            if summing:
                _, difference = self.means(record, "diff")
                summing_drift, summing_ringing = measure.drift_and_ringing(
                    centres, difference, quiet, lead - period)
                if max(summing_drift * reach, summing_ringing) > QUIET_SUMMING:
                    problems.append(f"sump - sumn drifts {summing_drift * 1e6:.3f} uV and "
                                    f"rings {summing_ringing * 1e6:.3f} uV")

            # Taking the search resistor off moves out as well, so the first
            # error is read only once the run without it is quiet, and each
            # centring kick must settle before its error is read.
            if not problems:
                error = measure.window_mean(centres, out - sumn, quiet, lead - period)
                if abs(error) <= SEARCH_TOLERANCE:
                    state["error"] = error
                    break
                if centring == CENTRE_TRIES:
                    raise measure.MeasureError(f"{name}: out - sumn still {error * 1e3:.3f} mV "
                                               f"after {CENTRE_TRIES} centring runs")
                print(f"{name}: out - sumn {error * 1e3:.4f} mV in the idle window, "
                      f"inn moves to take it off", file=sys.stderr)
                continue
            error = None
            print(f"{name}: idle window not quiet ({', '.join(problems)}), it goes on",
                  file=sys.stderr)
        else:
            raise measure.MeasureError(f"{name}: no quiet idle window after {runs} runs")

        # steps
        times, before = [], (0.0, 0.0)
        response = None
        settle_taus = []   # of each step, time constants from its edge to its final window
        for index, level in enumerate(levels):
            start = record["time"][-1]
            times.append(start + STEP_DELAY * period)
            sources = lead_sources([STEP_DELAY * period], [level], before)
            before = level
            if index and later[index - 1] is None:
                tail = max(tail_periods * period, tail_taus * tau)
                record = self.go_on(record, f"{name}{runs}", sources,
                                    STEP_DELAY * period + tail, columns)
                runs += 1
                settle_taus.append(None)
                continue
            span = STEP_DELAY * period + FINAL_TAUS * tau + FINAL_PERIODS * period
            # A later step keeps the time constant of the first, so a longer
            # record alone would keep the start of its final window, and with
            # it a window that a slower settling left out of band. Each run on
            # moves the window to the last FINAL_PERIODS periods instead,
            # never sooner than FINAL_TAUS after the step.
            step_taus = FINAL_TAUS
            for attempt in range(EXTEND_TRIES):
                record = self.go_on(record, f"{name}{runs}", sources, span, columns)
                runs += 1
                sources = tuple(f"{value:.9g}" for value in level)
                centres, out = self.means(record, "out")
                stop = record["time"][-1]
                try:
                    if index == 0:
                        response = measure.step_response(centres, out, STEP_DIFF, quiet,
                                                         times[0], stop, taus=FINAL_TAUS)
                        tau = response["tau"]
                    else:
                        step, step_band = later[index - 1]
                        measure.step_response(centres, out, step,
                                              times[index - 1] + FINAL_TAUS * tau,
                                              times[index], stop, taus=step_taus, tau=tau,
                                              band=step_band)
                    break
                except measure.ShortSpan as error:
                    # A time constant read from a short record comes out low.
                    longer = max(tau, 1.25 * error.tau) if index == 0 else tau
                    reached = stop - times[index]
                    span = max(FINAL_TAUS * longer + FINAL_PERIODS * period - reached,
                               FINAL_PERIODS * period)
                    if index:
                        step_taus = (reached + span - FINAL_PERIODS * period) / tau
                    print(f"{name}: step {index} not settled ({error}), it goes on "
                          f"{span * 1e6:.4g} us", file=sys.stderr)
                    if index == 0:
                        tau = longer
            else:
                raise measure.MeasureError(f"{name}: step {index} did not settle after "
                                           f"{EXTEND_TRIES} runs")
            settle_taus.append(step_taus)
        return {"table": record, "times": times, "quiet": quiet, "stop": record["time"][-1],
                "response": response, "tau": tau, "settle_taus": settle_taus}


# ---------------------------------------------------------------------------
# Netlist and records
# ---------------------------------------------------------------------------

def subcircuits(text):
    """Ports and element lines, split into words, of every subcircuit in text."""
    cells, current = {}, None
    for line in spice.logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = ([word for word in words[2:] if "=" not in word], [])
            cells[words[1]] = current
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None and not words[0].startswith("."):
            current[1].append(words)
    return cells


def flatten(cells, cell, prefix, ports, nodes, plates):
    """Collect the node names of one instance of cell as ngspice spells them,
    and (inner node, top plate) of each cap_cmim in it. Kit devices other
    than cap_cmim add no node of their own."""
    def full(node):
        return None if node in ("0", "gnd") else ports.get(node, prefix + node)

    for words in cells[cell][1]:
        instance = words[0]
        if instance.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            model, connected = positional[-1], [full(node) for node in positional[:-1]]
            if model in cells:
                inner = dict(zip(cells[model][0], connected))
                flatten(cells, model, f"{prefix}{instance}.", inner, nodes, plates)
            elif model == "cap_cmim":
                plates.append((f"{prefix}{instance}.1", connected[0]))
        else:
            connected = [full(node) for node in words[1:3]]
        nodes.extend(node for node in connected if node)


def read_state(path, nodes):
    """Last value of every node, from the print lines of a run."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path.name} was not written")
    pattern = re.compile(r"^v\((\S+)\)\[last\]\s*=\s*(\S+)", re.MULTILINE)
    state = {node: float(value) for node, value in pattern.findall(path.read_text())}
    missing = [node for node in nodes if node not in state]
    if missing:
        raise spice.SimulationError(f"{path.name} lacks {', '.join(missing[:5])}")
    return state


def join(record, table, vdd):
    """Record followed by table, which starts where record ends, with the vcm edges
    found again over the whole."""
    if record is not None:
        offset = record["time"][-1]
        table = {column: np.concatenate((record[column], table[column][1:]
                                         + (offset if column == "time" else 0.0)))
                 for column in record if column != "edges"}
    table["edges"] = measure.crossings(table["time"], table["vcm"], vdd / 2.0)
    return table


def later_source(source, start):
    """The same source for a run that begins start seconds later: a PWL shifted
    and opened with its level at start, a sine with its phase moved on, and a
    constant as it is."""
    text = source.strip()
    if text.lower().startswith("pwl("):
        values = [float(word) for word in text[4:-1].split()]
        times, levels = np.array(values[0::2]), np.array(values[1::2])
        if times.size == 0 or times.size != levels.size:
            raise measure.MeasureError(f"unreadable source {source}")
        points = [(0.0, float(np.interp(start, times, levels)))]
        points += [(time - start, level) for time, level in zip(times, levels) if time > start]
        return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"
    if text.lower().startswith("sin("):
        words = [float(word) for word in text[4:-1].split()]
        if len(words) != 6 or words[3] != 0 or words[4] != 0:
            raise measure.MeasureError(f"a sine needs all six values, no delay and no "
                                       f"damping: {source}")
        offset, amplitude, frequency, _, _, phase = words
        phase = (phase + 360.0 * frequency * start) % 360.0
        return f"sin({offset:.9g} {amplitude:.9g} {frequency:.9g} 0 0 {phase:.9g})"
    try:
        float(text)
    except ValueError as error:
        raise measure.MeasureError(f"unreadable source {source}") from error
    return text


def lead_sources(times, levels, start=(0.0, 0.0)):
    """PWL sources of both leads, from start stepping to each (p, n) of levels at times."""
    sources = []
    for lead in (0, 1):
        points = [(0.0, start[lead])]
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
    """Step figures of a later step of a sequence, read with the first step's time
    constant and from the final window that the sequence judged."""
    times = run["times"]
    before = times[index - 1] + FINAL_TAUS * tau if index else run["quiet"]
    # Read up to the end of the step's own record, as the sequence judged it,
    # not into the first periods of the next run.
    end = times[index + 1] - STEP_DELAY * amp.period if index + 1 < len(times) else run["stop"]
    centres, means = amp.means(run["table"], column)
    return measure.step_response(centres, means, input_step, before, times[index], end,
                                 taus=run["settle_taus"][index], tau=tau, band=band)


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def bench_step(amp):
    state = amp.search()
    levels = [(STEP_DIFF / 2, -STEP_DIFF / 2),
              (STEP_DIFF / 2 + STEP_COMMON, -STEP_DIFF / 2 + STEP_COMMON)]
    run = amp.sequence(state, "step", levels, STEP_COLUMNS, [None],
                       DUTY_LEAD_PERIODS + DUTY_PERIODS, summing=True)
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
        "search_error_mv": state["error"] * 1e3,
        "cpu_per_period_ms": amp.cost(),
    }
    return figures


def bench_mismatch(amp):
    state = amp.search()
    levels = [(STEP_DIFF / 2, -STEP_DIFF / 2),
              (STEP_DIFF / 2 + STEP_COMMON, -STEP_DIFF / 2 + STEP_COMMON),
              (STEP_DIFF / 2 + STEP_RANGE, -STEP_DIFF / 2 + STEP_RANGE)]
    band = QUIET_SHARE * EXPECTED_GAIN * STEP_DIFF
    run = amp.sequence(state, "mismatch", levels, ("out",),
                       [(STEP_COMMON, band), (STEP_RANGE - STEP_COMMON, np.inf)])
    table, differential = run["table"], run["response"]
    tau = differential["tau"]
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
    # At the DC point out equals sumn, which the loop holds whatever charge
    # is left on Cf, so sumn gives the offset.
    return {
        "offset_mv": (amp.window(table, "sumn", *windows[0]) - amp.vdd / 2.0) * 1e3,
        "out_offset_mv": (amp.window(table, "out", *windows[0]) - amp.vdd / 2.0) * 1e3,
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
        "search_error_mv": state["error"] * 1e3,
        "cpu_per_period_ms": amp.cost(),
    }


def bench_overload(amp):
    """A 2 mV step, an electrode overload held and returned, and the 2 mV
    step again, judged on its own: a limit cycle that the overload leaves
    reads as a wrong gain and overshoot."""
    state = amp.search()
    small = (STEP_DIFF / 2, -STEP_DIFF / 2)
    levels = [small, (OVERLOAD / 2, -OVERLOAD / 2), (0.0, 0.0), small]
    # The idle window must be quiet in sump - sumn too, as in the step bench:
    # at ff_0v55_70c a window quiet in out alone read the first step 0.4 dB low.
    run = amp.sequence(state, "overload", levels, ("out", "sump", "sumn"),
                       [None, None, (STEP_DIFF, np.inf)], OVERLOAD_PERIODS, summing=True,
                       tail_taus=FINAL_TAUS + QUIET_TAUS + 2)
    tau = run["tau"]
    first, after = run["response"], follow(amp, run, "out", 3, STEP_DIFF, tau, np.inf)
    if min(first["gain"], after["gain"]) <= 0:
        raise measure.MeasureError("out moved against the input")
    returned = run["times"][2]
    centres, means = amp.means(run["table"], "out")
    rest = (centres >= returned + FINAL_TAUS * tau) & (centres <= run["times"][3] - amp.period)
    if np.count_nonzero(rest) < 3:
        raise measure.MeasureError("fewer than three periods between the return and the step")
    return {
        "gain_db": 20 * math.log10(first["gain"]),
        "overshoot_pct": first["overshoot_pct"],
        "after_gain_db": 20 * math.log10(after["gain"]),
        "after_overshoot_pct": after["overshoot_pct"],
        "rest_swing_mv": float(np.ptp(means[rest])) * 1e3,
        "rest_taus": (run["times"][3] - returned) / tau,
        "tau_us": tau * 1e6,
        "fosc_khz": 1e-3 / amp.period,
        "cpu_per_period_ms": amp.cost(),
    }


def bench_typ(amp):
    state = amp.search()
    lead = max(SINE_LEAD_TAUS * state["tau"], LEAD_PERIODS * amp.period)
    cycle = 1.0 / SINE_FREQUENCY
    stop = lead + cycle + 3 * amp.period

    # The cycle runs in pieces, each on from the state of the one before, which
    # bounds the cost of a run that has to go again from its start.
    sine = f"sin(0 {{sign}}{SINE_AMPLITUDE / 2:.6g} {SINE_FREQUENCY:g} 0 0 0)"
    sine_sources = (sine.format(sign=""), sine.format(sign="-"))
    piece = stop / SINE_PIECES
    table, initial = None, amp.centred(state["error"])
    for index in range(SINE_PIECES):
        sources = tuple(later_source(source, index * piece) for source in sine_sources)
        table = join(table, amp.simulate(f"typ{index}", sources, initial, piece,
                                         columns=("out", "srcp", "srcn"), ramp=None, least=0),
                     amp.vdd)
        initial = amp.resume()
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
    # The first pass gives the period, and with it the timestep ceiling of the
    # idle run. Without it the run took three times the points a period.
    amp.first_pass()
    table = amp.simulate("idle", ("0", "0"), amp.resume(), IDLE_SPAN, columns=("out", "idd"),
                         ramp=None)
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
    oscillation start and the settling of the summing nodes are both decided;
    each longer span goes on from the end of the record so far, so no stretch
    of the start-up is simulated twice."""
    span = START_SPAN
    columns = ("sump", "sumn", "vmid", "vdd")
    record = None
    for attempt in range(START_TRIES):
        last = attempt == START_TRIES - 1
        if record is None:
            table = amp.simulate(f"startup{attempt}", ("0", "0"), {}, span, columns=columns,
                                 least=0, ramp=START_RAMP)
            record = join(None, table, amp.vdd)
        else:
            record = amp.go_on(record, f"startup{attempt}", ("0", "0"),
                               span - record["time"][-1], columns)
        try:
            start, period, settle = judge_startup(record)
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


def bench_release(amp):
    """Supply ramp from 0 V with every node at 0 V, through the power-up
    path and its own release, then out against vdd/2: the offset that the
    amplifier starts with after a power-up.

    The record grows by RELEASE_CHUNK periods, each run going on from the
    end of the one before, until reset has fallen and RELEASE_WAIT plus
    RELEASE_WINDOW periods follow it."""
    columns = ("out", "sump", "sumn", "vmid", "reset")
    record = join(None, amp.simulate("release0", ("0", "0"), {}, START_SPAN, columns=columns,
                                     least=0, ramp=START_RAMP), amp.vdd)
    for attempt in range(1, RELEASE_TRIES + 1):
        edges = record["edges"]
        if edges.size >= 3:
            amp.period = float(np.median(np.diff(edges[-20:])))
        released = measure.release_time(record["time"], record["reset"], amp.vdd / 2.0,
                                        START_RAMP)
        if released is not None:
            after = edges[edges > released]
            if after.size >= RELEASE_WAIT + RELEASE_WINDOW + 1:
                break
            need = (RELEASE_WAIT + RELEASE_WINDOW + 2 - after.size) * amp.period
        else:
            need = RELEASE_CHUNK * (amp.period or START_SPAN / 10)
        record = amp.go_on(record, f"release{attempt}", ("0", "0"), need, columns)
    else:
        raise measure.MeasureError(f"release: reset still high, or too few periods after it, "
                                   f"at {record['time'][-1] * 1e3:.3g} ms")
    after = record["edges"][record["edges"] > released]
    start, stop = after[RELEASE_WAIT], after[RELEASE_WAIT + RELEASE_WINDOW]
    before = (released - (RELEASE_WINDOW + 1) * amp.period, released - amp.period)
    out, sumn = (amp.window(record, column, start, stop) for column in ("out", "sumn"))
    return {
        "offset_mv": (out - amp.vdd / 2.0) * 1e3,
        "sumn_offset_mv": (sumn - amp.vdd / 2.0) * 1e3,
        "cf_charge_mv": (out - sumn) * 1e3,
        "sump_vmid_mv": (amp.window(record, "sump", *before)
                         - amp.window(record, "vmid", *before)) * 1e3,
        "release_ms": (released - START_RAMP) * 1e3,
        "release_periods": float(np.count_nonzero(record["edges"] <= released)),
        "fosc_khz": 1e-3 / amp.period,
        "cpu_per_period_ms": amp.cost(),
    }


BENCHES = {"step": bench_step, "mismatch": bench_mismatch, "typ": bench_typ,
           "overload": bench_overload, "release": bench_release,
           "idle": bench_idle, "startup": bench_startup}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--reltol", type=float, default=1e-4)
    parser.add_argument("--share", type=float, default=CEILING_SHARE,
                        help="timestep ceiling as a share of the oscillation period")
    parser.add_argument("--method", choices=("gear", "trap"), default="gear")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("amp.py runs under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        amp = Amplifier(folder, arguments.reltol, arguments.share, arguments.method)
        figures = BENCHES[arguments.bench](amp)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return spice.print_figures(arguments.bench, figures, amp.runs)


if __name__ == "__main__":
    sys.exit(main())
