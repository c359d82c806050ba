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

def step_of(out, time, vcm, input_step=2e-3, end=2e-3, **options):
    edges = measure.crossings(time, vcm, VDD / 2)
    centres, means = measure.period_means(time, out, edges)
    return measure.step_response(centres, means, input_step, 0.1e-3, 0.5e-3, end, **options)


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


def test_step_edge_kick_stays_out_of_the_windows():
    # Cin couples each edge straight onto the summing nodes for a moment
    time, vcm, out = rippled_step(zeta=1.0 - 1e-9)
    kicked = out + 50e-3 * ((time > 0.4991e-3) & (time < 0.5001e-3))
    kicked += 50e-3 * ((time > 1.8991e-3) & (time < 1.9001e-3))
    result = step_of(kicked, time, vcm, end=1.9e-3)
    assert result["gain"] == pytest.approx(20.0, rel=2e-3)
    assert result["overshoot_pct"] < 0.5


def test_step_windows_out_of_order_fail():
    time, vcm, out = rippled_step()
    edges = measure.crossings(time, vcm, VDD / 2)
    centres, means = measure.period_means(time, out, edges)
    with pytest.raises(measure.MeasureError):
        measure.step_response(centres, means, 2e-3, 0.1e-3, 2.1e-3, 2e-3)
    with pytest.raises(measure.MeasureError):
        measure.step_response(centres, means, 2e-3, 0.1e-3, 0.5e-3, 2e-3, tau=-1e-6)


# ---------------------------------------------------------------------------
# Time constant and span
# ---------------------------------------------------------------------------

def first_order(tau, size=40e-3, span=2e-3):
    time, _, vcm = oscillation(span)
    elapsed = np.clip(time - 0.5e-3, 0.0, None)
    out = 0.25 + size * (1.0 - np.exp(-elapsed / tau))
    return time, vcm, out


def test_step_time_constant_of_a_first_order_step():
    for tau in (50e-6, 100e-6):
        time, vcm, out = first_order(tau)
        result = step_of(out, time, vcm)
        assert result["tau"] == pytest.approx(tau, rel=0.03)
        assert result["settle"] == pytest.approx(0.5e-3 + 7 * result["tau"])
        assert result["gain"] == pytest.approx(20.0, rel=1e-3)
    time, vcm, out = first_order(100e-6, size=-40e-3)
    assert step_of(out, time, vcm)["tau"] == pytest.approx(100e-6, rel=0.03)


def test_slow_step_is_refused_on_a_short_span():
    # 1.2 ms after the step is 1.25 time constants, as at the fast corner
    time, vcm, out = first_order(0.96e-3)
    with pytest.raises(measure.ShortSpan) as refused:
        step_of(out, time, vcm)
    assert 0 < refused.value.tau < 1.2e-3
    # 1.5 ms is 6 time constants here, and 7.5 in the next
    time, vcm, out = first_order(0.25e-3)
    with pytest.raises(measure.ShortSpan):
        step_of(out, time, vcm)
    time, vcm, out = first_order(0.2e-3)
    assert step_of(out, time, vcm)["tau"] == pytest.approx(0.2e-3, rel=0.03)
    time, vcm, out = first_order(50e-6)
    with pytest.raises(measure.ShortSpan):
        step_of(out, time, vcm, tau=0.25e-3)


def test_step_still_ringing_is_refused():
    time, vcm, out = rippled_step(zeta=0.05)
    with pytest.raises(measure.ShortSpan):
        step_of(out, time, vcm, tau=20e-6)
    assert step_of(out, time, vcm, tau=20e-6, band=np.inf)["gain"] == pytest.approx(20.0, rel=0.1)


def test_rise_time_of_a_ramp():
    centres = np.linspace(0.0, 1.0, 11)
    means = np.clip(centres - 0.2, 0.0, None)
    assert measure.rise_time(centres, means, 0.0, 0.8, 0.2) == pytest.approx(0.8 * (1 - math.exp(-1)))
    assert measure.rise_time(centres, -means, 0.0, -0.8, 0.2) == pytest.approx(0.8 * (1 - math.exp(-1)))
    with pytest.raises(measure.MeasureError):
        measure.rise_time(centres, means, 0.0, 2.0, 0.2)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(centres, means, 0.5, 0.5, 0.2)


# ---------------------------------------------------------------------------
# Open-loop gain
# ---------------------------------------------------------------------------

