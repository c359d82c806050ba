# ---------------------------------------------------------------------------
# test_model.py   known answers for the amplifier model
# ---------------------------------------------------------------------------

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, optimize

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "lerbio.py"

# Load by path under a name of its own, because test_layout_rules.py imports
# layout/lerbio.py as lerbio in the same session.
_spec = importlib.util.spec_from_file_location("lerbio_model", SCRIPT)
model = importlib.util.module_from_spec(_spec)
sys.modules["lerbio_model"] = model
_spec.loader.exec_module(model)

CIN, CF, CP = 20e-12, 1e-12, 1e-12
KT_300 = 1.380649e-23 * 300.0
Q = 1.602176634e-19

LOG = """step0: 40 periods, 12.3 CPU s
vdd                = 0.5
temp_c             = 27
cin_pf             = 20
cf_pf              = 1
cp_pf              = 1
ol_gain_db         = 60
err_k2_per_v       = 0.02
err_k3_per_v2      = -0.5
rf_p_gohm          = 30000
rf_n_gohm          = 10000
igate_p_fa         = 0
igate_n_fa         = 0
vos_mv             = 0
vmid_mv            = 250
fcl_hz             = 6560
ota_noise_uvrms    = 300
gain_transistor_db = 25.87
step1: 52 periods, 20.1 CPU s
cpu_s = 32.4
"""


def parameters(**changes):
    values = model.read_parameters(LOG)
    values.update(changes)
    return values


# ---------------------------------------------------------------------------
# Gain and bandwidth
# ---------------------------------------------------------------------------

def test_feedback_factor_and_loop_gain():
    assert model.feedback_factor(CIN, CF, CP) == pytest.approx(1 / 22)
    assert model.input_factor(CIN, CF, CP) == pytest.approx(20 / 22)
    assert model.loop_gain(1000, CIN, CF, CP) == pytest.approx(1000 / 22)


def test_closed_loop_gain_by_hand():
    gain = model.closed_loop_gain(1000, CIN, CF, CP)
    assert gain == pytest.approx(20 / 1.022, rel=1e-12)
    assert model.decibels(gain) == pytest.approx(25.8316, abs=1e-4)
    assert model.decibels(model.closed_loop_gain(1e12, CIN, CF, 0.0)) == pytest.approx(26.0206, abs=1e-4)
    assert model.from_decibels(60) == pytest.approx(1000)


def test_highpass_corner():
    assert model.highpass_corner(1e13, 1e-12) == pytest.approx(0.0159155, rel=1e-5)


@pytest.mark.parametrize("rf_p, rf_n", [(1e13, 4e13), (4e13, 1e13)])
def test_worse_highpass_corner_is_the_lower_rf(rf_p, rf_n):
    assert model.worse_highpass_corner(rf_p, rf_n, 1e-12) == pytest.approx(0.0159155, rel=1e-5)


def test_lowpass_corner_from_the_closed_loop_bandwidth():
    beta = model.feedback_factor(CIN, CF, CP)
    unity_frequency = model.unity_gain_frequency(6560.0, beta)
    assert unity_frequency == pytest.approx(6560.0 * 22)
    assert model.lowpass_corner(unity_frequency, beta) == pytest.approx(6560.0)


def test_frequency_response_corners():
    gain, rf, cf, lowpass = 20.0, 1e13, 1e-12, 6560.0
    highpass = model.highpass_corner(rf, cf)
    midband = model.frequency_response(math.sqrt(highpass * lowpass), gain, rf, cf, lowpass)
    assert abs(midband) == pytest.approx(gain, rel=1e-4)
    at_highpass = model.frequency_response(highpass, gain, rf, cf, lowpass)
    assert abs(at_highpass) == pytest.approx(gain / math.sqrt(2), rel=1e-4)
    assert np.angle(at_highpass, deg=True) == pytest.approx(45.0, abs=0.01)
    at_lowpass = model.frequency_response(lowpass, gain, rf, cf, lowpass)
    assert abs(at_lowpass) == pytest.approx(gain / math.sqrt(2), rel=1e-4)
    assert np.angle(at_lowpass, deg=True) == pytest.approx(-45.0, abs=0.01)
    curve = model.frequency_response([1.0, 10.0, 100.0], gain, rf, cf, lowpass)
    assert curve.shape == (3,)


