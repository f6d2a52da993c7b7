import re

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "gate_length"
GATE = 20e-9
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*$", re.I)


class LengthError(Exception):
    pass


def number(text):
    found = VALUE.match(text)
    if not found:
        raise LengthError(f"unreadable length {text!r}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def statements(text):
    """Netlist lines with their '+' continuations joined and comments removed."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.lstrip().startswith("+"):
            if not joined:
                raise LengthError("continuation before any statement")
            joined[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def gate_lengths(text):
    """{device: length in metres} for every transistor (an N line) of a netlist."""
    lengths = {}
    for line in statements(text):
        words = line.split()
        if not words[0].lower().startswith("n"):
            continue
        found = [word.split("=", 1)[1] for word in words[1:] if word.lower().startswith("l=")]
        if len(found) != 1:
            raise LengthError(f"{words[0]} gives {len(found)} gate lengths")
        lengths[words[0]] = number(found[0])
    return lengths


def wrong_lengths(text):
    return {name: length for name, length in gate_lengths(text).items() if abs(length - GATE) > 1e-12 * GATE}


# every netlist of the IP

NETLISTS = sorted((ROOT / "spice").glob("*.sp"))


def test_netlists_found():
    assert len(NETLISTS) >= 10


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_every_gate_is_20n(path):
    assert wrong_lengths(path.read_text()) == {}


def test_transistors_found():
    assert sum(len(gate_lengths(path.read_text())) for path in NETLISTS) > 200


# the reader on known netlists

def test_known_lengths():
    lengths = gate_lengths((CASES / "mixed.sp").read_text())
    assert lengths == pytest.approx({"Nshort": 20e-9, "Nmicron": 20e-9, "Nlong": 40e-9, "Nsplit": 80e-9,
                                     "Nwide": 1e-6}, rel=1e-9)
    assert set(wrong_lengths((CASES / "mixed.sp").read_text())) == {"Nlong", "Nsplit", "Nwide"}


def test_all_short_passes():
    assert wrong_lengths((CASES / "short.sp").read_text()) == {}


def test_one_long_device_fails():
    assert set(wrong_lengths((CASES / "one_long.sp").read_text())) == {"Nsecond"}


@pytest.mark.parametrize("case", ["no_length.sp", "two_lengths.sp", "garbled_length.sp", "orphan_continuation.sp"])
def test_bad_netlist_fails(case):
    with pytest.raises(LengthError):
        gate_lengths((CASES / case).read_text())
