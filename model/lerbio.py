#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lerbio.py   amplifier model from the model bench parameters
# ---------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN         = 1.380649e-23      # J/K
ELEMENTARY_CHARGE = 1.602176634e-19   # C
ZERO_CELSIUS      = 273.15            # K

PICO  = 1e-12
FEMTO = 1e-15
GIGA  = 1e9
MILLI = 1e-3
MICRO = 1e-6

NOISE_BAND     = (1.0, 150.0)   # Hz
THD_AMPLITUDE  = 2e-3           # V, 4 mVpp
RECOVERY_STEP  = 0.3            # V, differential
RECOVERY_BAND  = 10e-3          # V

PARAMETERS = (
    "vdd", "temp_c", "cin_pf", "cf_pf", "cp_pf", "ol_gain_db",
    "err_k2_per_v", "err_k3_per_v2", "rf_p_gohm", "rf_n_gohm",
    "igate_p_fa", "igate_n_fa", "vos_mv", "vmid_mv", "fcl_hz",
    "ota_noise_uvrms", "gain_transistor_db",
)
POSITIVE = ("vdd", "cin_pf", "cf_pf", "rf_p_gohm", "rf_n_gohm", "fcl_hz")
NOT_NEGATIVE = ("cp_pf", "ota_noise_uvrms")

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class ModelError(ValueError):
    """Parameters that the model cannot use."""


# ---------------------------------------------------------------------------
# Gain and bandwidth
# ---------------------------------------------------------------------------

def feedback_factor(cin, cf, cp):
    return cf / (cin + cf + cp)


def input_factor(cin, cf, cp):
    return cin / (cin + cf + cp)


def loop_gain(open_loop_gain, cin, cf, cp):
    return open_loop_gain * feedback_factor(cin, cf, cp)


def closed_loop_gain(open_loop_gain, cin, cf, cp):
    return (cin / cf) / (1.0 + 1.0 / loop_gain(open_loop_gain, cin, cf, cp))


def decibels(ratio):
    return 20.0 * math.log10(ratio)


def from_decibels(level_db):
    return 10.0 ** (level_db / 20.0)


def highpass_corner(rf, cf):
    return 1.0 / (2.0 * math.pi * rf * cf)


def worse_highpass_corner(rf_p, rf_n, cf):
    """The higher of the two sides' corners."""
    return max(highpass_corner(rf_p, cf), highpass_corner(rf_n, cf))


def unity_gain_frequency(closed_loop_bandwidth, beta):
    return closed_loop_bandwidth / beta


def lowpass_corner(unity_frequency, beta):
    return unity_frequency * beta


def frequency_response(frequency, gain, rf, cf, lowpass):
    """Complex closed-loop gain at frequency (scalar or array, Hz)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    highpass = s * rf * cf / (1.0 + s * rf * cf)
    return gain * highpass / (1.0 + s / (2.0 * np.pi * lowpass))


# ---------------------------------------------------------------------------
# Output offset
# ---------------------------------------------------------------------------

def output_offset(vdd, vmid, input_offset, gate_current_p, gate_current_n, rf_p, rf_n):
    """out - vdd/2, with gate currents positive when they leave sump and sumn."""
    return (vmid - vdd / 2.0) - input_offset - gate_current_p * rf_p + gate_current_n * rf_n


# ---------------------------------------------------------------------------
# Input-referred noise
# ---------------------------------------------------------------------------

def ota_noise(summing_node_noise, cin, cf, cp):
    return summing_node_noise / input_factor(cin, cf, cp)


def thermal_current_density(rf, temperature):
    return 4.0 * BOLTZMANN * temperature / rf


def shot_current_density(gate_current):
    return 2.0 * ELEMENTARY_CHARGE * abs(gate_current)


def current_noise(density, cin, low, high):
    """Rms input voltage of a white current density into a summing node.

    The integrand is density / (2 pi f Cin)^2 from low to high.
    """
    return math.sqrt(density / (2.0 * math.pi * cin) ** 2 * (1.0 / low - 1.0 / high))


def input_noise(summing_node_noise, rf_p, rf_n, gate_current_p, gate_current_n,
                cin, cf, cp, temperature, low, high):
    terms = [ota_noise(summing_node_noise, cin, cf, cp)]
    for rf in (rf_p, rf_n):
        terms.append(current_noise(thermal_current_density(rf, temperature), cin, low, high))
    for gate_current in (gate_current_p, gate_current_n):
        terms.append(current_noise(shot_current_density(gate_current), cin, low, high))
    return math.sqrt(sum(term ** 2 for term in terms))


# ---------------------------------------------------------------------------
# Harmonic distortion
# ---------------------------------------------------------------------------

def input_series(open_loop_gain, k2, k3, cin, cf, cp):
    """b1, b2, b3 of x = b1 out + b2 out^2 + b3 out^3."""
    alpha = input_factor(cin, cf, cp)
    beta = feedback_factor(cin, cf, cp)
    return (beta + 1.0 / open_loop_gain) / alpha, k2 / alpha, k3 / alpha


def inverse_series(b1, b2, b3):
    """c1, c2, c3 of out = c1 x + c2 x^2 + c3 x^3."""
    return 1.0 / b1, -b2 / b1 ** 3, (2.0 * b2 ** 2 - b1 * b3) / b1 ** 5


def harmonics(c1, c2, c3, amplitude):
    """HD2 and HD3 as ratios to the fundamental, for a sine of the given amplitude."""
    second = abs(c2) * amplitude / (2.0 * abs(c1))
    third = abs(c3) * amplitude ** 2 / (4.0 * abs(c1))
    return second, third


def total_harmonic_distortion(c1, c2, c3, amplitude):
    return math.hypot(*harmonics(c1, c2, c3, amplitude))


def distortion_curve(c1, c2, c3, amplitudes):
    """THD ratio at each amplitude, for the datasheet curve."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    second, third = harmonics(c1, c2, c3, amplitudes)
    return np.hypot(second, third)


