# ---------------------------------------------------------------------------
# test_reltol_table.py   comparison of runs at two tolerances
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import reltol_table  # noqa: E402


def write_run(folder, records):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},dB,schematic" for row, where, value in records]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_change_against_resolution(tmp_path):
    loose = write_run(tmp_path / "loose", [("gain_db", "tt", 25.87), ("ol_gain_db", "tt", 62.5),
                                           ("power_nw", "tt", 56.0)])
    tight = write_run(tmp_path / "tight", [("gain_db", "tt", 25.88), ("ol_gain_db", "tt", 64.0),
                                           ("power_nw", "tt", 99.0)])
    rows = reltol_table.compare(reltol_table.read_values(loose), reltol_table.read_values(tight))
    by_row = {row[0]: row for row in rows}
    assert set(by_row) == {"gain_db", "ol_gain_db"}
    assert by_row["gain_db"][4] == pytest.approx(0.01)
    assert by_row["gain_db"][6] is True
    assert by_row["ol_gain_db"][4] == pytest.approx(1.5)
    assert by_row["ol_gain_db"][6] is False


def test_both_orders_give_one_change(tmp_path):
    first = reltol_table.read_values(write_run(tmp_path / "a", [("offset_mv", "1", -3.0)]))
    second = reltol_table.read_values(write_run(tmp_path / "b", [("offset_mv", "1", -3.2)]))
    forward = reltol_table.compare(first, second)[0]
    backward = reltol_table.compare(second, first)[0]
    assert forward[4] == pytest.approx(backward[4]) == pytest.approx(0.2)
    assert forward[6] is False and backward[6] is False


def test_row_missing_from_one_run_is_not_within(tmp_path):
    first = reltol_table.read_values(write_run(tmp_path / "a", [("cmrr_db", "1", 40.0)]))
    second = reltol_table.read_values(write_run(tmp_path / "b", [("cmrr_db", "2", 40.0)]))
    rows = reltol_table.compare(first, second)
    assert len(rows) == 2 and not any(row[6] for row in rows)


def test_garbled_and_absent_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        reltol_table.read_values(tmp_path / "absent")
    garbled = write_run(tmp_path / "garbled", [("gain_db", "tt", "n/a")])
    with pytest.raises(ValueError):
        reltol_table.read_values(garbled)
