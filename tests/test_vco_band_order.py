import math
import os
import re
import resource
import stat
import subprocess
from pathlib import Path

import pytest

import vco

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CODES = vco.ORDER_CODES
NAMES = tuple(f"f_band{code}_ghz" for code in CODES) + ("cpu_s",)


class OrderError(AssertionError):
    pass


# reading the bench's record

def figures(text):
    """The band-order bench's figures from its output; a figure missing, unparsed or not positive raises."""
    found = {}
    for name in NAMES:
        lines = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(lines) != 1:
            raise OrderError(f"the band-order bench printed {len(lines)} lines of {name}")
        try:
            value = float(lines[0])
        except ValueError:
            raise OrderError(f"{name} reads {lines[0]!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise OrderError(f"{name} reads {value!r}")
        found[name] = value
    return found


def verdict(found):
    """None when the frequency rises with the code, else what is wrong."""
    low, high = (found[f"f_band{code}_ghz"] for code in CODES)
    if high > low:
        return None
    return f"band order falls: code {CODES[1]} runs at {high:.4f} GHz, code {CODES[0]} at {low:.4f} GHz"


def run_bench(folder, environment=None):
    """The bench through signoff sim at tt; returns its output and the CPU seconds of the whole run."""
    config = Path(folder) / "pll.toml"
    config.write_text((ROOT / "signoff" / "pll.toml").read_text() + "\n" + (CASES / "band_order.toml").read_text())
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    command = ["signoff", "sim", str(config), "band_order", "--corner", "tt", "--out", str(Path(folder) / "out")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = Path(folder) / "out" / "spec" / "band_order" / "tt" / "command.log"
    text = log.read_text() if log.is_file() else ""
    if done.returncode != 0 or not text:
        raise OrderError(f"the band-order bench failed (exit {done.returncode}):\n{done.stdout}{done.stderr}{text}")
    return text, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


# the check on transistors

@pytest.mark.transistor
def test_frequency_rises_across_the_top_bit(tmp_path, capsys):
    text, cpu = run_bench(tmp_path)
    found = figures(text)
    with capsys.disabled():
        print(f"\nband order at tt, tap {vco.MID_TAP}: "
              + ", ".join(f"code {code} {found[f'f_band{code}_ghz']:.4f} GHz" for code in CODES))
        print(f"ngspice cpu_s = {found['cpu_s']:.1f}")
        print(f"cpu_s = {cpu:.1f}")
    problem = verdict(found)
    assert problem is None, problem


# the reader and the verdict

RECORD = "f_band15_ghz = 4.41193\nf_band16_ghz = 4.57149\norder_rise_pct = 3.61653\ntap = 1\ncpu_s = 9.02\n"


def test_a_rising_pair_passes():
    assert verdict(figures(RECORD)) is None


def test_a_falling_pair_fails():
    swapped = RECORD.replace("4.41193", "X").replace("4.57149", "4.41193").replace("X", "4.57149")
    assert "band order falls" in verdict(figures(swapped))


def test_an_equal_pair_fails():
    assert "band order falls" in verdict(figures(RECORD.replace("4.57149", "4.41193")))


@pytest.mark.parametrize("broken", [
    RECORD.replace("f_band16_ghz = 4.57149\n", ""),
    RECORD.replace("4.57149", "4.57.149"),
    RECORD.replace("4.57149", "nan"),
    RECORD.replace("4.41193", "-4.41193"),
    RECORD + "f_band15_ghz = 4.5\n",
    RECORD.replace("cpu_s = 9.02\n", ""),
    "",
])
def test_a_missing_or_garbled_record_fails(broken):
    with pytest.raises(OrderError):
        figures(broken)


# a fake ngspice in place of the real one

FAKE = """#!/bin/sh
# Fake ngspice for the band-order test: runs nothing, and leaves the deck's data file {mode}.
deck="$2"
data=$(sed -n 's/^wrdata \\([^ ]*\\) .*/\\1/p' "$deck")
case "{mode}" in
    garbled) printf '0 0.1 0 0.2 oops\\n1e-12 0.1 1e-12\\n' > "$data" ;;
    missing) ;;
esac
echo "Circuit: fake"
exit 0
"""


@pytest.mark.parametrize("mode", ["garbled", "missing"])
def test_a_garbled_or_missing_ngspice_output_fails(tmp_path, mode):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(mode=mode))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(OrderError, match="band-order bench failed"):
        run_bench(tmp_path, environment)
