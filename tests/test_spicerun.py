import os
import re

import pytest

from spicerun import OPTIONS, SimulationError, count_transistors, fatal_lines, measured, option_line, run_deck, run_many, run_retried

LIBRARY = """.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends
.subckt buf a y vdd vss
X1 a mid vdd vss inv
X2 mid y vdd vss inv
.ends
"""


def test_nested_count_and_one_subcircuit():
    deck = "* title\nXb in out vdd 0 buf\nXi out z vdd 0 inv\nNx z in 0 0 nmos_lvt nfin=1\n"
    assert count_transistors(deck, LIBRARY) == 7
    assert count_transistors(deck, LIBRARY, "buf") == 4


def test_control_section_is_left_out():
    deck = "* title\nXi a y vdd 0 inv\n.control\nnoise v(y) vin dec 10 1 1g\n.endc\n"
    assert count_transistors(deck, LIBRARY) == 2


def test_unknown_subcircuit_fails():
    with pytest.raises(SimulationError):
        count_transistors("* title\nXq a y vdd 0 nand\n", LIBRARY)
    with pytest.raises(SimulationError):
        count_transistors("* title\n", LIBRARY, "nand")


RECOVERED_LOG = """Warning: singular matrix:  check node xcore.xdiv.p4_b
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xcore.xdiv.xcell4.ncount_yp#di
Note: Dynamic gmin stepping completed
No. of Data Rows : 4035
"""


def test_singular_matrix_forgiven_where_gmin_stepping_completes():
    assert fatal_lines(RECOVERED_LOG) == []


def test_singular_matrix_fails_where_stepping_fails_or_never_ends():
    failed = RECOVERED_LOG.replace("Dynamic gmin stepping completed", "Dynamic gmin stepping failed")
    assert len(fatal_lines(failed)) == 2
    assert len(fatal_lines("Warning: singular matrix:  check node a\nNo. of Data Rows : 10\n")) == 1


def test_singular_matrix_forgiven_where_source_stepping_completes_after_gmin_fails():
    log = """Warning: singular matrix:  check node n.xcore.xpfd.nrstp1#di

Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xcore.xdiv.mod1

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
No. of Data Rows : 4035
"""
    assert fatal_lines(log) == []
    failed = log.replace("Source stepping completed", "Source stepping failed")
    assert len(fatal_lines(failed)) == 2


def test_singular_matrix_forgiven_where_the_transient_operating_point_finishes():
    log = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: singular matrix:  check node n.x1.xbias.nturn#di

Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 1812
"""
    assert fatal_lines(log) == []
    assert len(fatal_lines(log.replace("Note: Transient op finished successfully\n", ""))) == 1
    assert len(fatal_lines(log.replace("finished successfully", "failed"))) == 1


def test_singular_matrix_after_the_operating_point_fails():
    late = RECOVERED_LOG + "Warning: singular matrix:  check node b\ndoAnalyses: TRAN:  Timestep too small\n"
    assert fatal_lines(late) == ["Warning: singular matrix:  check node b", "doAnalyses: TRAN:  Timestep too small"]


def test_other_fatal_lines_still_fail():
    assert fatal_lines("Error: no such vector v(x)\n") == ["Error: no such vector v(x)"]


def fake_ngspice(tmp_path, monkeypatch, body):
    """An ngspice stand-in on PATH that runs `body` as a shell script."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")


def test_a_deck_returns_its_output_and_logs_its_own_cpu(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'tpd = 1.5e-11'\necho 'Note: done' >&2\n"
                                        "i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done\n")
    text = run_deck("* deck\n.end\n", "probe", tmp_path)
    assert measured(text, "tpd") == 1.5e-11
    assert "Note: done" in text
    log = (tmp_path / "probe.log").read_text()
    used = float(re.search(r"^\* deck cpu_s (\S+)$", log, re.M)[1])
    assert 0.01 < used < 30
    assert not list(tmp_path.glob("probe.std*"))


def test_a_failing_or_overlong_deck_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'tpd = 1.5e-11'\nexit 1\n")
    with pytest.raises(SimulationError, match="exit 1"):
        run_deck("* deck\n.end\n", "broken", tmp_path)
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\necho 'Error: no such vector v(x)'\n")
    with pytest.raises(SimulationError, match="no such vector"):
        run_deck("* deck\n.end\n", "garbled", tmp_path)
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\nexec sleep 30\n")
    with pytest.raises(SimulationError, match="ran past"):
        run_deck("* deck\n.end\n", "hung", tmp_path, minutes=0.005)


# second solver path of the pump's curve deck

TIMESTEP_LOG = "echo 'doAnalyses: TRAN:  Timestep too small; time = 1.41131e-08, timestep = 5e-24'\n"


def curve_like(kind="pump"):
    return f"* curve\n{option_line(kind)}\nVdd vdd 0 0.7\n.end\n"


def test_a_timestep_failure_runs_once_more_on_the_second_path(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "if grep -q 'xmu=0.49' \"$2\"; then echo 'q = 2.5'; else\n" + TIMESTEP_LOG + "fi\n")
    text, kind = run_retried(curve_like(), "curve", "pump", "pump retry", tmp_path)
    assert kind == "pump retry"
    assert measured(text, "q") == 2.5
    assert "Timestep too small" in (tmp_path / "curve.log").read_text()
    retried = (tmp_path / "curve_retry.sp").read_text()
    assert option_line("pump retry") in retried and option_line("pump") + "\n" not in retried


def test_a_deck_that_runs_takes_the_first_path_only(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'q = 1.5'\n")
    text, kind = run_retried(curve_like(), "curve", "pump", "pump retry", tmp_path)
    assert (kind, measured(text, "q")) == ("pump", 1.5)
    assert not (tmp_path / "curve_retry.sp").exists()


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Warning: singular matrix:  check node a'\n")
    with pytest.raises(SimulationError, match="singular matrix"):
        run_retried(curve_like(), "curve", "pump", "pump retry", tmp_path)
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\nexec sleep 30\n")
    with pytest.raises(SimulationError, match="ran past"):
        run_retried(curve_like(), "hung", "pump", "pump retry", tmp_path, minutes=0.005)
    assert not list(tmp_path.glob("*_retry.sp"))


def test_a_second_timestep_failure_still_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, TIMESTEP_LOG)
    with pytest.raises(SimulationError, match="curve_retry: .*Timestep too small"):
        run_retried(curve_like(), "curve", "pump", "pump retry", tmp_path)


def test_a_deck_without_the_first_options_fails_unrun(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'q = 1.5'\n")
    for deck in (curve_like("divider"), curve_like() + option_line("pump") + "\n"):
        with pytest.raises(SimulationError, match="exactly once"):
            run_retried(deck, "curve", "pump", "pump retry", tmp_path)
    assert not (tmp_path / "curve.sp").exists()


def test_the_second_path_keeps_every_pump_option():
    assert OPTIONS["pump retry"].startswith(OPTIONS["pump"] + " ")
    assert OPTIONS["pump retry"] != OPTIONS["pump"]


def test_run_many_takes_each_job_through_its_runner():
    seen = []
    results = run_many([("a", "first"), ("b", "second")], workers=2,
                                runner=lambda deck, name: seen.append(name) or deck + name)
    assert results == ["afirst", "bsecond"] and sorted(seen) == ["first", "second"]