# ---------------------------------------------------------------------------
# Output offset
# ---------------------------------------------------------------------------

def test_offset_from_each_gate_current_and_its_sign():
    arguments = dict(vdd=0.5, vmid=0.25, input_offset=0.0, rf_p=1e13, rf_n=2e13)
    assert model.output_offset(**arguments, gate_current_p=0.0, gate_current_n=0.0) == 0.0
    assert model.output_offset(**arguments, gate_current_p=1e-15,
                               gate_current_n=0.0) == pytest.approx(-10e-3)
    assert model.output_offset(**arguments, gate_current_p=0.0,
                               gate_current_n=1e-15) == pytest.approx(20e-3)
    assert model.output_offset(**arguments, gate_current_p=-1e-15,
                               gate_current_n=-1e-15) == pytest.approx(-10e-3)


def test_offset_from_vmid_and_input_offset():
    arguments = dict(gate_current_p=0.0, gate_current_n=0.0, rf_p=1e13, rf_n=1e13)
    assert model.output_offset(0.5, 0.26, 0.0, **arguments) == pytest.approx(10e-3)
    assert model.output_offset(0.5, 0.25, 5e-3, **arguments) == pytest.approx(-5e-3)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_current_densities():
    assert model.thermal_current_density(1e13, 300.0) == pytest.approx(4 * KT_300 / 1e13)
    assert model.shot_current_density(10e-15) == pytest.approx(2 * Q * 10e-15)
    assert model.shot_current_density(-10e-15) == model.shot_current_density(10e-15)


def test_current_noise_against_the_integral():
    density = 4 * KT_300 / 1e13
    by_hand = math.sqrt(density / (2 * math.pi * CIN) ** 2 * (1 - 1 / 150))
    numeric, _ = integrate.quad(lambda f: density / (2 * math.pi * f * CIN) ** 2, 1.0, 150.0,
                                epsabs=0.0)
    assert model.current_noise(density, CIN, 1.0, 150.0) == pytest.approx(by_hand, rel=1e-12)
    assert model.current_noise(density, CIN, 1.0, 150.0) == pytest.approx(math.sqrt(numeric), rel=1e-8)
    assert by_hand == pytest.approx(0.3228e-6, rel=1e-3)


def test_ota_noise_referred_by_the_capacitor_ratio():
    assert model.ota_noise(10e-6, CIN, CF, CP) == pytest.approx(11e-6)


def test_input_noise_sums_in_quadrature():
    rf_p, rf_n, gate_p, gate_n = 1e13, 3e13, 5e-15, -20e-15
    terms = [11e-6]
    for density in (4 * KT_300 / rf_p, 4 * KT_300 / rf_n, 2 * Q * 5e-15, 2 * Q * 20e-15):
        terms.append(math.sqrt(density / (2 * math.pi * CIN) ** 2 * (1 - 1 / 150)))
    total = model.input_noise(10e-6, rf_p, rf_n, gate_p, gate_n, CIN, CF, CP, 300.0, 1.0, 150.0)
    assert total == pytest.approx(math.sqrt(sum(term ** 2 for term in terms)), rel=1e-12)
    assert model.input_noise(0.0, 1e13, 1e13, 0.0, 0.0, CIN, CF, CP, 300.0, 1.0, 150.0) \
        == pytest.approx(math.sqrt(2) * 0.3228e-6, rel=1e-3)


# ---------------------------------------------------------------------------
# Harmonics
# ---------------------------------------------------------------------------