def test_open_loop_gain_sign():
    assert measure.open_loop_gain(40e-3, 40e-6) == pytest.approx(1000.0)
    assert measure.open_loop_gain(-40e-3, -20e-6) == pytest.approx(2000.0)
    with pytest.raises(measure.MeasureError):
        measure.open_loop_gain(40e-3, -40e-6)
    with pytest.raises(measure.MeasureError):
        measure.open_loop_gain(-40e-3, 40e-6)
    with pytest.raises(measure.MeasureError):
        measure.open_loop_gain(40e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.open_loop_gain(float("nan"), 40e-6)


# ---------------------------------------------------------------------------
# Idle window
# ---------------------------------------------------------------------------

def test_drift_and_ringing():
    centres = np.linspace(0.0, 1e-3, 101)
    line = 0.25 + 2.0 * centres
    drift, ringing = measure.drift_and_ringing(centres, line, 0.0, 1e-3)
    assert drift == pytest.approx(2e-3, rel=1e-6) and ringing == pytest.approx(0.0, abs=1e-12)
    wavy = 0.25 + 1e-3 * np.sin(2 * math.pi * 10e3 * centres)
    drift, ringing = measure.drift_and_ringing(centres, wavy, 0.0, 1e-3)
    assert ringing == pytest.approx(2e-3, rel=0.05) and drift < 0.1 * ringing
    with pytest.raises(measure.MeasureError):
        measure.drift_and_ringing(centres, line, 2e-3, 3e-3)


# ---------------------------------------------------------------------------
# Duty and ripple
# ---------------------------------------------------------------------------

def test_duty_of_a_known_square_wave():
    for share in (0.3, 0.7):
        time, _, vcm = oscillation(40e-6, points_per_period=1000, duty=share)
        centres, duty = measure.duty_cycle(time, vcm, VDD / 2)
        assert len(duty) == 19
        assert np.allclose(duty, share, atol=2e-3)
        assert np.allclose(np.diff(centres), 1.0 / FOSC, rtol=1e-3)


def test_duty_of_a_broken_wave_fails():
    time, _, vcm = oscillation(40e-6, duty=0.3)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, np.zeros_like(time), VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time[:300], vcm[:300], VDD / 2)


def test_ripple_of_a_known_waveform():
    time, phase, vcm = oscillation(40e-6, points_per_period=400)
    edges = measure.crossings(time, vcm, VDD / 2)
    triangle = 0.25 + 6e-3 * (np.abs(2 * phase - 1) - 0.5)
    centres, spans = measure.period_ripple(time, triangle + 20.0 * time, edges)
    assert np.allclose(spans, 6e-3, rtol=0.02)
    assert len(centres) == len(edges) - 1
    _, spans = measure.period_ripple(time, 0.25 + 1e-3 * np.sin(2 * math.pi * FOSC * time), edges)
    assert np.allclose(spans, 2e-3, rtol=0.01)
    with pytest.raises(measure.MeasureError):
        measure.period_ripple(time, triangle, edges[:1])
    with pytest.raises(measure.MeasureError):
        measure.period_ripple(time, triangle[:-1], edges)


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


def test_step_gain_under_drift():
    time, vcm, out = rippled_step(zeta=1.0 - 1e-9)
    drifting = out + 5.0 * time             # 10 mV over the record, a quarter of the step
    result = step_of(drifting, time, vcm, band=np.inf)
    assert result["gain"] == pytest.approx(20.0, rel=3e-3)


# ---------------------------------------------------------------------------
# Power-up release
# ---------------------------------------------------------------------------

def reset_wave(time, rise_at, fall_at, vdd=0.5):
    """reset that rises with a 10 us ramp at rise_at and falls linearly over 10 us at fall_at."""
    up = np.clip((time - rise_at) / 10e-6, 0.0, 1.0)
    down = np.clip((time - fall_at) / 10e-6, 0.0, 1.0)
    return vdd * up * (1.0 - down)


def test_release_time_of_a_known_fall():
    time = np.linspace(0.0, 4e-3, 40001)
    reset = reset_wave(time, 0.0, 2.9e-3)
    # half of the 10 us fall, at 2.905 ms
    assert measure.release_time(time, reset, 0.25, 10e-6) == pytest.approx(2.905e-3, abs=2e-8)


def test_release_time_before_the_fall_is_none():
    time = np.linspace(0.0, 2e-3, 20001)
    assert measure.release_time(time, reset_wave(time, 0.0, 2.9e-3), 0.25, 10e-6) is None


def test_release_time_takes_the_first_fall_in_either_order():
    time = np.linspace(0.0, 6e-3, 60001)
    early = reset_wave(time, 0.0, 1.0e-3) + reset_wave(time, 2.0e-3, 4.0e-3)
    late = reset_wave(time, 0.0, 3.0e-3) + reset_wave(time, 4.0e-3, 5.0e-3)
    assert measure.release_time(time, early, 0.25, 10e-6) == pytest.approx(1.005e-3, abs=2e-8)
    assert measure.release_time(time, late, 0.25, 10e-6) == pytest.approx(3.005e-3, abs=2e-8)


def test_release_time_of_a_reset_that_never_rose_fails():
    time = np.linspace(0.0, 1e-3, 1001)
    with pytest.raises(measure.MeasureError):
        measure.release_time(time, np.zeros_like(time), 0.25, 10e-6)


def test_release_time_of_a_garbled_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.release_time(np.arange(5.0), np.arange(4.0), 0.25)
    with pytest.raises(measure.MeasureError):
        measure.release_time(np.array([0.0]), np.array([0.5]), 0.25)
