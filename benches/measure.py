# ---------------------------------------------------------------------------
# measure.py   period averaging and step, sine and drift figures
# ---------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


class ShortSpan(MeasureError):
    """A step record that ends before its final window, or while it still moves.

    tau holds the time constant that the reader used, so the bench can size
    the next run from it.
    """

    def __init__(self, message, tau):
        super().__init__(message)
        self.tau = tau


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


def _edges(time, edges):
    """Edges of whole periods, checked to increase and to lie inside the record."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges, so no whole period")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not increasing")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("an edge lies outside the record")
    return edges


def period_means(time, signal, edges):
    """Mean of signal over each whole period between consecutive edges.

    Returns the period centres and the means. Edges must lie inside the record.
    """
    time, (signal,) = _waveform(time, signal)
    edges = _edges(time, edges)
    area = _integral_at(time, signal, edges)
    means = np.diff(area) / np.diff(edges)
    centres = 0.5 * (edges[1:] + edges[:-1])
    return centres, means


def _window(centres, means, start, stop, least):
    """Centres and means of the periods centred in [start, stop], at least `least` of them."""
    centres = np.asarray(centres, dtype=float)
    means = np.asarray(means, dtype=float)
    chosen = (centres >= start) & (centres <= stop)
    if np.count_nonzero(chosen) < least:
        raise MeasureError(f"fewer than {least} whole periods in the window")
    return centres[chosen], means[chosen]


def window_mean(centres, means, start, stop, least=3):
    """Mean of the period means whose centres lie in [start, stop]."""
    _, chosen = _window(centres, means, start, stop, least)
    return float(np.mean(chosen))


def duty_cycle(time, signal, level):
    """Centres and the share above level of every whole period between rising crossings."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if rises.size < 2:
        raise MeasureError("fewer than two rising crossings, so no whole period")
    index = np.searchsorted(falls, rises[:-1])
    if np.any(index >= falls.size) or np.any(falls[np.minimum(index, falls.size - 1)] >= rises[1:]):
        raise MeasureError("a period has no falling crossing")
    duty = (falls[index] - rises[:-1]) / np.diff(rises)
    return 0.5 * (rises[1:] + rises[:-1]), duty


def period_ripple(time, signal, edges):
    """Peak-to-peak of signal within each whole period between consecutive edges.

    The straight line between the levels at the two edges is removed first,
    so a slow drift does not count as ripple.
    """
    time, (signal,) = _waveform(time, signal)
    edges = _edges(time, edges)
    levels = np.interp(edges, time, signal)
    bounds = np.searchsorted(time, edges, side="right")
    ripples = np.empty(edges.size - 1)
    for index in range(edges.size - 1):
        inside = slice(bounds[index], bounds[index + 1])
        points = np.concatenate(([edges[index]], time[inside], [edges[index + 1]]))
        values = np.concatenate(([levels[index]], signal[inside], [levels[index + 1]]))
        line = levels[index] + (levels[index + 1] - levels[index]) * \
            (points - edges[index]) / (edges[index + 1] - edges[index])
        ripples[index] = np.ptp(values - line)
    return 0.5 * (edges[1:] + edges[:-1]), ripples


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------

def rise_time(centres, means, initial, final, step_time):
    """Time from the step until the response first passes 1 - 1/e of its swing."""
    centres = np.asarray(centres, dtype=float)
    means = np.asarray(means, dtype=float)
    if final == initial:
        raise MeasureError("output did not move")
    share = (means - initial) / (final - initial)
    after = centres > step_time
    times = np.concatenate(([step_time], centres[after]))
    shares = np.concatenate(([0.0], share[after]))
    above = np.nonzero(shares >= 1.0 - np.exp(-1.0))[0]
    if above.size == 0:
        raise MeasureError("the response never reaches 63 % of its final value")
    index = above[0]
    t0, t1 = times[index - 1], times[index]
    s0, s1 = shares[index - 1], shares[index]
    crossing = t0 + (1.0 - np.exp(-1.0) - s0) * (t1 - t0) / (s1 - s0)
    return float(crossing - step_time)