def test_series_by_hand():
    b1, b2, b3 = model.input_series(1000, 0.02, -0.5, CIN, CF, CP)
    assert (b1, b2, b3) == pytest.approx((0.0511, 0.022, -0.55))
    c1, c2, c3 = model.inverse_series(b1, b2, b3)
    assert c1 == pytest.approx(model.closed_loop_gain(1000, CIN, CF, CP))
    assert c2 == pytest.approx(-0.022 / 0.0511 ** 3)
    assert c3 == pytest.approx((2 * 0.022 ** 2 + 0.0511 * 0.55) / 0.0511 ** 5)

    # composition returns x to third order
    x = 1e-4
    out = c1 * x + c2 * x ** 2 + c3 * x ** 3
    assert b1 * out + b2 * out ** 2 + b3 * out ** 3 == pytest.approx(x, rel=1e-5)


@pytest.mark.parametrize("k2, k3, amplitude", [(0.02, -0.5, 0.5e-3), (-0.02, 0.8, 0.5e-3),
                                               (0.1, 0.9, 0.5e-3)])
def test_harmonics_against_the_spectrum(k2, k3, amplitude):
    b1, b2, b3 = model.input_series(1000, k2, k3, CIN, CF, CP)
    x = amplitude * np.sin(2 * np.pi * np.arange(64) / 64)
    out = optimize.newton(lambda y: b1 * y + b2 * y ** 2 + b3 * y ** 3 - x, x / b1,
                          fprime=lambda y: b1 + 2 * b2 * y + 3 * b3 * y ** 2, tol=1e-15)
    spectrum = np.abs(np.fft.rfft(out))
    second, third = model.harmonics(*model.inverse_series(b1, b2, b3), amplitude)
    assert second == pytest.approx(spectrum[2] / spectrum[1], rel=0.02)
    assert third == pytest.approx(spectrum[3] / spectrum[1], rel=0.02)


def test_distortion_curve():
    series = model.inverse_series(*model.input_series(1000, 0.02, -0.5, CIN, CF, CP))
    amplitudes = [0.5e-3, 1e-3, 2e-3]
    curve = model.distortion_curve(*series, amplitudes)
    assert curve == pytest.approx([model.total_harmonic_distortion(*series, amplitude)
                                   for amplitude in amplitudes])
    second, third = model.harmonics(*series, 2e-3)
    assert curve[-1] == pytest.approx(math.hypot(second, third))
    assert curve[-1] == pytest.approx(0.009438, rel=1e-3)
    assert np.all(np.diff(curve) > 0)


# ---------------------------------------------------------------------------
# Recovery
# ---------------------------------------------------------------------------

def test_recovery_without_clipping():
    time = model.recovery_time(10e-3, 20.0, 1e13, 1e-12, 0.5, 0.25, 10e-3)
    assert time == pytest.approx(10.0 * math.log(20.0))
    assert model.recovery_time(-10e-3, 20.0, 1e13, 1e-12, 0.5, 0.25, 10e-3) == pytest.approx(time)
    assert model.recovery_time(0.4e-3, 20.0, 1e13, 1e-12, 0.5, 0.25, 10e-3) == 0.0


@pytest.mark.parametrize("step, idle", [(0.3, 0.2), (0.3, 0.3), (-0.3, 0.2), (-0.3, 0.3)])
def test_recovery_from_the_rail(step, idle):
    time = model.recovery_time(step, 20.0, 1e13, 1e-12, 0.5, idle, 10e-3)
    headroom = 0.5 - idle if step > 0 else idle
    assert time == pytest.approx(10.0 * (math.log(6.0 / headroom) + math.log(headroom / 10e-3)))
    assert time == pytest.approx(10.0 * math.log(600.0))


def test_recovery_refuses_an_idle_level_off_the_rails():
    with pytest.raises(model.ModelError):
        model.recovery_time(0.3, 20.0, 1e13, 1e-12, 0.5, 0.6, 10e-3)


# ---------------------------------------------------------------------------
# Bench parameters
# ---------------------------------------------------------------------------

def test_read_parameters_skips_other_lines():
    values = model.read_parameters(LOG)
    assert set(values) == set(model.PARAMETERS)
    assert values["cin_pf"] == 20.0 and values["err_k3_per_v2"] == -0.5
    assert all(isinstance(value, float) for value in values.values())


