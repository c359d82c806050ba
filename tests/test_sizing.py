# ---------------------------------------------------------------------------
# test_sizing.py   ip sizes against the sizing script
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import sizes  # noqa: E402

DEVICE = re.compile(r"^(x\w+)\s+(?:\S+\s+){4}(sg13_\w+)\s+w=([\d.]+)u\s+l=([\d.]+)u", re.I)


def drawn_sizes():
    found = {}
    for path in sorted((ROOT / "ip").glob("*.sp")):
        for line in path.read_text().splitlines():
            match = DEVICE.match(line)
            if match:
                key = (path.stem, match.group(1).lower())
                found[key] = (float(match.group(3)), float(match.group(4)))
    return found


def test_every_ip_device_has_its_sizing_row():
    expected = {(block, device): (width, length)
                for block, device, width, length, _ in sizes.all_sizes(sizes.load_narrow())}
    drawn = drawn_sizes()
    assert drawn, "no devices parsed from ip/"
    assert set(drawn) == set(expected)
    for key, size in drawn.items():
        assert size == pytest.approx(expected[key]), key


def test_current_interpolates_in_length(tmp_path):
    table = tmp_path / "narrow.csv"
    table.write_text("kind,l_um,vgs,id\n"
                     "pmos,1,0.500,1e-6\npmos,10,0.500,1e-7\npmos,100,0.500,1e-8\n")
    loaded = sizes.load_narrow(table)
    assert sizes.current(loaded, "pmos", 10.0, 0.5) == pytest.approx(1e-7)
    assert sizes.current(loaded, "pmos", 20.0, 0.5) == pytest.approx(5e-8, rel=1e-6)
    with pytest.raises(sizes.SizingError):
        sizes.current(loaded, "nmos", 10.0, 0.5)
    with pytest.raises(sizes.SizingError):
        sizes.current(loaded, "pmos", 200.0, 0.5)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(sizes.SizingError):
        sizes.load_narrow(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("kind,l_um,vgs,id\npmos,ten,0.5,1e-6\n")
    with pytest.raises(sizes.SizingError):
        sizes.load_narrow(garbled)
