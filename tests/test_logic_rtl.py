"""pll_ctrl under Icarus around a behavioural oscillator, and the lint of the control logic."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in
       ("pll_ctrl.sv", "pll_regs.sv", "pll_seq.sv", "band_search.sv", "cp_trim.sv", "lock_detect.sv", "mash3.sv")]


def test_lint_is_clean(tmp_path):
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "pll_ctrl", *map(str, RTL)],
                          capture_output=True, text=True, timeout=120, env={**os.environ, "TMPDIR": "/tmp"})
    assert done.returncode == 0, done.stderr
    assert "%Warning" not in done.stderr


def test_control_on_behavioural_oscillator(tmp_path):
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, RTL), str(ROOT / "tests" / "rtl" / "tb_pll_ctrl.sv")],
                   check=True, capture_output=True, text=True, timeout=120)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=300)
    failed = re.findall(r"^FAIL (.*)$", done.stdout, re.M)
    assert not failed, failed
    assert re.search(r"^failures 0$", done.stdout, re.M)
    searches = re.findall(r"^pass search ", done.stdout, re.M)
    assert len(searches) == 19
    for name in ("trim", "locked on the ideal loop", "lock lost", "cal_fail on a gap", "holds after cal_fail"):
        assert re.search(rf"^pass {name}", done.stdout, re.M), name


def test_lock_detector_thresholds(tmp_path):
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "lock_detect.sv"),
                    str(ROOT / "tests" / "rtl" / "tb_lock_detect.sv")], check=True, capture_output=True, text=True,
                   timeout=120)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=120)
    printed = {name: (int(locked), int(lost), int(phase)) for name, locked, lost, phase in
               re.findall(r"^(\w+) locked (\d) lost (\d+) phase (-?\d+)$", done.stdout, re.M)}
    assert printed == {
        "after_31": (0, 0, 0), "after_32": (1, 0, 0),
        "sum_4": (1, 0, 4), "sum_5": (0, 1, 0),
        "restart_31": (0, 1, 0), "restart_32": (1, 1, 0),
        "sum_minus_4": (1, 1, -4), "sum_minus_5": (0, 2, 0),
        "wander_32": (1, 2, 0), "stopped": (0, 2, 0),
    }


def test_trim_rounds_and_clamps(tmp_path):
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "cp_trim.sv"),
                    str(ROOT / "tests" / "rtl" / "tb_cp_trim.sv")], check=True, capture_output=True, text=True,
                   timeout=120)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=120)
    printed = [tuple(int(value) for value in row) for row in
               re.findall(r"^trim (-?\d+) (\d+) (\d+) (\d+)$", done.stdout, re.M)]
    # (difference asked, constant, difference counted, trim): 2500 / 132 = 18.9, 2500 / 128 = 19.5,
    # 2500 / 129 = 19.4, then the clamps at 31 and 8, another constant, and no gain or a negative one
    assert printed == [(132, 2500, 132, 19), (128, 2500, 128, 20), (129, 2500, 129, 19), (80, 2500, 80, 31),
                       (78, 2500, 78, 31), (320, 2500, 320, 8), (100, 2000, 100, 20), (0, 2500, 0, 31),
                       (-100, 2500, 65436, 31)]
