# ---------------------------------------------------------------------------
# test_measure.py   known answers for the bench measurements
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

VDD = 0.5
FOSC = 500e3


# ---------------------------------------------------------------------------
# Synthetic oscillating amplifier
# ---------------------------------------------------------------------------

def oscillation(span, points_per_period=200, duty=0.5):
    time = np.linspace(0.0, span, int(span * FOSC * points_per_period) + 1)
    phase = (time * FOSC) % 1.0
    vcm = np.where(phase < duty, VDD, 0.0)
    # a 2 ns edge so that crossings interpolate
    vcm = np.interp(time, time, vcm)
    return time, phase, vcm


def second_order(time, step_time, size, zeta, omega):
    elapsed = np.clip(time - step_time, 0.0, None)
    root = math.sqrt(1.0 - zeta * zeta)
    envelope = np.exp(-zeta * omega * elapsed)
    response = 1.0 - envelope * (np.cos(omega * root * elapsed)
                                 + zeta / root * np.sin(omega * root * elapsed))
    return size * np.where(time > step_time, response, 0.0)


def rippled_step(zeta=0.5, size=40e-3):
    span = 2e-3
    time, phase, vcm = oscillation(span)
    ripple = 20e-3 * (np.abs(2 * phase - 1) - 0.5)        # zero mean over every period
    out = 0.25 + ripple + second_order(time, 0.5e-3, size, zeta, 2 * math.pi * 5e3)
    return time, vcm, out


# ---------------------------------------------------------------------------
# Edges and averages
# ---------------------------------------------------------------------------

def test_crossings_rise_and_fall():
    time = np.linspace(0.0, 1e-3, 100001)
    signal = 0.25 - 0.25 * np.cos(2 * math.pi * 10e3 * time)
    rising = measure.crossings(time, signal, 0.25, "rise")
    falling = measure.crossings(time, signal, 0.25, "fall")
    assert np.allclose(np.diff(rising), 100e-6, rtol=1e-6)
    assert rising[0] == pytest.approx(25e-6, rel=1e-4)
    assert falling[0] == pytest.approx(75e-6, rel=1e-4)


def test_period_means_remove_ripple():
    time, phase, vcm = oscillation(100e-6)
    signal = 0.3 + 0.1 * (np.abs(2 * phase - 1) - 0.5) + 0.05 * np.sin(2 * math.pi * phase)
    edges = measure.crossings(time, vcm, VDD / 2)
    centres, means = measure.period_means(time, signal, edges)
    assert len(means) == len(edges) - 1
    assert np.allclose(means, 0.3, atol=1e-5)
    assert np.allclose(np.diff(centres), 1.0 / FOSC, rtol=1e-3)


def test_period_means_follow_a_ramp():
    time, _, vcm = oscillation(100e-6)
    signal = 1e3 * time
    edges = measure.crossings(time, vcm, VDD / 2)
    centres, means = measure.period_means(time, signal, edges)
    assert np.allclose(means, 1e3 * centres, atol=1e-9)


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------

def step_of(out, time, vcm, input_step=2e-3):
    edges = measure.crossings(time, vcm, VDD / 2)
    centres, means = measure.period_means(time, out, edges)
    return measure.step_response(centres, means, input_step, 0.1e-3, 0.5e-3, 1.5e-3, 2e-3)


def test_step_gain_and_overshoot():
    time, vcm, out = rippled_step(zeta=0.5)
    result = step_of(out, time, vcm)
    assert result["gain"] == pytest.approx(20.0, rel=2e-3)
    expected = 100.0 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert result["overshoot_pct"] == pytest.approx(expected, abs=1.0)


def test_step_without_overshoot():
    time, vcm, out = rippled_step(zeta=1.0 - 1e-9)
    result = step_of(out, time, vcm)
    assert result["overshoot_pct"] < 0.5


def test_step_sign_and_size():
    time, vcm, out = rippled_step(size=-40e-3)
    assert step_of(out, time, vcm)["gain"] == pytest.approx(-20.0, rel=2e-3)
    time, vcm, out = rippled_step(size=80e-3)
    assert step_of(out, time, vcm)["gain"] == pytest.approx(40.0, rel=2e-3)