def test_read_parameters_missing_name_fails():
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("fcl_hz"))
    with pytest.raises(model.ModelError, match="fcl_hz"):
        model.read_parameters(text)


@pytest.mark.parametrize("line", ["cin_pf = abc", "cin_pf =", "cin_pf = 20 pF",
                                  "cin_pf = nan", "cin_pf = inf", "cin_pf = -20"])
def test_read_parameters_bad_value_fails(line):
    with pytest.raises(model.ModelError, match="cin_pf"):
        model.read_parameters(LOG.replace("cin_pf             = 20", line))


def test_read_parameters_conflicting_repeat_fails():
    assert model.read_parameters(LOG + "cin_pf = 20.0\n")["cin_pf"] == 20.0
    with pytest.raises(model.ModelError, match="twice"):
        model.read_parameters(LOG + "cin_pf = 21\n")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_predict_by_hand():
    figures = model.predict(parameters())
    assert figures["gain_db"] == pytest.approx(25.8316, abs=1e-4)
    assert figures["gain_error_db"] == pytest.approx(0.0384, abs=1e-4)
    assert figures["fhp_hz"] == pytest.approx(0.0159155, rel=1e-5)
    assert figures["flp_hz"] == pytest.approx(6560.0)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-12)
    assert figures["thd_pct"] == pytest.approx(0.9438, rel=1e-3)
    assert figures["recovery_s"] == pytest.approx(30.0 * math.log(0.3 * 20 / 1.022 / 10e-3))

    kt = 1.380649e-23 * 300.15
    thermal = [4 * kt / rf / (2 * math.pi * CIN) ** 2 * (1 - 1 / 150) for rf in (1e13, 3e13)]
    noise = math.sqrt((330e-6) ** 2 + sum(thermal))
    assert figures["noise_uvrms"] == pytest.approx(noise * 1e6, rel=1e-9)


def test_predict_takes_the_worse_side_in_both_orders():
    swapped = model.predict(parameters(rf_p_gohm=10000.0, rf_n_gohm=30000.0))
    figures = model.predict(parameters())
    for name in ("fhp_hz", "recovery_s", "noise_uvrms"):
        assert swapped[name] == pytest.approx(figures[name])


def test_predict_offset_sign():
    assert model.predict(parameters(igate_p_fa=1.0))["offset_mv"] == pytest.approx(-30.0)
    assert model.predict(parameters(igate_n_fa=1.0))["offset_mv"] == pytest.approx(10.0)
    assert model.predict(parameters(vos_mv=2.0, vmid_mv=253.0))["offset_mv"] == pytest.approx(1.0)


def test_predict_refuses_an_idle_output_off_the_rails():
    with pytest.raises(model.ModelError, match="rails"):
        model.predict(parameters(igate_n_fa=30.0))


def test_predict_refuses_missing_parameters():
    values = parameters()
    del values["vdd"]
    with pytest.raises(model.ModelError, match="vdd"):
        model.predict(values)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_line_prints_parameters_and_figures(tmp_path):
    path = tmp_path / "tt.log"
    path.write_text(LOG)
    result = run(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == f"--- {path}"
    pairs = [line for line in lines if " = " in line]
    assert len({line.index("=") for line in pairs}) == 1
    printed = model.read_parameters(result.stdout)
    assert printed == pytest.approx(model.read_parameters(LOG))
    figures = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in pairs}
    assert figures["gain_db"] == pytest.approx(25.8316, abs=1e-4)


def test_command_line_missing_file_exits_1(tmp_path):
    result = run(tmp_path / "absent.log")
    assert result.returncode == 1
    assert "absent.log" in result.stderr and result.stdout == ""


def test_command_line_garbled_log_exits_1(tmp_path):
    path = tmp_path / "bad.log"
    path.write_text(LOG.replace("cin_pf             = 20", "cin_pf = abc"))
    result = run(path)
    assert result.returncode == 1
    assert "cin_pf" in result.stderr


def test_imports_as_a_package_module():
    result = subprocess.run([sys.executable, "-c", "import model.lerbio"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
