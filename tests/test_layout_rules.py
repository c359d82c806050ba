# ---------------------------------------------------------------------------
# test_layout_rules.py   own LU.b and wide-line space measurements
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
gdstk = pytest.importorskip("gdstk")
import lerbio  # noqa: E402


def box(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def test_latchup_distance_of_a_known_layout():
    distance, where = lerbio.latchup_distance([box(0, 0, 1, 1)], [box(6, 0, 7, 1)])
    assert distance == pytest.approx(6.0, abs=0.01)
    assert where[0] == pytest.approx(0.0)


def test_latchup_takes_the_farther_area_in_either_order():
    near, far = box(10, 0, 11, 1), box(-14, 0, -13, 1)
    tie = [box(12, 0, 13, 1)]
    for areas in ([near, far], [far, near]):
        distance, where = lerbio.latchup_distance(areas, tie)
        assert distance == pytest.approx(26.0, abs=0.01)
        assert where[0] == pytest.approx(-14.0)


def test_latchup_uses_the_nearest_tie_in_either_order():
    area = [box(0, 0, 1, 1)]
    for ties in ([box(4, 0, 5, 1), box(-9, 0, -8, 1)], [box(-9, 0, -8, 1), box(4, 0, 5, 1)]):
        distance, _ = lerbio.latchup_distance(area, ties)
        assert distance == pytest.approx(4.0, abs=0.01)


def test_latchup_reads_the_middle_of_a_long_area():
    # the farthest point lies midway between two ties, not at a corner
    distance, where = lerbio.latchup_distance([box(0, 0, 60, 0.3)], [box(-1, 0, 0, 0.3),
                                                                    box(60, 0, 61, 0.3)])
    assert distance == pytest.approx(30.0, abs=0.05)
    assert where[0] == pytest.approx(30.0, abs=0.05)


def test_latchup_violation_is_reported(tmp_path):
    cell = gdstk.Cell("far")
    cell.add(gdstk.rectangle((0, 0), (1, 0.3), layer=1))
    cell.add(gdstk.rectangle((30, 0), (31, 0.8), layer=1))
    cell.add(gdstk.rectangle((29.9, -0.1), (31.1, 0.9), layer=14))
    lines, clean = lerbio.rule_figures(cell)
    assert not clean
    assert "30.00 um" in lines[0]


def test_latchup_without_any_tie_is_infinite():
    distance, _ = lerbio.latchup_distance([box(0, 0, 1, 1)], [])
    assert math.isinf(distance)


@pytest.mark.parametrize("areas", [[], None, [[(0, 0), (1, 1)]], [[(0, 0), (1, float("nan")),
                                                                     (2, 0)]],
                                   [["a", "b", "c"]]])
def test_latchup_refuses_empty_or_garbled_shapes(areas):
    with pytest.raises(lerbio.RuleInputError):
        lerbio.latchup_distance(areas, [box(0, 0, 1, 1)])


# ---------------------------------------------------------------------------
# Wide-line spaces
# ---------------------------------------------------------------------------

def test_wide_space_of_a_known_pair():
    wide, other = box(0, 0, 5, 0.5), box(0, 0.8, 5, 1.0)
    space, where = lerbio.wide_space([wide, other], 0.39, 1.0)
    assert space == pytest.approx(0.3)
    assert where[1] == pytest.approx(0.65)


def test_wide_space_picks_the_closer_neighbour_in_either_order():
    wide = box(0, 0, 5, 0.5)
    above, below = box(0, 0.9, 5, 1.1), box(0, -0.45, 5, -0.25)
    for shapes in ([wide, above, below], [below, above, wide]):
        space, where = lerbio.wide_space(shapes, 0.39, 1.0)
        assert space == pytest.approx(0.25)
        assert where[1] == pytest.approx(-0.125)


def test_wide_space_violation_is_reported():
    cell = gdstk.Cell("tight")
    cell.add(gdstk.rectangle((0, 0), (5, 0.5), layer=10))
    cell.add(gdstk.rectangle((0, 0.72), (5, 0.92), layer=10))
    cell.add(gdstk.rectangle((-1, 0), (0, 1), layer=1))
    cell.add(gdstk.rectangle((-1.1, -0.1), (0.1, 1.1), layer=14))
    cell.add(gdstk.rectangle((1, -2), (2, -1), layer=1))
    lines, clean = lerbio.rule_figures(cell)
    assert not clean
    assert any("metal2" in line and "0.220 um" in line and "rule 0.24" in line for line in lines)


def test_wide_space_needs_a_wide_line_and_a_long_run():
    narrow = [box(0, 0, 5, 0.39), box(0, 0.6, 5, 0.8)]
    assert lerbio.wide_space(narrow, 0.39, 1.0) is None
    short = [box(0, 0, 5, 0.5), box(4.2, 0.8, 5.2, 1.0)]
    assert lerbio.wide_space(short, 0.39, 1.0) is None


def test_wide_space_of_the_ten_micron_tier():
    shapes = [box(0, 0, 20, 12), box(0, 12.5, 20, 12.7)]
    assert lerbio.wide_space(shapes, 10.0, 10.0)[0] == pytest.approx(0.5)
    assert lerbio.wide_space([box(0, 0, 20, 9), box(0, 9.5, 20, 9.7)], 10.0, 10.0) is None


def test_topmetal2_space_beside_a_long_wide_line():
    shapes = [box(0, 0, 60, 6), box(0, 10, 60, 12)]
    space, _ = lerbio.wide_space(shapes, 5.0, 50.0)
    assert space == pytest.approx(4.0)


@pytest.mark.parametrize("shapes", [[], [[(0, 0), (1, 0)]], [[(0, 0), (1, 0), (1, float("inf"))]]])
def test_wide_space_refuses_empty_or_garbled_shapes(shapes):
    with pytest.raises(lerbio.RuleInputError):
        lerbio.wide_space(shapes, 0.39, 1.0)
