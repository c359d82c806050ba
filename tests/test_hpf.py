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
import spice  # noqa: E402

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
    devices = spice.subcircuit_devices(NETWORK, "small")
    assert hpf.stack_nodes(devices, "a", "b") == ["n1", "n2", "n3"]
    assert hpf.stack_nodes(devices, "b", "a") == ["n3", "n2", "n1"]


def test_switch_and_other_subcircuit_ignored():
    devices = spice.subcircuit_devices(NETWORK, "small")
    assert all(name != "xm1" or nodes[0] == "n1" for name, nodes, _ in devices)
    assert ("xsw", ["a", "vss", "b", "vss"], "sg13_lv_nmos") in devices


def test_branch_in_stack_fails():
    text = NETWORK.replace("xsw  a  vss b  vss sg13_lv_nmos",
                           "xbr  n2 n2 c  c  sg13_lv_pmos")
    devices = spice.subcircuit_devices(text, "small")
    with pytest.raises(measure.MeasureError):
        hpf.stack_nodes(devices, "a", "b")


def test_missing_subcircuit_or_end_fails():
    with pytest.raises(measure.MeasureError):
        spice.subcircuit_devices(NETWORK, "fbnet")
    devices = spice.subcircuit_devices(NETWORK, "small")
    with pytest.raises(measure.MeasureError):
        hpf.stack_nodes(devices, "a", "nowhere")


def test_garbled_instance_fails():
    with pytest.raises(measure.MeasureError):
        spice.subcircuit_devices(".subckt small a b\nxbad\n.ends\n", "small")


# ---------------------------------------------------------------------------
# Start of a run
# ---------------------------------------------------------------------------

CLAMPED = """Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
"""

