# ---------------------------------------------------------------------------
# test_benches.py   known answers for the bench helpers
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import amp  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

NETLIST = """* cells
.subckt other a b
xc1 a b cap_cmim w=1u l=1u
.ends other
.subckt fbnet inp inn sump sumn out vdd vss
xcin1 sump inp cap_cmim w=25.82u l=25.82u
xcf   sumn out cap_cmim w=25.82u l=25.82u
xm1   a b c d sg13_lv_pmos w=1u l=1u
.ends fbnet
"""


# ---------------------------------------------------------------------------
# Deck helpers
# ---------------------------------------------------------------------------

def test_cap_plates_of_one_subcircuit():
    assert spice.cap_plates(NETLIST, "fbnet") == [("xcin1", "sump"), ("xcf", "sumn")]
    assert spice.cap_plates(NETLIST, "other") == [("xc1", "a")]
    assert spice.cap_plates(NETLIST.upper(), "fbnet") == [("xcin1", "sump"), ("xcf", "sumn")]


def test_cap_plates_missing_subcircuit_fails():
    with pytest.raises(measure.MeasureError):
        spice.cap_plates(NETLIST, "absent")
    with pytest.raises(measure.MeasureError):
        spice.cap_plates("", "fbnet")
    with pytest.raises(measure.MeasureError):
        spice.cap_plates(".subckt bare a b\nxm1 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n", "bare")


def test_subcircuit_devices_joins_lines_and_drops_comments():
    text = """.subckt split a b c
* a comment line
xm1 a b
+ c c sg13_lv_nmos w=1u l=1u   $ joined
.ends split
"""
    assert spice.subcircuit_devices(text, "split") == [("xm1", ["a", "b", "c", "c"],
                                                        "sg13_lv_nmos")]
    with pytest.raises(measure.MeasureError):
        spice.subcircuit_devices(".subckt bad a\nxbad\n.ends\n", "bad")


def test_lead_sources_step_in_turn():
    times, levels = [1e-3, 2e-3], [(1e-3, -1e-3), (21e-3, 19e-3)]
    positive, negative = amp.lead_sources(times, levels)
    for text, finals in ((positive, (1e-3, 21e-3)), (negative, (-1e-3, 19e-3))):
        values = [float(word) for word in text[4:-1].split()]
        points = list(zip(values[::2], values[1::2]))
        assert points[0] == (0.0, 0.0)
        assert all(b[0] >= a[0] for a, b in zip(points, points[1:]))
        level_at = {t: v for t, v in points}
        assert level_at[1e-3 + amp.EDGE] == pytest.approx(finals[0])
        assert points[-1][1] == pytest.approx(finals[1])


def test_smooth_edge_rises_and_falls():
    rising = amp.smooth_edge(1e-3, 0.0, 2e-3)
    times = [t for t, _ in rising]
    levels = [v for _, v in rising]
    assert times[0] == 1e-3 and times[-1] == pytest.approx(1e-3 + amp.EDGE)
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(2e-3)
    assert all(b > a for a, b in zip(levels, levels[1:]))
    assert levels[4] == pytest.approx(1e-3)
    falling = [v for _, v in amp.smooth_edge(0.0, 1e-3, -1e-3)]
    assert all(b < a for a, b in zip(falling, falling[1:]))



def test_lead_sources_from_a_start_level():
    positive, negative = amp.lead_sources([3e-6], [(21e-3, 19e-3)], (1e-3, -1e-3))
    for text, start, final in ((positive, 1e-3, 21e-3), (negative, -1e-3, 19e-3)):
        values = [float(word) for word in text[4:-1].split()]
        assert values[:2] == [0.0, pytest.approx(start)]
        assert values[2:4] == [pytest.approx(3e-6), pytest.approx(start)]
        assert values[-1] == pytest.approx(final)


# ---------------------------------------------------------------------------
# Run state
# ---------------------------------------------------------------------------

HIERARCHY = """.subckt inner a b vdd
xm1 a b mid vdd sg13_lv_pmos w=1u l=1u
xc1 mid b cap_cmim w=1u l=1u
cw  mid 0 2f
.ends inner
.subckt outer p q vdd vss
xi1 p q vdd inner
xi2 q p vdd inner
r1  q vss 1k
.ends outer
.subckt bench
vdd vdd 0 0.5
xdut in out vdd 0 outer
.ends
"""


def test_flatten_names_nodes_as_ngspice_does():
    nodes, plates = [], []
    amp.flatten(amp.subcircuits(HIERARCHY), "bench", "", {}, nodes, plates)
    assert list(dict.fromkeys(nodes)) == ["vdd", "in", "out", "xdut.xi1.mid", "xdut.xi2.mid"]
    assert plates == [("xdut.xi1.xc1.1", "xdut.xi1.mid"), ("xdut.xi2.xc1.1", "xdut.xi2.mid")]


