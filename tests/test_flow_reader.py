"""The flow bench's reader on recorded reports, with reports that must fail."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import flow

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
RUN = CASES / "run"


def run_folder(tmp_path, **replaced):
    """A copy of the recorded run with some reports replaced by a case file, or removed (None)."""
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    for name, case in replaced.items():
        target = folder / name.replace("__", ".")
        if case is None:
            target.unlink()
        else:
            shutil.copy(CASES / case, target)
    return folder


def reader(folder, sdc=ROOT / "flow" / "pll_ctrl.sdc"):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "flow.py"), "--reports", str(folder), "--sdc", str(sdc)],
                          capture_output=True, text=True)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return done.returncode, {name: float(value) for name, value in printed.items()}, done.stdout + done.stderr


def test_recorded_run(tmp_path):
    code, figures, _ = reader(run_folder(tmp_path))
    assert code == 0
    assert figures["setup_slack_ns"] == figures["setup_slack_slow_ns"] == 0.1046
    assert figures["setup_slack_fast_ns"] == 0.5374
    assert figures["hold_slack_ns"] == figures["hold_slack_fast_ns"] == 0.0213
    assert figures["hold_slack_slow_ns"] == 0.0487
    assert figures["grt_setup_slack_ns"] == 0.0666
    assert figures["route_violations"] == 0 and figures["cells"] == 5493
    assert figures["core_area_um2"] == 1277.9
    assert figures["power_mw"] == 0.5133 and figures["vcd_pins"] == 781


def test_worst_corner_in_the_other_order(tmp_path):
    code, figures, _ = reader(run_folder(tmp_path, sta_slow__log="sta_slow_hold_worse.log",
                                         sta_fast__log="sta_fast_setup_worse.log"))
    assert code == 0
    assert figures["setup_slack_ns"] == figures["setup_slack_fast_ns"] == 0.0912
    assert figures["hold_slack_ns"] == figures["hold_slack_slow_ns"] == 0.0105


def test_negative_slack_is_a_figure(tmp_path):
    code, figures, text = reader(run_folder(tmp_path, sta_slow__log="sta_slow_negative.log"))
    assert code == 0, text
    assert figures["setup_slack_ns"] == -0.0523
    assert figures["route_violations"] == 0


def test_global_route_past_the_margin_stops_there(tmp_path):
    folder = run_folder(tmp_path, **{"5_1_grt__log": "grt_period_units.log", "sta_slow__log": None,
                                     "sta_fast__log": None, "power__log": None})
    code, figures, text = reader(folder)
    assert code == 0, text
    assert figures["setup_slack_ns"] == -1.1104 and figures["stopped_at"] == 5.1
    assert "hold_slack_ns" not in figures


def test_global_route_within_the_margin_goes_on(tmp_path):
    # -120 ps is within a tenth of 1340 ps, so the routed figures are read
    code, figures, _ = reader(run_folder(tmp_path, **{"5_1_grt__log": "grt_within_margin.log"}))
    assert code == 0
    assert figures["grt_setup_slack_ns"] == -0.12 and figures["setup_slack_ns"] == 0.1046
    assert "stopped_at" not in figures


def test_margin_follows_the_sdc_period(tmp_path):
    sdc = tmp_path / "short.sdc"
    sdc.write_text((ROOT / "flow" / "pll_ctrl.sdc").read_text().replace("-period 1340 [get_ports fdiv]",
                                                                         "-period 1000 [get_ports fdiv]"))
    code, figures, _ = reader(run_folder(tmp_path, **{"5_1_grt__log": "grt_within_margin.log"}), sdc)
    assert code == 0 and figures["stopped_at"] == 5.1 and figures["setup_slack_ns"] == -0.12


@pytest.mark.parametrize("replaced, message", [
    ({"power__log": None}, "power.log is missing"),
    ({"sta_fast__log": None}, "sta_fast.log is missing"),
    ({"5_2_route__json": None}, "5_2_route.json is missing"),
    ({"5_1_grt__log": None}, "5_1_grt.log is missing"),
    ({"sta_slow__log": "sta_slow_garbled.log"}, "setup slack"),
    ({"sta_fast__log": "sta_slow_negative.log"}, "not of the fast corner"),
    ({"power__log": "power_slow_corner.log"}, "no section at the typical corner"),
    ({"power__log": "power_slow_libraries.log"}, "not all typical"),
    ({"power__log": "power_no_vcd.log"}, "annotated no pin"),
    ({"6_report__json": "report_garbled.json"}, "does not parse"),
    ({"5_1_grt__log": "grt_no_slack.log"}, "global route slack"),
])
def test_broken_run_fails(tmp_path, replaced, message):
    code, figures, text = reader(run_folder(tmp_path, **replaced))
    assert code == 1 and message in text
    assert not figures


def test_fdiv_period_in_ps():
    assert flow.fdiv_period_ps((ROOT / "flow" / "pll_ctrl.sdc").read_text()) == 1340
    with pytest.raises(flow.FlowError, match="fdiv period"):
        flow.fdiv_period_ps("create_clock -name refclk -period 4000 [get_ports refclk]\n")


def test_fault_writes_the_period_in_ns(tmp_path):
    shutil.copytree(ROOT / "flow", tmp_path / "flow")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / "flow_period_units.patch")],
                   cwd=tmp_path, check=True)
    assert flow.fdiv_period_ps((tmp_path / "flow" / "pll_ctrl.sdc").read_text()) == 1.34


NETLIST = """ DFFASRHQNx1_ASAP7_75t_R \\count[1]$_DFF_PN0_  (.CLK(clk),
 DFFASRHQNx1_ASAP7_75t_R \\search.done$_DFFE_PN0P_  (.CLK(clk),
 DFFASRHQNx1_ASAP7_75t_R \\gone[0]$_DFF_PN0_  (.CLK(clk),
 INVx1_ASAP7_75t_R _101_ (.A(x),
"""

VCD = """$timescale 1fs $end
 $scope module logic_tb $end
  $var real 64 1$ PS $end
  $scope module dut $end
   $var wire 1 a# refclk $end
   $var wire 3 b# count [2:0] $end
   $scope module search $end
    $var wire 1 c# done $end
   $upscope $end
  $upscope $end
 $upscope $end
$enddefinitions $end
#1000
r0.25 1$
0a#
b101 b#
0c#
#3000
1a#
b10 b#
r1 1$
1c#
"""


def test_vcd_maps_registers_to_their_flip_flops(tmp_path):
    source, target = tmp_path / "in.vcd", tmp_path / "out.vcd"
    source.write_text(VCD)
    assert flow.logic_vcd(source, NETLIST, target) == (2, 3)
    text = target.read_text()
    assert "real" not in text and "\nr" not in text
    assert "$var wire 1 ~~0 count[1]$_DFF_PN0_/QN $end" in text
    assert "$var wire 1 ~~2 search.done$_DFFE_PN0P_/QN $end" in text
    # QN is the register inverted: count[1] goes 0 then 1, done 0 then 1
    values = text.split("$enddefinitions $end\n")[1]
    assert values == "#1000\n0a#\nb101 b#\n1~~0\n0c#\n1~~2\n#3000\n1a#\nb10 b#\n0~~0\n1c#\n0~~2\n"


def test_vcd_without_the_logic_fails(tmp_path):
    source = tmp_path / "in.vcd"
    source.write_text(VCD.replace("module dut", "module other"))
    with pytest.raises(flow.FlowError, match="no scope"):
        flow.logic_vcd(source, NETLIST, tmp_path / "out.vcd")
    source.write_text(VCD.replace(" count [2:0]", " counter [2:0]").replace(" done ", " finished "))
    with pytest.raises(flow.FlowError, match="no flip-flop"):
        flow.logic_vcd(source, NETLIST, tmp_path / "out.vcd")


def test_flip_flop_without_qn_fails():
    with pytest.raises(flow.FlowError, match="DFFHQx4"):
        flow.registers(" DFFHQx4_ASAP7_75t_R \\count[1]$_DFF_P_  (.CLK(clk),\n")


def test_configuration_and_constraints():
    config = (ROOT / "flow" / "config.mk").read_text()
    sdc = (ROOT / "flow" / "pll_ctrl.sdc").read_text()
    power = (ROOT / "flow" / "pll_ctrl_power.sdc").read_text()
    assert "export CORNER          = WC" in config
    assert "SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)" in config and "FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)" in config
    assert "POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/grt_slack.tcl" in config
    assert "create_clock -name fdiv -period 1340 [get_ports fdiv]" in sdc
    assert "create_clock -name refclk -period 4000 [get_ports refclk]" in sdc
    assert "set_output_delay -clock fdiv -max 500 [get_ports {ratio[*]}]" in sdc
    assert "set_timing_derate -early 0.95" in sdc and "set_timing_derate -late 1.05" in sdc
    assert "create_clock -name fdiv -period 4000 [get_ports fdiv]" in power
    assert "create_clock -name refclk -period 4000 [get_ports refclk]" in power
