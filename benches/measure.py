# ---------------------------------------------------------------------------
# measure.py   period averaging and step, sine and drift figures
# ---------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _waveform(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise MeasureError("too few time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not finite and strictly increasing")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds a value that is not finite")
        arrays.append(signal)
    return time, arrays


# ---------------------------------------------------------------------------
# Edges and period averages
# ---------------------------------------------------------------------------

def crossings(time, signal, level, edge="rise"):
    """Interpolated times at which signal passes level on the given edge."""
    time, (signal,) = _waveform(time, signal)
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _integral_at(time, signal, points):
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    dt = points - time[index]
    slope = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    return cumulative[index] + signal[index] * dt + 0.5 * slope * dt * dt


def period_means(time, signal, edges):
    """Mean of signal over each whole period between consecutive edges.

    Returns the period centres and the means. Edges must lie inside the record.
    """
    time, (signal,) = _waveform(time, signal)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges, so no whole period")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not increasing")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("an edge lies outside the record")
    area = _integral_at(time, signal, edges)
    means = np.diff(area) / np.diff(edges)
    centres = 0.5 * (edges[1:] + edges[:-1])
    return centres, means


def window_mean(centres, means, start, stop, least=3):
    """Mean of the period means whose centres lie in [start, stop]."""
    centres = np.asarray(centres, dtype=float)
    means = np.asarray(means, dtype=float)
    chosen = (centres >= start) & (centres <= stop)
    if np.count_nonzero(chosen) < least:
        raise MeasureError(f"fewer than {least} whole periods in the window")
    return float(np.mean(means[chosen]))


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------

def step_response(centres, means, input_step, before, step_time, settle, end, least=3):
    """Gain and overshoot of a period-averaged step response.

    The initial level is the mean of the periods centred in [before, step_time],
    the final level that of the periods centred in [settle, end]. The drift
    of the initial window, a straight-line fit, is removed from every period
    first. Overshoot is the peak excursion beyond the final level, in the
    direction of the step and before end, as a percentage of the step.
    """
    centres = np.asarray(centres, dtype=float)
    means = np.asarray(means, dtype=float)
    if input_step == 0:
        raise MeasureError("input step is zero")
    if not before < step_time < settle < end:
        raise MeasureError("windows are not in the order before, step, settle, end")
    baseline = (centres >= before) & (centres <= step_time)
    if np.count_nonzero(baseline) < least:
        raise MeasureError(f"fewer than {least} whole periods before the step")
    slope = np.polyfit(centres[baseline] - step_time, means[baseline], 1)[0]
    means = means - slope * (centres - step_time)
    initial = window_mean(centres, means, before, step_time, least)
    final = window_mean(centres, means, settle, end, least)
    swing = final - initial
    if swing == 0:
        raise MeasureError("output did not move")
    after = means[(centres > step_time) & (centres <= end)]
    peak = np.max(after) if swing > 0 else np.min(after)
    overshoot = max(0.0, (peak - final) / swing) * 100.0
    return {"initial": initial, "final": final, "gain": swing / input_step,
            "overshoot_pct": overshoot}


def settled_with_drift(means):
    """Fast-settled value at the last of four equal windows, and the drift.

    The window means are taken as A + B k + C r**k: a linear drift (leakage
    through the teraohm nodes) under one decaying exponential (the fast
    loop). Returns (A + 3 B, B, r). Where the second differences show no
    decay (already settled, or noise), r is 0 and the last mean stands.
    """
    if len(means) != 4:
        raise MeasureError("four window means are needed")
    m0, m1, m2, m3 = (float(value) for value in means)
    d0, d1, d2 = m1 - m0, m2 - m1, m3 - m2
    e0, e1 = d1 - d0, d2 - d1
    if e0 == 0:
        return m3, d2, 0.0
    ratio = e1 / e0
    if not 0.0 < ratio < 1.0:
        return m3, d2, 0.0
    amplitude = e0 / (ratio - 1.0) ** 2
    drift = d0 - amplitude * (ratio - 1.0)
    return m3 - amplitude * ratio ** 3, drift, ratio


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def oscillation_start(time, supply, vcm, cycles=10, swing=0.2):
    """Time of the first of `cycles` consecutive full-swing vcm cycles.

    A full swing reaches within `swing` of each rail, as a share of the
    supply at that moment, so cycles during the supply ramp count too.
    """
    time, (supply, vcm) = _waveform(time, supply, vcm)
    ratio = vcm / np.maximum(supply, 1e-3)
    edges = crossings(time, ratio, 0.5, "rise")
    run = 0
    for index, (first, second) in enumerate(zip(edges[:-1], edges[1:])):
        inside = (time >= first) & (time <= second)
        full = ratio[inside].max() > 1 - swing and ratio[inside].min() < swing
        run = run + 1 if full else 0
        if run == cycles:
            return float(edges[index - cycles + 1]), edges
    raise MeasureError(f"no {cycles} full-swing vcm cycles in the record")


def settle_time(centres, offsets, band=10e-3):
    """Centre of the first period after which every offset stays within band.

    Returns None where the last period is still outside.
    """
    offsets = np.abs(np.asarray(offsets, dtype=float))
    outside = np.nonzero(offsets > band)[0]
    if outside.size == 0:
        return float(centres[0])
    if outside[-1] == len(centres) - 1:
        return None
    return float(centres[outside[-1] + 1])


# ---------------------------------------------------------------------------
# Sine fit
# ---------------------------------------------------------------------------

def sine_amplitude(time, signal, frequency):
    """Amplitude and phase of the component at frequency, offset and drift removed."""
    time, (signal,) = _waveform(time, signal)
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    cycles = (time[-1] - time[0]) * frequency
    if cycles < 1.0:
        raise MeasureError("less than one whole cycle in the record")
    omega = 2.0 * np.pi * frequency
    basis = np.column_stack([np.sin(omega * time), np.cos(omega * time),
                             np.ones_like(time), time - time[0]])
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    sine, cosine = coefficients[0], coefficients[1]
    return float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine))


# ---------------------------------------------------------------------------
# Worst case
# ---------------------------------------------------------------------------

def worst(values, key=abs):
    """The value that is largest by key; an empty or non-finite list fails."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite values to choose from")
    return max(values, key=key)