def test_read_state(tmp_path):
    path = tmp_path / "run.state"
    path.write_text("v(out)[last] = 2.5000000000e-01\nv(xdut.sumn)[last] = -1.2e-03\n")
    assert amp.read_state(path, ["out", "xdut.sumn"]) == {"out": 0.25, "xdut.sumn": -1.2e-3}
    with pytest.raises(spice.SimulationError):
        amp.read_state(path, ["out", "xdut.sump"])
    with pytest.raises(spice.SimulationError):
        amp.read_state(tmp_path / "absent.state", ["out"])


def test_join_runs_on_in_time_and_finds_edges_across():
    period, vdd = 4e-6, 0.5
    time = np.linspace(0.0, 10 * period, 1001)
    first = {"time": time, "vcm": vdd / 2 + 0.2 * np.sin(2 * math.pi * time / period)}
    shifted = time + time[-1]
    second = {"time": time, "vcm": vdd / 2 + 0.2 * np.sin(2 * math.pi * shifted / period)}
    record = amp.join(amp.join(None, first, vdd), second, vdd)
    assert record["time"].size == 2001
    assert np.all(np.diff(record["time"]) > 0)
    assert record["time"][-1] == pytest.approx(20 * period)
    assert np.allclose(np.diff(record["edges"]), period, rtol=1e-3)
    assert record["edges"].size == 20

# ---------------------------------------------------------------------------
# Start-up figures
# ---------------------------------------------------------------------------

def ramped_oscillation(start, span=400e-6, frequency=100e3, vdd=0.5):
    time = np.linspace(0.0, span, int(span * frequency * 100) + 1)
    supply = np.clip(time / 10e-6, 0.0, 1.0) * vdd
    square = 0.5 + 0.5 * np.sign(np.sin(2 * math.pi * frequency * (time - start)))
    vcm = np.where(time >= start, square * supply, 0.02 * supply)
    return time, supply, vcm


def test_oscillation_start_found():
    time, supply, vcm = ramped_oscillation(start=123e-6)
    found, edges = measure.oscillation_start(time, supply, vcm)
    assert found == pytest.approx(123e-6, abs=2e-6)
    assert np.allclose(np.diff(edges), 10e-6, rtol=1e-2)


def test_blip_then_stuck_vcm_is_no_start():
    # one full swing at 20 us, vcm held high to 300 us, then a steady oscillation
    time, supply, vcm = ramped_oscillation(start=300e-6, span=600e-6)
    blip = (time >= 20e-6) & (time < 25e-6)
    stuck = (time >= 30e-6) & (time < 300e-6)
    vcm = np.where(blip, 0.0, vcm)
    vcm = np.where(stuck, supply, vcm)
    vcm = np.where((time >= 15e-6) & (time < 20e-6), supply, vcm)
    found, _ = measure.oscillation_start(time, supply, vcm)
    assert found == pytest.approx(300e-6, abs=12e-6)


def test_vcm_stuck_for_a_few_periods_after_the_ramp_is_no_start():
    # cycles during the ramp, vcm held high from 10 to 25 us, then a steady
    # 10 us oscillation whose first rising edge is at 35 us: the cycle from
    # 10 to 35 us lasts two and a half periods and is no start (the times sit
    # between samples, 0.1 us apart, so no sample falls on an edge)
    time, supply, vcm = ramped_oscillation(start=25.05e-6, span=400e-6)
    vcm = np.where(time < 10e-6, 0.5 + 0.5 * np.sign(np.sin(2 * math.pi * 4e5 * time)), vcm)
    vcm = np.where(time < 10e-6, vcm * supply, vcm)
    vcm = np.where((time >= 10e-6) & (time < 25.05e-6), supply, vcm)
    found, _ = measure.oscillation_start(time, supply, vcm)
    assert found == pytest.approx(35.05e-6, abs=0.2e-6)


def test_a_slowly_settling_period_still_starts():
    # the period shrinks from 12 to 10 us over the first cycles, within 1.5 times
    time = np.linspace(0.0, 400e-6, 40001)
    supply = np.clip(time / 10e-6, 0.0, 1.0) * 0.5
    phase = 2 * math.pi * (time - 50e-6) / (10e-6 * (1 + 0.2 * np.exp(-(time - 50e-6) / 30e-6)))
    square = 0.5 + 0.5 * np.sign(np.sin(phase))
    vcm = np.where(time >= 50e-6, square * supply, 0.02 * supply)
    found, _ = measure.oscillation_start(time, supply, vcm)
    assert found == pytest.approx(50e-6, abs=13e-6)


def test_oscillation_that_never_starts_fails():
    time, supply, _ = ramped_oscillation(start=1.0)
    small = 0.5 * supply + 0.01 * np.sin(2 * math.pi * 100e3 * time)
    with pytest.raises(measure.MeasureError):
        measure.oscillation_start(time, supply, small)


