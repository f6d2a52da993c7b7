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


def test_rows_come_from_the_limits_and_the_project_rows(tmp_path):
    locked = tmp_path / "locked.toml"
    locked.write_text('[[spec]]\nname = "phase_margin"\nfigure = "loop_model.pm"\nmin = 50\n')
    project = tmp_path / "project.toml"
    project.write_text('include = "locked.toml"\n[[spec]]\nname = "loop_gain_ratio"\nfigure = "loop_tran.g"\nmin = 0.9\nmax = 1.1\n')
    rows = wireload.limits((locked, project))
    assert list(rows) == ["phase_margin", "loop_gain_ratio"]
    assert rows["loop_gain_ratio"]["max"] == 1.1
    assert "loop_gain_ratio" in wireload.limits()
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        wireload.limits((empty,))


def command_log(tmp_path, bench, folder, text):
    path = tmp_path / "spec" / bench / folder / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


ROWS = {"reference_spur": {"figure": "pump.ref_spur_dbc", "max": -33, "corners": ["ss"]},
        "static_phase_error": {"figure": "pump.static_phase_ps", "max": 50},
        "phase_margin": {"figure": "loop_model.pm_deg", "min": 50}}


def test_a_log_gives_the_rows_of_its_bench_at_the_corners_they_bind(tmp_path):
    ss = command_log(tmp_path, "pump", "ss_cwire_0.3f", "icp_ua = 36.7\nref_spur_dbc = -72.86\nstatic_phase_ps = 23.13\npm_deg = 1\n")
    tt = command_log(tmp_path, "pump", "tt_cwire_0.3f", "ref_spur_dbc = -70.0\nstatic_phase_ps = 21.62\n")
    for order in ((ss, tt), (tt, ss)):
        assert wireload.logged(ROWS, *order) == {("reference_spur", "ss"): -72.86, ("static_phase_error", "ss"): 23.13,
                                                 ("static_phase_error", "tt"): 21.62}


def test_a_log_without_figures_or_with_a_garbled_one_fails(tmp_path):
    empty = command_log(tmp_path, "pump", "ss_cwire_0.3f", "ngspice stopped\n")
    garbled = command_log(tmp_path, "pump", "tt_cwire_0.3f", "ref_spur_dbc = nan?\n")
    for path in (empty, garbled):
        with pytest.raises(ValueError):
            wireload.logged(ROWS, path)
    with pytest.raises(OSError):
        wireload.logged(ROWS, tmp_path / "missing.log")


def test_a_record_gives_each_printed_log_under_its_header(tmp_path):
    record = tmp_path / "wireload_pump.txt"
    record.write_text("# BENCH_JOBS=2 signoff sim ... (schematic)\npump ss cwire=0.3f: ref_spur_dbc=-72.86\n"
                      "# build/wireload/pump/spec/pump/ff_cwire_0.3f/command.log\nstatic_phase_ps = 21.42\nref_spur_dbc = -60\n"
                      "# build/wireload/pump/spec/pump/ss_cwire_0.3f/command.log\nstatic_phase_ps = 23.13\nref_spur_dbc = -72.86\n")
    assert wireload.logged(ROWS, record) == {("static_phase_error", "ff"): 21.42, ("static_phase_error", "ss"): 23.13,
                                             ("reference_spur", "ss"): -72.86}
    headless = tmp_path / "wireload_vco.txt"
    headless.write_text("vco tt: band_low_ghz=2.5\n")
    with pytest.raises(ValueError):
        wireload.logged(ROWS, headless)


def test_a_log_of_a_failed_bench_gives_no_figures(tmp_path):
    failed = command_log(tmp_path, "loop_model", "ss_cwire_0.3f", "band search at 12+4/5: path 16 8\n"
                         "loop_model failed: curve_retry: ngspice failed (timestep too small)\n")
    tt = command_log(tmp_path, "loop_model", "tt_cwire_0.3f", "pm_deg = 56.4\n")
    for order in ((failed, tt), (tt, failed)):
        assert wireload.logged(ROWS, *order) == {("phase_margin", "tt"): 56.4}
    quiet = command_log(tmp_path, "loop_model", "ff_cwire_0.3f", "band search at 12+4/5: path 16 8\npump failed: elsewhere\n")
    with pytest.raises(ValueError):
        wireload.logged(ROWS, quiet)
