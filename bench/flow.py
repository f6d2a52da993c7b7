"""pll_ctrl through the stock ASAP7 OpenROAD flow, then OpenSTA at slow and fast and power at typical."""

# The flow's `make lvs` fails as installed, so this bench leaves it out; the routed logic has no LVS.

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import spicerun

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "pll_ctrl.sdc"
POWER_SDC = ROOT / "flow" / "pll_ctrl_power.sdc"
REPORT = ROOT / "flow" / "report.tcl"
POWER = ROOT / "flow" / "power.tcl"
LOGIC = ROOT / "bench" / "logic.py"
PLACE = Path("asap7") / "bedframe_pll_ctrl" / "base"

CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
TYPICAL = "TC_NLDM_LIB_FILES"

# Global route reads pessimistically (66.6 ps there against 104.6 ps routed in one run), so the flow
# only stops there when the slack is worse than a tenth of the fdiv cycle.
GRT_MARGIN = 0.1
GRT_STAGE = 5.1

VCD_SCOPE = "logic_tb/dut"


class FlowError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one {what}, found {len(found)}")
    return found[0]


def fdiv_period_ps(text):
    return float(one(r"^create_clock -name fdiv -period ([0-9.]+) \[get_ports fdiv\]$", text, "fdiv period"))


def grt_slack_ps(text):
    return float(one(r"^global route setup slack (-?\d+\.\d+) ps$", text, "global route slack"))


def sta_figures(text, corner):
    """Slack in ns, cell count and the worst setup and hold paths from flow/report.tcl at one corner."""
    if one(r"^corner (\S+)$", text, "corner line") != corner:
        raise FlowError(f"the timing report is not of the {corner} corner")
    figures = {
        "cells": int(one(rf"^cells {corner} (\d+)$", text, "cell count")),
        "setup_slack_ns": float(one(rf"^setup_slack_ns {corner} (-?\d+\.\d{{4}})$", text, "setup slack")),
        "hold_slack_ns": float(one(rf"^hold_slack_ns {corner} (-?\d+\.\d{{4}})$", text, "hold slack")),
    }
    for kind in ("setup", "hold"):
        start, end, slack = one(rf"^worst_{kind}_path {corner} (\S+) (\S+) (-?\d+\.\d+)$", text, f"worst {kind} path")
        figures[f"worst_{kind}"] = (start, end, float(slack))
    return figures


def power_mw(text):
    """Total power in mW from flow/power.tcl, which must have read the typical Liberty and the VCD."""
    section = text.split("power corner typical\n", 1)
    if len(section) != 2:
        raise FlowError("the power report has no section at the typical corner")
    libraries = re.findall(r"^library (\S+)$", section[1], re.M)
    if not libraries or any("_TT_" not in name for name in libraries):
        raise FlowError(f"the power section's libraries are not all typical: {libraries}")
    annotated = int(one(r"^vcd\s+(\d+)$", section[1], "VCD annotation count"))
    if annotated == 0:
        raise FlowError("the VCD annotated no pin")
    total = one(r"^Total\s+\S+\s+\S+\s+\S+\s+(\d\.\d+e[-+]\d+)\s+100\.0%$", section[1], "total power")
    return float(total) * 1e3, annotated


def metric(path, key):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} does not parse: {error}") from None
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    return metrics[key]


def global_route(logs, period_ps):
    """The setup slack after global route's repair, and the stage when it is past the margin."""
    grt = grt_slack_ps(read(Path(logs) / "5_1_grt.log"))
    found = {"grt_setup_slack_ns": round(grt / 1000, 4)}
    if grt >= -GRT_MARGIN * period_ps:
        return found, []
    found["setup_slack_ns"] = found["grt_setup_slack_ns"]
    found["stopped_at"] = GRT_STAGE
    return found, [f"stopped after global route (stage 5_1): setup slack {grt:.1f} ps is worse than "
                   f"{-GRT_MARGIN * period_ps:.1f} ps, a tenth of the {period_ps:g} ps fdiv cycle"]