def step_response(centres, means, input_step, before, step_time, end, taus=7.0, tau=None,
                  band=None, settle_share=0.02, least=3):
    """Gain, overshoot and time constant of a period-averaged step response.

    The initial level is the mean of the periods centred in [before,
    step_time] less one period, after the straight-line drift of that window is removed from
    every period. The final level is the mean of the periods centred from
    `taus` time constants after the step to end. Where tau is None, the step
    sets its own time constant (rise to 1 - 1/e), found together with the
    final level. A record too short for that window, or whose final window
    still spans more than band (settle_share of the swing by default),
    raises ShortSpan. Overshoot is the peak excursion beyond the final level,
    in the direction of the step and before end, as a percentage of the step.
    """
    centres = np.asarray(centres, dtype=float)
    means = np.asarray(means, dtype=float)
    if input_step == 0:
        raise MeasureError("input step is zero")
    if not before < step_time < end:
        raise MeasureError("windows are not in the order before, step, end")
    if tau is not None and not tau > 0:
        raise MeasureError("time constant must be positive")

    # A period centred just before a step can still hold its edge, so the
    # initial and final windows end one period early.
    if centres.size < 2:
        raise MeasureError("fewer than two periods")
    spacing = np.median(np.diff(centres))
    ahead = step_time - spacing
    end = end - spacing
    baseline = (centres >= before) & (centres <= ahead)
    if np.count_nonzero(baseline) < least:
        raise MeasureError(f"fewer than {least} whole periods before the step")
    slope = np.polyfit(centres[baseline] - step_time, means[baseline], 1)[0]
    means = means - slope * (centres - step_time)
    initial = window_mean(centres, means, before, ahead, least)

    def final_after(constant):
        settle = step_time + taus * constant
        if np.count_nonzero((centres >= settle) & (centres <= end)) < least:
            raise ShortSpan(f"the record spans {(end - step_time) / constant:.2f} time "
                            f"constants after the step, and the final window starts at "
                            f"{taus:g}", constant)
        return settle, window_mean(centres, means, settle, end, least)

    if tau is None:
        final = window_mean(centres, means, end - 0.25 * (end - step_time), end, least)
        for _ in range(8):
            tau = rise_time(centres, means, initial, final, step_time)
            settle, updated = final_after(tau)
            if abs(updated - final) <= 1e-6 * abs(updated - initial):
                break
            final = updated
        tau = rise_time(centres, means, initial, updated, step_time)
    settle, final = final_after(tau)
    swing = final - initial
    if swing == 0:
        raise MeasureError("output did not move")
    band = settle_share * abs(swing) if band is None else band
    tail = means[(centres >= settle) & (centres <= end)]
    if np.ptp(tail) > band:
        raise ShortSpan(f"the final window still moves by {np.ptp(tail):.3g} V, "
                        f"more than {band:.3g} V", tau)
    after = means[(centres > step_time) & (centres <= end)]
    peak = np.max(after) if swing > 0 else np.min(after)
    overshoot = max(0.0, (peak - final) / swing) * 100.0
    return {"initial": initial, "final": final, "gain": swing / input_step,
            "overshoot_pct": overshoot, "tau": tau, "settle": settle}


def open_loop_gain(output_swing, input_swing):
    """Output swing over summing-node swing; a gain of the wrong sign fails."""
    if not (np.isfinite(output_swing) and np.isfinite(input_swing)):
        raise MeasureError("open-loop swings are not finite")
    if input_swing == 0 or output_swing == 0:
        raise MeasureError("a swing of the open-loop gain is zero")
    gain = output_swing / input_swing
    if gain < 0:
        raise MeasureError(f"open-loop gain is negative ({gain:.4g}): out moved against "
                           f"sump - sumn")
    return float(gain)


def drift_and_ringing(centres, means, start, stop, least=3):
    """Straight-line change across [start, stop] and the peak-to-peak left by the line."""
    centres, means = _window(centres, means, start, stop, least)
    slope, offset = np.polyfit(centres - start, means, 1)
    residual = means - (offset + slope * (centres - start))
    return float(abs(slope) * (stop - start)), float(np.ptp(residual))


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def oscillation_start(time, supply, vcm, cycles=10, swing=0.2, spread=1.5):
    """Time of the first of `cycles` consecutive full-swing vcm cycles.

    A full swing reaches within `swing` of each rail, as a share of the
    supply at that moment, so cycles during the supply ramp count too. Every
    cycle lies within `spread` times the median cycle of the window, either
    way, so a blip during the ramp followed by a stuck vcm is no
    oscillation. At 3 times the shortest, a vcm held high for two and a half
    periods after the ramp counted as the first cycle.
    """
    time, (supply, vcm) = _waveform(time, supply, vcm)
    ratio = vcm / np.maximum(supply, 1e-3)
    edges = crossings(time, ratio, 0.5, "rise")
    full = []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= second)
        full.append(ratio[inside].max() > 1 - swing and ratio[inside].min() < swing)
    lengths = np.diff(edges)
    for index in range(len(full) - cycles + 1):
        window = slice(index, index + cycles)
        median = np.median(lengths[window])
        if all(full[window]) and np.all(lengths[window] <= spread * median) \
                and np.all(lengths[window] >= median / spread):
            return float(edges[index]), edges
    raise MeasureError(f"no {cycles} full-swing vcm cycles of like length in the record")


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


def release_time(time, reset, level, after=0.0):
    """First time after `after` at which reset, high before it, falls
    through level; None while reset has not fallen. A reset that never rose
    above level after `after` is an error, not a release."""
    time, (reset,) = _waveform(time, reset)
    high = (time >= after) & (reset > level)
    if not np.any(high):
        raise MeasureError("reset never rose above its level after the ramp")
    falls = crossings(time, reset, level, edge="fall")
    falls = falls[falls >= time[np.argmax(high)]]
    return float(falls[0]) if falls.size else None
