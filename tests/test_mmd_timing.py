import pytest

import mmd
from mmd import BenchError

SDC = """create_clock -name refclk -period 4000 [get_ports refclk]
create_clock -name fdiv -period 1340 [get_ports fdiv]
set_output_delay -clock refclk -max 800 $refclk_outputs
set_output_delay -clock fdiv -max 450 [get_ports {ratio[*]}]
set_output_delay -clock fdiv -min 0 [get_ports {ratio[*]}]
"""


def test_timing_is_read_in_ps():
    period, delay = mmd.ratio_timing(SDC)
    assert period == pytest.approx(1.34e-9)
    assert delay == pytest.approx(0.45e-9)


def test_late_run_changes_the_bits_at_the_period_less_the_output_delay():
    assert mmd.late_delay(*mmd.ratio_timing(SDC)) == pytest.approx(0.89e-9)
    # a larger output delay moves the change earlier, not later
    assert mmd.late_delay(1.34e-9, 0.5e-9) == pytest.approx(0.84e-9)


def test_the_committed_sdc_is_read():
    period, delay = mmd.ratio_timing(mmd.SDC.read_text())
    assert 1e-9 < period < 2e-9 and 0.3e-9 < delay < 0.7e-9


@pytest.mark.parametrize("text", [
    "",
    SDC.replace("create_clock -name fdiv", "create_clock -name fdiv_x"),
    SDC.replace("-max 450 [get_ports {ratio", "-max 450 [get_ports {rat"),
    SDC + "set_output_delay -clock fdiv -max 500 [get_ports {ratio[*]}]\n",
    SDC.replace("-max 450", "-max 1400"),
])
def test_a_missing_doubled_or_garbled_constraint_fails(text):
    with pytest.raises(BenchError):
        mmd.ratio_timing(text)


def test_no_time_left_after_the_early_run_fails():
    with pytest.raises(BenchError):
        mmd.late_delay(1.34e-9, 1.3e-9)
