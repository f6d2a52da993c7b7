import pytest

import bias_currents
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "bias_currents"


def test_reads_printed_currents():
    currents = bias_currents.read((CASES / "op.log").read_text())
    assert currents == pytest.approx({"ivco": 420e-6, "icp": 9.5e-6, "ivset": 10.1e-6})


@pytest.mark.parametrize("case", ["missing.log", "garbled.log", "nan.log", "reversed.log"])
def test_bad_log_fails(case):
    with pytest.raises(bias_currents.BiasError):
        bias_currents.read((CASES / case).read_text())


def test_figures_in_microamperes_and_percent():
    figures = bias_currents.figures({0: bias_currents.read((CASES / "op.log").read_text())})
    assert figures["bias_ivco_ua"] == pytest.approx(420.0)
    assert figures["bias_icp_ua"] == pytest.approx(9.5)
    assert figures["bias_ivco_error_pct"] == pytest.approx(5.0)
    assert figures["bias_icp_error_pct"] == pytest.approx(-5.0)
    assert figures["bias_ivset_error_pct"] == pytest.approx(1.0)


NOMINAL = {"ivco": 404e-6, "icp": 10.1e-6, "ivset": 9.9e-6}
LOW = {"ivco": 380e-6, "icp": 10.2e-6, "ivset": 10e-6}
HIGH = {"ivco": 402e-6, "icp": 10.7e-6, "ivset": 10e-6}


@pytest.mark.parametrize("order", [(0, 3, 7), (7, 3, 0), (3, 0, 7)])
def test_worst_keeps_sign_and_seed_in_any_order(order):
    draws = {0: NOMINAL, 3: LOW, 7: HIGH}
    errors, seed = bias_currents.worst({key: draws[key] for key in order})
    assert errors["ivco"] == pytest.approx(-5.0)
    assert errors["icp"] == pytest.approx(7.0)
    assert errors["ivset"] == pytest.approx(-1.0)
    assert seed == 7


def test_no_runs_fails():
    with pytest.raises(bias_currents.BiasError):
        bias_currents.worst({})
