import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import shutil
import subprocess

import pytest


# the loop model, built once for every test that runs it

@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    import loop_model
    if not shutil.which("verilator"):
        pytest.fail("verilator is not installed")
    return loop_model.build(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="session")
def icarus(tmp_path_factory):
    import loop_model
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    target = tmp_path_factory.mktemp("icarus") / "loop_top.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(loop_model.ROOT / source)
                                                                  for source in loop_model.SOURCES], check=True)
    return target


def pytest_configure(config):
    config.addinivalue_line("markers", "transistor: runs ngspice on the kit's transistors, tens of CPU seconds; "
                                       "part of the ordinary suite")
