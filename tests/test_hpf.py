# ---------------------------------------------------------------------------
# test_hpf.py   known answers for the hpf bench arithmetic
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import hpf  # noqa: E402
import measure  # noqa: E402

NETWORK = """
.subckt small a b c vdd vss
xc1  a  c  cap_cmim w=5u l=5u
xm1  n1 n1 a  a  sg13_lv_pmos w=0.15u l=40u   $ first of the chain
xm2  n1 n1 n2 n2 sg13_lv_pmos w=0.15u l=40u
xm3  n3 n3 n2 n2 sg13_lv_pmos w=0.15u l=40u
xm4  n3 n3 b  b  sg13_lv_pmos w=0.15u l=40u
xsw  a  vss b  vss sg13_lv_nmos w=0.15u l=1u
xmid b  b  vdd vdd sg13_lv_pmos w=8u l=2u
.ends
.subckt other a b
xm1 a a b b sg13_lv_pmos w=1u l=1u
.ends
"""


# ---------------------------------------------------------------------------
# Stack search
# ---------------------------------------------------------------------------

def test_stack_found_in_order_both_ways():
    devices = hpf.subcircuit_devices(NETWORK, "small")
    assert hpf.stack_nodes(devices, "a", "b") == ["n1", "n2", "n3"]
    assert hpf.stack_nodes(devices, "b", "a") == ["n3", "n2", "n1"]


def test_switch_and_other_subcircuit_ignored():
    devices = hpf.subcircuit_devices(NETWORK, "small")
    assert all(name != "xm1" or nodes[0] == "n1" for name, nodes, _ in devices)
    assert ("xsw", ["a", "vss", "b", "vss"], "sg13_lv_nmos") in devices


def test_branch_in_stack_fails():
    text = NETWORK.replace("xsw  a  vss b  vss sg13_lv_nmos",
                           "xbr  n2 n2 c  c  sg13_lv_pmos")
    devices = hpf.subcircuit_devices(text, "small")
    with pytest.raises(measure.MeasureError):
        hpf.stack_nodes(devices, "a", "b")


def test_missing_subcircuit_or_end_fails():
    with pytest.raises(measure.MeasureError):
        hpf.subcircuit_devices(NETWORK, "fbnet")
    devices = hpf.subcircuit_devices(NETWORK, "small")
    with pytest.raises(measure.MeasureError):
        hpf.stack_nodes(devices, "a", "nowhere")


def test_garbled_instance_fails():
    with pytest.raises(measure.MeasureError):
        hpf.subcircuit_devices(".subckt small a b\nxbad\n.ends\n", "small")


# ---------------------------------------------------------------------------
# Convergence
# ---------------------------------------------------------------------------

def plateau(final, start_error, tau, span=1.0, points=2001, noise=0.0):
    time = np.linspace(0.0, span, points)
    rng = np.random.default_rng(1)
    return time, final + start_error * np.exp(-time / tau) + noise * rng.standard_normal(points)


def test_settled_plateau_converges():
    time, current = plateau(30e-15, 5e-15, 0.02)
    value, converged = hpf.plateau_current(time, current, 0.0, 1.0, 5e-15)
    assert converged
    assert value == pytest.approx(30e-15, rel=1e-6)


def test_drifting_plateau_does_not_converge():
    time, current = plateau(30e-15, 5e-15, 0.5)
    _, converged = hpf.plateau_current(time, current, 0.0, 1.0, 5e-15)
    assert not converged


def test_noisy_plateau_does_not_converge():
    time, current = plateau(30e-15, 0.0, 0.1, noise=5e-15)
    _, converged = hpf.plateau_current(time, current, 0.0, 1.0, 5e-15)
    assert not converged


def test_zero_step_current_fails():
    time, current = plateau(30e-15, 0.0, 0.1)
    with pytest.raises(measure.MeasureError):
        hpf.plateau_current(time, current, 0.0, 1.0, 0.0)


def test_window_with_too_few_points_fails():
    with pytest.raises(measure.MeasureError):
        hpf.time_mean([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5, 1.5)


def test_settle_time_of_exponential():
    time = np.linspace(0.0, 2.0, 40001)
    signal = np.where(time < 1.0, 0.0, 1.0 - np.exp(-(time - 1.0) / 0.02))
    settled = hpf.settle_time(time, signal, 1.0, 2.0)
    assert settled == pytest.approx(0.02 * math.log(20.0), abs=0.025)


# ---------------------------------------------------------------------------
# Rf, DC point and corner
# ---------------------------------------------------------------------------

def test_resistance_known_answer_and_sign():
    # 1 fA at +10 mV and 3 fA at -10 mV: 20 mV over 2 fA
    assert hpf.resistance(1e-15, 3e-15) == pytest.approx(1e13)
    with pytest.raises(measure.MeasureError):
        hpf.resistance(3e-15, 1e-15)


def test_dc_offset_on_secant():
    # 30 fA at the return level, 10 fA at 60 mV: zero at 90 mV
    assert hpf.dc_offset(0.06, 30e-15, 10e-15) == pytest.approx(0.09)
    assert hpf.dc_offset(-0.06, -30e-15, -10e-15) == pytest.approx(-0.09)
    with pytest.raises(measure.MeasureError):
        hpf.dc_offset(0.06, 30e-15, 40e-15)


def test_corner_frequency_known_answer():
    assert hpf.corner_frequency(1e12, 1e-12) == pytest.approx(1.0 / (2.0 * math.pi))
    with pytest.raises(measure.MeasureError):
        hpf.corner_frequency(-1e12, 1e-12)


def test_worse_side_in_both_orders():
    low = {"fhp": 0.2}
    high = {"fhp": 0.9}
    assert hpf.worse_side({"sump": low, "sumn": high}) == "sumn"
    assert hpf.worse_side({"sump": high, "sumn": low}) == "sump"
    with pytest.raises(measure.MeasureError):
        hpf.worse_side({})