def figures(folder, logs, period_ps):
    """Figures of a flow run from its reports, and the lines that explain them. A run whose global
    route slack is past the margin stops there, with that slack as its setup slack."""
    folder, logs = Path(folder), Path(logs)
    found, lines = global_route(logs, period_ps)
    if "stopped_at" in found:
        return found, lines

    timing = {corner: sta_figures(read(folder / f"sta_{corner}.log"), corner) for corner in CORNERS}
    if timing["slow"]["cells"] != timing["fast"]["cells"]:
        raise FlowError("the two corners read netlists of different size")
    found["setup_slack_ns"] = min(timing[corner]["setup_slack_ns"] for corner in CORNERS)
    found["hold_slack_ns"] = min(timing[corner]["hold_slack_ns"] for corner in CORNERS)
    for corner in CORNERS:
        found[f"setup_slack_{corner}_ns"] = timing[corner]["setup_slack_ns"]
        found[f"hold_slack_{corner}_ns"] = timing[corner]["hold_slack_ns"]
    found["route_violations"] = int(metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"))
    power, annotated = power_mw(read(folder / "power.log"))
    found["power_mw"] = round(power, 4)
    found["vcd_pins"] = annotated
    found["core_area_um2"] = round(float(metric(logs / "6_report.json", "finish__design__core__area")), 1)
    found["cell_area_um2"] = round(float(metric(logs / "6_report.json", "finish__design__instance__area")), 1)
    found["cells"] = timing["slow"]["cells"]

    lines = []
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            start, end, slack = timing[corner][f"worst_{kind}"]
            lines.append(f"worst {kind} path at {corner}: {start} to {end}, {slack:.1f} ps")
    return found, lines


def run(command, log, cwd=ROOT, env=None):
    """A tool run with its output in log; a non-zero exit fails the bench."""
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT,
                              env={**os.environ, "TMPDIR": "/tmp", **(env or {})})
    if done.returncode != 0:
        tail = " | ".join(Path(log).read_text().strip().splitlines()[-3:])
        raise FlowError(f"{' '.join(map(str, command[:3]))} exited with {done.returncode} ({log}): {tail}")
    return Path(log).read_text()


def registers(netlist):
    """{instance: (signal, bit)} of every flip-flop in the routed netlist, whose names keep the RTL
    register's (modulator.carry1$_DFF_PN0_, gray_meta[13]$_DFF_PN0_)."""
    found = {}
    for cell, name in re.findall(r"^ (DFF\w+) \\(\S+\$_\w+) ", netlist, re.M):
        if "QN" not in cell:
            raise FlowError(f"flip-flop {name} is a {cell}, whose output the VCD cannot be mapped to")
        signal = name.split("$_", 1)[0]
        bit = re.fullmatch(r"(.+)\[(\d+)\]", signal)
        found[name] = (bit[1], int(bit[2])) if bit else (signal, None)
    return found


def logic_vcd(source, netlist, target, top=("logic_tb", "dut")):
    """The logic's VCD for OpenSTA: the model's real-valued variables, which its reader stops on, are
    dropped, and every flip-flop's QN pin gets its register's values inverted. OpenSTA annotates
    pins only, and the routed netlist keeps no module hierarchy, so the register's own name would
    annotate nothing."""
    registers_of = registers(netlist)
    lines = Path(source).read_text().splitlines()
    header_end = lines.index("$enddefinitions $end")
    stack, variables, reals, used = [], {}, set(), set()
    header, scope = [], None
    for line in lines[:header_end]:
        words = line.split()
        if words[:1] == ["$scope"]:
            stack.append(words[2])
            if tuple(stack) == top:
                scope = len(header)
        elif words[:1] == ["$upscope"]:
            stack.pop()
        elif words[:2] == ["$var", "real"]:
            reals.add(words[3])
            continue
        elif words[:1] == ["$var"]:
            used.add(words[3])
            if tuple(stack[:len(top)]) == top:
                bounds = re.fullmatch(r"\[(\d+):(\d+)\]", words[5]) if len(words) > 6 else None
                name = ".".join(stack[len(top):] + [words[4]])
                variables[name] = (words[3], int(words[2]), int(bounds[2]) if bounds else 0)
        header.append(line)

    if scope is None:
        raise FlowError(f"the VCD has no scope {'.'.join(top)}")

    # one new identifier for each flip-flop whose register the VCD holds
    pins, declarations = {}, []
    for index, (instance, (signal, bit)) in enumerate(sorted(registers_of.items())):
        if signal not in variables:
            continue
        code, width, low = variables[signal]
        position = 0 if bit is None else bit - low
        if bit is not None and not 0 <= position < width or bit is None and width != 1:
            continue
        pin = f"~~{index}"
        if pin in used:
            raise FlowError(f"the VCD already uses the identifier {pin}")
        pins.setdefault(code, []).append((position, width, pin))
        declarations.append(f"$var wire 1 {pin} {instance}/QN $end")
    if not declarations:
        raise FlowError("no flip-flop of the routed netlist has its register in the VCD")
    header[scope + 1:scope + 1] = declarations

    inverted = {"0": "1", "1": "0"}
    output = header + [lines[header_end]]
    for line in lines[header_end + 1:]:
        if line.startswith("r") and line.split()[-1] in reals:
            continue
        output.append(line)
        if line.startswith(("b", "B")):
            value, code = line[1:].split()
        elif line[:1] in "01xzXZ" and line:
            value, code = line[0], line[1:]
        else:
            continue
        for position, width, pin in pins.get(code, []):
            bits = value.rjust(width, "0" if value[0] in "01" else value[0])
            level = bits[width - 1 - position]
            output.append(inverted.get(level, level.lower()) + pin)
    Path(target).write_text("\n".join(output) + "\n")
    return len(declarations), len(registers_of)


