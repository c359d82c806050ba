# ---------------------------------------------------------------------------
# test_routes.py   known answers for the netlist steps of layout/routes.py
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import routes  # noqa: E402


def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(tokens):
    return dict(token.split("=", 1) for token in tokens[6:])


UNITS = """* cell
.subckt cell a b vdd vss
X0 a b vss vss sg13_lv_nmos ad=60f pd=0.8u as=40f ps=0.6u w=0.3u l=0.13u
X1 vss b a vss sg13_lv_nmos ad=20f pd=0.4u as=100f ps=1.2u w=0.3u l=0.13u
X2 a b vss vss sg13_lv_nmos ad=60f pd=0.8u as=40f ps=0.6u w=0.6u l=0.13u
X3 a vdd vss vss sg13_lv_nmos ad=60f pd=0.8u as=40f ps=0.6u w=0.3u l=0.13u
X4 a b cap_cmim l=5u w=5u
Cw0 a b 1.5e-15
.ends cell
"""


def test_parallel_units_become_one_device_with_m():
    lines = device_lines(routes.merge_units(UNITS))
    merged = [tokens for tokens in lines if tokens[0] == "X0"]
    assert len(merged) == 1
    assert params(merged[0])["m"] == "2"
    # X2 differs in width and X3 in its gate, so both stay apart; the MIM is kept
    assert [tokens[0] for tokens in lines] == ["X0", "X2", "X3", "X4"]


def test_diffusion_is_the_mean_of_the_units_in_the_first_orientation():
    merged = device_lines(routes.merge_units(UNITS))[0]
    values = params(merged)
    # X1 runs from vss to a: its source side (100f) is the drain side of X0
    assert float(values["ad"]) == pytest.approx((60e-15 + 100e-15) / 2)
    assert float(values["as"]) == pytest.approx((40e-15 + 20e-15) / 2)
    assert float(values["pd"]) == pytest.approx((0.8e-6 + 1.2e-6) / 2)
    assert float(values["ps"]) == pytest.approx((0.6e-6 + 0.4e-6) / 2)


def test_a_lone_device_keeps_no_multiplier_and_lines_stay_in_order():
    text = routes.merge_units(UNITS)
    assert "m=" not in " ".join(device_lines(text)[1])
    assert text.index("Cw0") > text.index("X4")
    assert text.rstrip().endswith(".ends cell")


def test_a_device_that_already_has_m_is_refused():
    with pytest.raises(routes.RouteError):
        routes.merge_units(UNITS.replace("w=0.6u l=0.13u", "w=0.6u l=0.13u m=2"))


def test_a_device_without_its_diffusion_is_refused():
    with pytest.raises(routes.RouteError):
        routes.merge_units(UNITS.replace("ad=60f pd=0.8u as=40f ps=0.6u w=0.6u", "w=0.6u"))


def test_scale_suffixes():
    assert routes.si("57f") == pytest.approx(57e-15)
    assert routes.si("0.68u") == pytest.approx(0.68e-6)
    assert routes.si("1.5e-13") == pytest.approx(1.5e-13)
    with pytest.raises(ValueError):
        routes.si("x")
