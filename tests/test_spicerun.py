import pytest

from spicerun import SimulationError, count_transistors

LIBRARY = """.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends
.subckt buf a y vdd vss
X1 a mid vdd vss inv
X2 mid y vdd vss inv
.ends
"""


def test_nested_count_and_one_subcircuit():
    deck = "* title\nXb in out vdd 0 buf\nXi out z vdd 0 inv\nNx z in 0 0 nmos_lvt nfin=1\n"
    assert count_transistors(deck, LIBRARY) == 7
    assert count_transistors(deck, LIBRARY, "buf") == 4


def test_control_section_is_left_out():
    deck = "* title\nXi a y vdd 0 inv\n.control\nnoise v(y) vin dec 10 1 1g\n.endc\n"
    assert count_transistors(deck, LIBRARY) == 2


def test_unknown_subcircuit_fails():
    with pytest.raises(SimulationError):
        count_transistors("* title\nXq a y vdd 0 nand\n", LIBRARY)
    with pytest.raises(SimulationError):
        count_transistors("* title\n", LIBRARY, "nand")