def flow_make(work, cores):
    return ["make", "--no-print-directory", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}"]


def libraries(make, variable, folder):
    text = run([*make, "-s", f"print-{variable}"], folder / f"print_{variable}.log")
    files = one(rf"^{variable}: (.+)$", text, f"{variable} line").split()
    missing = [name for name in files if not Path(name).is_file()]
    if missing:
        raise FlowError(f"{variable} names missing files: {missing}")
    return " ".join(files)


def bench(folder, cores):
    work = folder / "orfs"
    results, logs = work / "results" / PLACE, work / "logs" / PLACE
    make = flow_make(work, cores)
    period = fdiv_period_ps(read(SDC))

    # the flow up to global route, and on only if its slack is within the margin
    run([*make, "grt"], folder / "flow_grt.log")
    found, lines = global_route(logs, period)
    if "stopped_at" in found:
        return found, lines
    run([*make, "finish"], folder / "flow_finish.log")

    # activity of the logic bench's locked case
    vcd = folder / "locked.vcd"
    run([sys.executable, str(LOGIC), "--vcd", str(vcd)], folder / "logic_vcd.log",
        env={"SIGNOFF_DIR": str(folder / "logic")})
    mapped, flops = logic_vcd(vcd, read(results / "6_final.v"), folder / "locked_logic.vcd")
    print(f"VCD: {mapped} of the routed logic's {flops} flip-flops take their register's values")

    # OpenSTA on the routed netlist, one corner's Liberty at a time
    for corner, variable in CORNERS.items():
        run(["sta", "-no_init", "-no_splash", "-exit", str(REPORT)], folder / f"sta_{corner}.log",
            env={"FLOW_RESULTS": str(results), "FLOW_SDC": str(SDC), "FLOW_CORNER": corner,
                 "FLOW_LIBS": libraries(make, variable, folder)})
    run(["sta", "-no_init", "-no_splash", "-exit", str(POWER)], folder / "power.log",
        env={"FLOW_RESULTS": str(results), "FLOW_SDC": str(POWER_SDC), "FLOW_CORNER": "typical",
             "FLOW_LIBS": libraries(make, TYPICAL, folder), "FLOW_VCD": str(folder / "locked_logic.vcd"),
             "FLOW_SCOPE": VCD_SCOPE})
    return figures(folder, logs, period)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", type=Path, help="only read the reports of a finished run in this folder")
    parser.add_argument("--sdc", type=Path, default=SDC, help="the SDC whose fdiv period sets the margin")
    arguments = parser.parse_args()
    if arguments.reports:
        found, lines = figures(arguments.reports, arguments.reports, fdiv_period_ps(read(arguments.sdc)))
    else:
        started = spicerun.cpu_seconds()
        cores = int(os.environ.get("BENCH_JOBS") or len(os.sched_getaffinity(0)))
        print(f"flow on {cores} cores")
        found, lines = bench(spicerun.run_dir().resolve(), cores)
        found["cpu_s"] = round(spicerun.cpu_seconds() - started, 1)
    for line in lines:
        print(line)
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as failure:
        print(f"flow bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