def test_step_overshoot_of_a_falling_step():
    time, vcm, out = rippled_step(zeta=0.5, size=-40e-3)
    expected = 100.0 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert step_of(out, time, vcm)["overshoot_pct"] == pytest.approx(expected, abs=1.0)


def test_step_windows_out_of_order_fail():
    time, vcm, out = rippled_step()
    edges = measure.crossings(time, vcm, VDD / 2)
    centres, means = measure.period_means(time, out, edges)
    with pytest.raises(measure.MeasureError):
        measure.step_response(centres, means, 2e-3, 0.1e-3, 1.6e-3, 1.5e-3, 2e-3)


def test_sine_amplitude_with_drift():
    time = np.linspace(0.0, 20e-3, 4001)
    signal = 0.25 + 2.0 * time + 0.04 * np.sin(2 * math.pi * 100 * time + 0.3)
    amplitude, phase = measure.sine_amplitude(time, signal, 100.0)
    assert amplitude == pytest.approx(0.04, rel=1e-4)
    assert phase == pytest.approx(0.3, abs=1e-3)
    _, inverted = measure.sine_amplitude(time, -signal, 100.0)
    assert abs(abs(inverted - phase) - math.pi) < 1e-3


# ---------------------------------------------------------------------------
# Worst case
# ---------------------------------------------------------------------------

def test_worst_in_either_order():
    assert measure.worst([0.4, -0.9]) == -0.9
    assert measure.worst([-0.9, 0.4]) == -0.9
    assert measure.worst([0.3, 0.7], key=lambda v: v) == 0.7
    assert measure.worst([0.7, 0.3], key=lambda v: v) == 0.7


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_garbled_waveforms_fail():
    time, _, vcm = oscillation(20e-6)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[::-1], vcm, VDD / 2)
    broken = vcm.copy()
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, broken, VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.period_means(time, vcm, [time[5]])
    with pytest.raises(measure.MeasureError):
        measure.period_means(time, vcm[:-1], [time[5], time[50]])
    with pytest.raises(measure.MeasureError):
        measure.window_mean([1.0, 2.0], [0.1, 0.2], 0.0, 3.0)
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.sine_amplitude(time, vcm, 100.0)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.dat", ["time", "out"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(out)\n0 0.1\n1e-9 0.1\n2e-9 zz\n3e-9 0.2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(garbled, ["time", "out"])
    short = tmp_path / "short.dat"
    short.write_text("time v(out)\n0 0.1\n1e-9 0.1\n2e-9 0.2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(short, ["time", "out", "sump"])
    good = tmp_path / "good.dat"
    good.write_text("time v(out)\n0 0.1\n1e-9 0.15\n2e-9 0.2\n")
    table = spice.read_table(good, ["time", "out"])
    assert table["out"][1] == pytest.approx(0.15)


# ---------------------------------------------------------------------------
# Settling under drift
# ---------------------------------------------------------------------------

def test_settled_with_drift_separates_line_and_decay():
    means = [0.25 + 2e-4 * k + 0.03 * 0.5 ** k for k in range(4)]
    value, drift, ratio = measure.settled_with_drift(means)
    assert value == pytest.approx(0.25 + 6e-4, abs=1e-12)
    assert drift == pytest.approx(2e-4, rel=1e-9)
    assert ratio == pytest.approx(0.5)
    value, drift, ratio = measure.settled_with_drift([0.1 + 0.01 * k for k in range(4)])
    assert value == pytest.approx(0.13) and drift == pytest.approx(0.01) and ratio == 0.0
    falling = [0.25 - 0.03 * 0.5 ** k for k in range(4)]
    assert measure.settled_with_drift(falling)[0] == pytest.approx(0.25, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.settled_with_drift([0.1, 0.2, 0.3])


def test_step_gain_under_drift():
    time, vcm, out = rippled_step(zeta=1.0 - 1e-9)
    drifting = out + 5.0 * time             # 10 mV over the record, a quarter of the step
    result = step_of(drifting, time, vcm)
    assert result["gain"] == pytest.approx(20.0, rel=3e-3)
