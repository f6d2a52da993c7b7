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


# copy error over every output and seed
def seeds(*names):
    return {seed: bias_currents.read((CASES / name).read_text()) for seed, name in enumerate(names)}


def test_copy_error_known_answer():
    # seed_low: ivco -3.0%, icp +2.0%, ivset -1.0%; seed_high: ivco +1.0%, icp +4.6%, ivset +1.0%
    assert bias_currents.copy_error(seeds("seed_low.log")) == pytest.approx(3.0)
    assert bias_currents.copy_error(seeds("seed_high.log")) == pytest.approx(4.6)


def test_copy_error_printed_with_the_others():
    figures = bias_currents.figures(seeds("op.log", "seed_low.log"))
    assert figures["bias_copy_error_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("names", [("seed_low.log", "seed_high.log"), ("seed_high.log", "seed_low.log")])
def test_copy_error_takes_the_largest_in_either_order(names):
    assert bias_currents.copy_error(seeds(*names)) == pytest.approx(4.6)


@pytest.mark.parametrize("first, second", [(-6.0, 4.0), (4.0, -6.0), (6.0, -4.0), (-4.0, 6.0)])
def test_copy_error_is_a_size_whatever_the_sign(first, second):
    runs = {0: {"ivco": 400e-6 * (1 + first / 100), "icp": 10e-6, "ivset": 10e-6},
            1: {"ivco": 400e-6, "icp": 10e-6, "ivset": 10e-6 * (1 + second / 100)}}
    assert bias_currents.copy_error(runs) == pytest.approx(6.0)


@pytest.mark.parametrize("currents", [
    {"ivco": 400e-6, "icp": 10e-6},
    {"ivco": 400e-6, "icp": "1e-5", "ivset": 10e-6},
    {"ivco": 400e-6, "icp": float("nan"), "ivset": 10e-6},
    {"ivco": 400e-6, "icp": -10e-6, "ivset": 10e-6},
    {"ivco": float("inf"), "icp": 10e-6, "ivset": 10e-6},
    None,
])
def test_copy_error_bad_run_fails(currents):
    with pytest.raises(bias_currents.BiasError):
        bias_currents.copy_error({0: {"ivco": 400e-6, "icp": 10e-6, "ivset": 10e-6}, 4: currents})


def test_copy_error_no_runs_fails():
    with pytest.raises(bias_currents.BiasError):
        bias_currents.copy_error({})