FALLBACK = """Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_clamped_start_accepted():
    hpf.clamped_start("probe_sump0", CLAMPED)
    hpf.clamped_start("vmid", "Initial Transient Solution\n")


def test_transient_op_start_fails():
    with pytest.raises(spice.SimulationError, match="probe_sump0"):
        hpf.clamped_start("probe_sump0", FALLBACK)
    with pytest.raises(spice.SimulationError):
        hpf.clamped_start("map_sump", FALLBACK.upper())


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


def test_noise_under_floor_converges():
    time, current = plateau(1e-15, 0.0, 0.1, noise=0.02e-15)
    value, converged = hpf.plateau_current(time, current, 0.0, 1.0, 0.05e-15)
    assert converged
    assert value == pytest.approx(1e-15, abs=0.01e-15)


def test_zero_step_current_fails():
    time, current = plateau(30e-15, 0.0, 0.1)
    with pytest.raises(measure.MeasureError):
        hpf.plateau_current(time, current, 0.0, 1.0, 0.0)


def test_window_with_too_few_points_fails():
    with pytest.raises(measure.MeasureError):
        hpf.time_mean([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5, 1.5)


def test_plateau_moves_known_corners():
    moves = hpf.plateau_moves([0.0, 0.01, -0.01], 2.0, 0.002)
    assert moves == [(0.0, 0.0), (2.0, 0.0), (2.002, 0.01), (4.0, 0.01), (4.002, -0.01)]


def test_plateau_moves_lead_holds_first_level():
    moves = hpf.plateau_moves([0.0, 0.01], 2.0, 0.002, lead=1)
    assert moves == [(0.0, 0.0), (4.0, 0.0), (4.002, 0.01)]
    # the lead delays every later edge by the same span
    plain = hpf.plateau_moves([0.05, 0.06, 0.04], 1.0, 0.001)
    led = hpf.plateau_moves([0.05, 0.06, 0.04], 1.0, 0.001, lead=2)
    assert [time + 2.0 for time, _ in plain[1:]] == pytest.approx([time for time, _ in led[1:]])


def test_plateau_moves_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        hpf.plateau_moves([], 1.0, 0.001)
    with pytest.raises(measure.MeasureError):
        hpf.plateau_moves([0.0, 0.01], 1.0, 2.0)
    with pytest.raises(measure.MeasureError):
        hpf.plateau_moves([0.0, 0.01], -1.0, 0.001)


def test_map_levels_both_directions():
    assert hpf.map_levels(0.225) == pytest.approx(
        [0.0, 0.045, 0.09, 0.135, 0.18, 0.225, -0.045, -0.09, -0.135])
    assert hpf.map_levels(-0.25) == pytest.approx(
        [0.0, -0.05, -0.1, -0.15, -0.2, -0.25, 0.05, 0.1, 0.15])
    assert hpf.map_levels(0.2, plateaus=3, behind=0) == pytest.approx([0.0, 0.1, 0.2])


def test_map_levels_without_direction_fails():
    with pytest.raises(measure.MeasureError):
        hpf.map_levels(0.0)
    with pytest.raises(measure.MeasureError):
        hpf.map_levels(0.25, plateaus=1)
    with pytest.raises(measure.MeasureError):
        hpf.map_levels(0.25, behind=-1)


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


# ---------------------------------------------------------------------------
# Gate probes
# ---------------------------------------------------------------------------

PAIR = """
.subckt cpair inp inn vcm o1p o1n vdd vss
xmp1p  mpp  inp  vdd  vdd  sg13_lv_pmos  w=0.22u  l=0.13u
xmp2p  o1p  vcm  mpp  vdd  sg13_lv_pmos  w=0.22u  l=0.13u
xmn1p  mnp  inp  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmp1n  mpn  inn  vdd  vdd  sg13_lv_pmos  w=0.22u  l=0.13u
xcm    o1p  vss  cap_cmim  w=5u  l=5u
.ends cpair
"""


def test_gate_probes_by_port():
    probes = hpf.gate_probes(PAIR)
    assert probes["sump"] == ["@n.xota.xcpair.xmp1p.nsg13_lv_pmos[ige]",
                              "@n.xota.xcpair.xmn1p.nsg13_lv_nmos[ige]"]
    assert probes["sumn"] == ["@n.xota.xcpair.xmp1n.nsg13_lv_pmos[ige]"]


def test_gate_probes_missing_side_fails():
    with pytest.raises(measure.MeasureError):
        hpf.gate_probes(PAIR.replace("xmp1n  mpn  inn", "xmp1n  mpn  vcm"))
    with pytest.raises(measure.MeasureError):
        hpf.gate_probes(NETWORK)


# ---------------------------------------------------------------------------
# Gate current over whole periods
# ---------------------------------------------------------------------------

def oscillating(means, period=1e-3, periods=40, points=200):
    """Square-wave vcm and a current with a large ripple about known means."""
    span = period * periods * len(means)
    time = np.linspace(0.0, span, int(span / period) * points + 1)
    phase = (time / period + 0.3) % 1.0
    vcm = np.where(phase < 0.5, 0.0, 0.5)
    level = np.array(means)[np.minimum((time / (span / len(means))).astype(int),
                                       len(means) - 1)]
    current = level + 1e-12 * np.sin(2 * math.pi * phase) ** 3
    edges = measure.crossings(time, vcm, 0.25)
    return time, current, edges, span / len(means)


def test_window_means_known_values():
    time, current, edges, dwell = oscillating([40e-15, 15e-15])
    windows = [(0.0, dwell), (dwell, 2 * dwell)]
    (first, second), counts = hpf.window_means(time, current, edges, windows, 10)
    assert first == pytest.approx(40e-15, abs=0.5e-15)
    assert second == pytest.approx(15e-15, abs=0.5e-15)
    assert counts == [39, 39]


def test_window_means_stopped_vcm_takes_time_mean():
    time = np.linspace(0.0, 1.0, 1001)
    current = np.where(time < 0.5, 40e-15, 10e-15)
    vcm = np.full(time.size, 0.449)
    means, counts = hpf.window_means(time, current, np.array([]), [(0.5, 1.0)], 5, vcm, 0.045)
    assert means[0] == pytest.approx(10e-15)
    assert counts == [0]
    with pytest.raises(measure.MeasureError):
        hpf.window_means(time, current, np.array([]), [(0.5, 1.0)], 5,
                         0.45 * (time % 0.8 > 0.4), 0.045)


def test_window_means_too_few_periods_fails():
    time, current, edges, dwell = oscillating([40e-15], periods=8)
    with pytest.raises(measure.MeasureError):
        hpf.window_means(time, current, edges, [(0.0, dwell)], 10)
    with pytest.raises(measure.MeasureError):
        hpf.window_means(time, current, edges[:1], [(0.0, dwell)], 1)


def test_line_through_known_slope():
    value, slope = hpf.line_through([0.25, 0.26, 0.24], [40e-15, 30e-15, 50e-15])
    assert value == pytest.approx(40e-15)
    assert slope == pytest.approx(-1e-12)
    with pytest.raises(measure.MeasureError):
        hpf.line_through([0.25, 0.25], [1e-15, 2e-15])
    with pytest.raises(measure.MeasureError):
        hpf.line_through([0.25, 0.26], [1e-15, float("nan")])


def test_change_pct_in_both_orders():
    assert hpf.change_pct([10e-15, 20e-15], [10.5e-15, 19e-15]) == pytest.approx(5.0)
    assert hpf.change_pct([20e-15, 10e-15], [19e-15, 10.5e-15]) == pytest.approx(5.0)
    with pytest.raises(measure.MeasureError):
        hpf.change_pct([0.0], [1e-15])


# ---------------------------------------------------------------------------
# DC point
# ---------------------------------------------------------------------------

def test_dc_point_known_answer_and_sign():
    # 30 fA into the node, 1 Tohm stack, no gate slope: 30 mV up
    assert hpf.dc_point(0.0, 30e-15, 1e12) == pytest.approx(0.03)
    assert hpf.dc_point(0.0, -30e-15, 1e12) == pytest.approx(-0.03)
    # a gate slope of -1 fA/mV doubles the conductance
    assert hpf.dc_point(0.01, 30e-15, 1e12, -1e-12) == pytest.approx(0.025)
    with pytest.raises(measure.MeasureError):
        hpf.dc_point(0.0, 30e-15, 1e12, 2e-12)


def constant(current):
    return lambda voltage: current


def test_map_point_linear_stack():
    levels = np.linspace(0.0, 0.25, 11)
    stack = -levels / 2e12
    # 40 fA through 2 Tohm: 80 mV
    assert hpf.map_point(levels, stack, constant(40e-15)) == pytest.approx(0.08, abs=1e-6)
    # the same map given from the far end
    assert hpf.map_point(levels[::-1], stack[::-1], constant(40e-15)) == pytest.approx(
        0.08, abs=1e-6)
    assert hpf.map_point(-levels, -stack, constant(-40e-15)) == pytest.approx(-0.08, abs=1e-6)


def test_map_point_nearest_root():
    levels = np.linspace(0.0, 0.25, 26)
    stack = -20e-15 * np.sin(levels / 0.05 * math.pi / 2) ** 2
    # crossings at about 33 mV and 167 mV: the node stops at the first
    assert hpf.map_point(levels, stack, constant(15e-15)) == pytest.approx(0.0333, abs=1e-3)


def test_map_point_outside_map_fails():
    levels = np.linspace(0.0, 0.25, 11)
    with pytest.raises(measure.MeasureError):
        hpf.map_point(levels, -levels / 2e12, constant(400e-15))
    with pytest.raises(measure.MeasureError):
        hpf.map_point(levels, np.full(11, float("nan")), constant(40e-15))


def test_gate_model_interpolates_and_decays():
    gate = hpf.gate_model([0.01, 0.0, -0.01], [30e-15, 40e-15, 50e-15])
    assert gate(0.005) == pytest.approx(35e-15)
    # beyond the points: 30 fA falling 1 fA/mV, exponential
    assert gate(0.04) == pytest.approx(30e-15 * math.exp(-1e-12 / 30e-15 * 0.03))
    # below the points it would grow, so it is held
    assert gate(-0.05) == pytest.approx(50e-15)


def test_gate_model_bad_points_fail():
    with pytest.raises(measure.MeasureError):
        hpf.gate_model([0.0], [40e-15])
    with pytest.raises(measure.MeasureError):
        hpf.gate_model([0.0, 0.0], [40e-15, 30e-15])
    with pytest.raises(measure.MeasureError):
        hpf.gate_model([0.0, 0.01], [40e-15, float("inf")])


def test_map_point_with_gate_model():
    levels = np.linspace(0.0, 0.25, 11)
    gate = hpf.gate_model([0.0, 0.01, -0.01], [40e-15, 36e-15, 44e-15])
    level = hpf.map_point(levels, -levels / 2e12, gate)
    assert gate(level) == pytest.approx(level / 2e12, rel=1e-4)
    assert 0.045 < level < 0.055


def test_swing_ratio_in_both_directions():
    assert hpf.swing_ratio(4e12, [2e12, 3e12]) == pytest.approx(2.0)
    assert hpf.swing_ratio(2e12, [4e12, 3e12]) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        hpf.swing_ratio(2e12, [-1e12, 3e12])
