import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("wireload", Path(__file__).resolve().parent.parent / "doc" / "tables" / "wireload.py")
wireload = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wireload)


def test_margin_is_positive_where_met_for_either_bound():
    assert wireload.margin({"min": 50}, 56.4) == pytest.approx(6.4)
    assert wireload.margin({"max": -35}, -43.7) == pytest.approx(8.7)
    assert wireload.margin({"min": 6, "max": 10}, 9.5) == pytest.approx(0.5)
    assert wireload.margin({"min": 6, "max": 10}, 6.5) == pytest.approx(0.5)
    assert wireload.margin({"max": 20}, 25) == pytest.approx(-5)
    assert wireload.margin({}, 3.0) is None


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,schematic\n"
                                                             for row, where, value in rows))
    return path


def test_later_files_add_corners_and_the_corner_is_read_from_where(tmp_path):
    first = write(tmp_path / "a.csv", [("phase_margin", "tt cwire=0.3f", 56.0)])
    second = write(tmp_path / "b.csv", [("phase_margin", "ss cwire=0.3f", 55.0)])
    for order in ((first, second), (second, first)):
        found = wireload.values(*order)
        assert found == {("phase_margin", "tt"): 56.0, ("phase_margin", "ss"): 55.0}


def test_an_empty_or_garbled_file_fails(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("name,value\nx,1\n")
    for path in (empty, garbled):
        with pytest.raises(ValueError):
            wireload.values(path)