def startup_table(start, settle_tau=40e-6):
    time, supply, vcm = ramped_oscillation(start)
    vmid = supply / 2
    offset = 0.1 * np.exp(-np.clip(time - start, 0.0, None) / settle_tau)
    return {"time": time, "vdd": supply, "vcm": vcm, "vmid": vmid,
            "sump": vmid + offset, "sumn": vmid - 0.5 * offset}


def test_judge_startup():
    # 0.1 V decays into 10 mV after ln(10) time constants
    start, period, settle = amp.judge_startup(startup_table(100e-6))
    assert start == pytest.approx(100e-6, abs=2e-6)
    assert period == pytest.approx(10e-6, rel=1e-2)
    assert settle == pytest.approx(100e-6 + 40e-6 * math.log(10), abs=12e-6)
    _, _, late = amp.judge_startup(startup_table(100e-6, settle_tau=400e-6))
    assert late is None
    with pytest.raises(measure.MeasureError):
        amp.judge_startup(startup_table(1.0))


def test_settle_time():
    centres = np.arange(10) * 1e-5
    offsets = np.array([0.2, 0.1, 0.05, 0.02, 0.011, 0.009, 0.004, 0.002, 0.001, 0.0])
    assert measure.settle_time(centres, offsets) == pytest.approx(5e-5)
    assert measure.settle_time(centres, -offsets) == pytest.approx(5e-5)
    late = offsets.copy()
    late[-1] = 0.02
    assert measure.settle_time(centres, late) is None
    assert measure.settle_time(centres, np.zeros(10)) == 0.0


# ---------------------------------------------------------------------------
# Retries of a stalled run
# ---------------------------------------------------------------------------

def stalled_error():
    error = spice.SimulationError("run: ngspice exited with 1 (timestep too small)")
    error.stalled = True
    return error


def test_stalled_run_is_retried_with_each_option(monkeypatch, tmp_path):
    decks = []

    def fake(folder, name, deck):
        decks.append(deck)
        if len(decks) < 2:
            raise stalled_error()
        return "log"

    monkeypatch.setattr(spice, "run_once", fake)
    assert spice.run(tmp_path, "run", "* t\n.control\nrun\n.endc\n") == "log"
    assert spice.RETRY_OPTIONS[0] not in decks[0]
    assert spice.RETRY_OPTIONS[0] in decks[1]


def test_other_errors_and_last_stall_are_not_retried(monkeypatch, tmp_path):
    calls = []

    def broken(folder, name, deck):
        calls.append(deck)
        raise spice.SimulationError("run: ngspice exited with 1")

    monkeypatch.setattr(spice, "run_once", broken)
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "run", "* t\n.control\n.endc\n")
    assert len(calls) == 1

    def always_stalled(folder, name, deck):
        calls.append(deck)
        raise stalled_error()

    calls.clear()
    monkeypatch.setattr(spice, "run_once", always_stalled)
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "run", "* t\n.control\n.endc\n")
    assert len(calls) == len(spice.RETRY_OPTIONS) + 1


def test_print_figures(capsys):
    assert spice.print_figures("step", {"gain_db": 25.8}, 3) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "gain_db = 25.8" and printed[-1] == "runs = 3"
    assert any(line.startswith("cpu_s = ") for line in printed)
    assert spice.print_figures("step", {"gain_db": float("nan")}, 3) == 1
    assert capsys.readouterr().out == ""


def test_later_source_opens_a_pwl_at_its_level_then():
    shifted = amp.later_source("pwl(0 0 1e-6 0 2e-6 1e-3 3e-6 1e-3)", 1.5e-6)
    values = [float(word) for word in shifted[4:-1].split()]
    assert values[:2] == [0.0, pytest.approx(0.5e-3)]
    assert values[2:] == [pytest.approx(0.5e-6), 1e-3, pytest.approx(1.5e-6), 1e-3]
    late = [float(word) for word in amp.later_source("pwl(0 0 1e-6 2e-3)", 5e-6)[4:-1].split()]
    assert late == [0.0, 2e-3]


def test_later_source_moves_a_sine_on_by_its_phase():
    quarter = amp.later_source("sin(0 -0.001 100 0 0 90)", 2.5e-3)
    assert [float(word) for word in quarter[4:-1].split()] == [0, -0.001, 100, 0, 0, 180]
    assert amp.later_source("sin(0 0.001 100 0 0 0)", 1e-2).endswith(" 0)")
    assert amp.later_source("0", 1e-3) == "0"


def test_later_source_refuses_what_it_cannot_shift():
    for source in ("sin(0 0.001 100 1e-3 0 0)", "sin(0 0.001 100)", "pulse(0 1 0 1n 1n 1u 2u)",
                   "pwl()"):
        with pytest.raises(measure.MeasureError):
            amp.later_source(source, 1e-3)