# ---------------------------------------------------------------------------
# Recovery from an electrode step
# ---------------------------------------------------------------------------

def recovery_time(step, gain, rf, cf, vdd, idle, band):
    """Time for out to come back within band of idle after an input step."""
    if not 0.0 < idle < vdd:
        raise ModelError(f"idle output {idle:.4g} V lies outside the rails 0 to {vdd:.4g} V")
    time_constant = rf * cf
    jump = abs(gain * step)
    rail = vdd if gain * step > 0 else 0.0
    headroom = abs(rail - idle)
    if jump <= band or headroom <= band:
        return 0.0
    if jump <= headroom:
        return time_constant * math.log(jump / band)

    # To first order the charge on Cf decays as exp(-t / (Rf Cf)) also while out sits on the rail.
    off_rail = time_constant * math.log(jump / headroom)
    return off_rail + time_constant * math.log(headroom / band)


# ---------------------------------------------------------------------------
# Bench parameters
# ---------------------------------------------------------------------------

def check_parameters(values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"missing parameter {', '.join(missing)}")
    for name in PARAMETERS:
        if not math.isfinite(values[name]):
            raise ModelError(f"{name} is not finite ({values[name]})")
    for name in POSITIVE:
        if values[name] <= 0:
            raise ModelError(f"{name} must be positive ({values[name]})")
    for name in NOT_NEGATIVE:
        if values[name] < 0:
            raise ModelError(f"{name} must not be negative ({values[name]})")
    if values["temp_c"] + ZERO_CELSIUS <= 0:
        raise ModelError(f"temp_c lies below absolute zero ({values['temp_c']})")


def read_parameters(text):
    """Parameters in the bench's units from the 'name = value' lines of a log."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) not in PARAMETERS:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"line {number}: {name} = {word!r} is not a number") from None
        if name in values and values[name] != value:
            raise ModelError(f"line {number}: {name} given twice ({values[name]} and {value})")
        values[name] = value
    check_parameters(values)
    return values


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def predict(parameters):
    check_parameters(parameters)
    vdd = parameters["vdd"]
    temperature = parameters["temp_c"] + ZERO_CELSIUS
    cin = parameters["cin_pf"] * PICO
    cf = parameters["cf_pf"] * PICO
    cp = parameters["cp_pf"] * PICO
    open_loop_gain = from_decibels(parameters["ol_gain_db"])
    rf_p = parameters["rf_p_gohm"] * GIGA
    rf_n = parameters["rf_n_gohm"] * GIGA
    gate_current_p = parameters["igate_p_fa"] * FEMTO
    gate_current_n = parameters["igate_n_fa"] * FEMTO
    input_offset = parameters["vos_mv"] * MILLI
    vmid = parameters["vmid_mv"] * MILLI
    summing_node_noise = parameters["ota_noise_uvrms"] * MICRO

    # Gain and corners
    gain = closed_loop_gain(open_loop_gain, cin, cf, cp)
    gain_db = decibels(gain)
    beta = feedback_factor(cin, cf, cp)
    unity_frequency = unity_gain_frequency(parameters["fcl_hz"], beta)

    # Offset and noise
    offset = output_offset(vdd, vmid, input_offset, gate_current_p, gate_current_n, rf_p, rf_n)
    noise = input_noise(summing_node_noise, rf_p, rf_n, gate_current_p, gate_current_n,
                        cin, cf, cp, temperature, *NOISE_BAND)

    # The static series holds at 40 Hz, which lies in the midband.
    series = inverse_series(*input_series(open_loop_gain, parameters["err_k2_per_v"],
                                          parameters["err_k3_per_v2"], cin, cf, cp))

    # Recovery on the slower side, because out settles only when both have.
    recovery = recovery_time(RECOVERY_STEP, gain, max(rf_p, rf_n), cf, vdd,
                             vdd / 2.0 + offset, RECOVERY_BAND)

    return {
        "gain_db":       gain_db,
        "gain_error_db": abs(gain_db - parameters["gain_transistor_db"]),
        "fhp_hz":        worse_highpass_corner(rf_p, rf_n, cf),
        "flp_hz":        lowpass_corner(unity_frequency, beta),
        "offset_mv":     offset / MILLI,
        "noise_uvrms":   noise / MICRO,
        "thd_pct":       100.0 * total_harmonic_distortion(*series, THD_AMPLITUDE),
        "recovery_s":    recovery,
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def report(path, parameters, figures):
    width = max(len(name) for name in list(parameters) + list(figures))
    lines = [f"--- {path}", "parameters"]
    lines += [f"  {name:<{width}} = {value:.6g}" for name, value in parameters.items()]
    lines.append("figures")
    lines += [f"  {name:<{width}} = {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines)


def main(arguments):
    if not arguments:
        print("usage: lerbio.py LOG [LOG ...]", file=sys.stderr)
        return 2
    reports = []
    for argument in arguments:
        try:
            parameters = read_parameters(Path(argument).read_text())
            reports.append(report(argument, parameters, predict(parameters)))
        except (OSError, UnicodeDecodeError) as error:
            print(f"lerbio: cannot read {argument}: {error}", file=sys.stderr)
            return 1
        except ModelError as error:
            print(f"lerbio: {argument}: {error}", file=sys.stderr)
            return 1
    print("\n\n".join(reports))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
