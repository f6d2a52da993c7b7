"""The flow record: OpenSTA's figures at each corner, the flow's reports, and inputs that must fail."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import record  # noqa: E402


def sta_text(corner, setup="0.2742", hold="0.0539", cells=5006):
    return (f"Warning 1212: a library line\ncorner {corner}\ncells {corner} {cells}\n"
            f"setup_slack_ns {corner} {setup}\nhold_slack_ns {corner} {hold}\n"
            f"worst_setup_path {corner} a/QN b/D {float(setup) * 1000:.1f}\n"
            f"worst_hold_path {corner} c/QN d/D {float(hold) * 1000:.1f}\n")


def power_block(corner, total):
    return (f"Corner: {corner}\nGroup  Internal  Switching  Leakage  Total\n"
            f"Sequential  1.0e-04  2.0e-05  1.0e-06  1.2e-04  33.8%\n"
            f"Total  3.70e-04  2.05e-04  7.03e-06  {total}  100.0%\n")


REPORT = "Corner: slow\nother tables\nfinish report_power\n---\n" + power_block("slow", "5.81e-04") + power_block("fast", "9.26e-04")
TIMES = "\tUser time (seconds): 1812.01\n\tSystem time (seconds): 62.09\nexit 0\n"


def write_run(folder, slow=None, fast=None, report=REPORT, times=TIMES, drc=0):
    (folder / "sta_slow.log").write_text(slow or sta_text("slow"))
    (folder / "sta_fast.log").write_text(fast or sta_text("fast", "0.5376", "0.0235"))
    (folder / "run.log").write_text(times)
    (folder / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count": 5314, "finish__design__core__area": 1108.28,
        "finish__design__instance__area": 640.033}))
    (folder / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc}))
    (folder / "6_finish.rpt").write_text(report)


def test_record_takes_the_worse_corner(tmp_path):
    write_run(tmp_path)
    text, figures = record.record(tmp_path, tmp_path, tmp_path, "make flow_run", "2026-12-24")
    assert figures["setup_slack_ns"] == 0.2742 and figures["hold_slack_ns"] == 0.0235
    assert figures["setup_slack_fast_ns"] == 0.5376 and figures["hold_slack_slow_ns"] == 0.0539
    assert figures["power_slow_mw"] == pytest.approx(0.581) and figures["power_fast_mw"] == pytest.approx(0.926)
    assert figures["cells"] == 5006 and figures["instances"] == 5314 and figures["route_violations"] == 0
    assert figures["core_area_um2"] == 1108.3 and figures["cpu_s"] == pytest.approx(1874.1)
    assert "worst setup path at slow: a/QN to b/D, 274.2 ps" in text
    assert text.startswith("# make flow_run (stock ASAP7")


def test_record_takes_the_worse_corner_in_the_other_order(tmp_path):
    write_run(tmp_path, slow=sta_text("slow", "0.6000", "0.0100"), fast=sta_text("fast", "-0.0200", "0.0300"))
    _, figures = record.record(tmp_path, tmp_path, tmp_path, "x", "y")
    assert figures["setup_slack_ns"] == -0.02 and figures["hold_slack_ns"] == 0.01


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "sta_fast.log").unlink(), "missing"),
    (lambda folder: (folder / "sta_fast.log").write_text(sta_text("slow")), "not of the fast corner"),
    (lambda folder: (folder / "sta_slow.log").write_text(sta_text("slow").replace("hold_slack_ns slow 0.0539\n", "")),
     "hold slack"),
    (lambda folder: (folder / "sta_slow.log").write_text(sta_text("slow", hold="nan")), "hold slack"),
    (lambda folder: (folder / "sta_fast.log").write_text(sta_text("fast", cells=5005)), "different size"),
    (lambda folder: (folder / "6_finish.rpt").write_text(REPORT.replace("finish report_power", "")), "report_power"),
    (lambda folder: (folder / "6_finish.rpt").write_text(REPORT.replace("Corner: fast", "Corner: typ")), "both corners"),
    (lambda folder: (folder / "5_2_route.json").write_text("{}"), "drc_errors"),
    (lambda folder: (folder / "6_report.json").write_text("{"), "does not parse"),
    (lambda folder: (folder / "run.log").write_text(TIMES.replace("exit 0", "exit 2")), "did not exit"),
    (lambda folder: (folder / "run.log").write_text("exit 0\n"), "user time"),
])
def test_broken_run_fails(tmp_path, change, message):
    write_run(tmp_path)
    change(tmp_path)
    with pytest.raises(record.RecordError, match=message):
        record.record(tmp_path, tmp_path, tmp_path, "x", "y")


def test_configuration_and_constraint_hold_the_search_cycle():
    config = (ROOT / "flow" / "config.mk").read_text()
    sdc = (ROOT / "flow" / "pll_ctrl.sdc").read_text()
    assert "CORNER             = WC" in config or "export CORNER          = WC" in config
    assert "SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)" in config and "FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)" in config
    assert "create_clock -name fdiv -period 1340 [get_ports fdiv]" in sdc
    assert "create_clock -name refclk -period 4000 [get_ports refclk]" in sdc
    assert "set_output_delay -clock fdiv -max 500 [get_ports {ratio[*]}]" in sdc
    assert "set_timing_derate -early 0.95" in sdc and "set_timing_derate -late 1.05" in sdc
