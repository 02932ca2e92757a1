import pytest

from twostep import netlist

CELLS = """* cells
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8
+ w=0.5 l=0.15
.ends
.subckt pair a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss inv m=3
xr a y vss sky130_fd_pr__res_high_po w=5.73 l=2.5
.ends pair
"""


def test_counts_every_instance_and_multiplier():
    assert netlist.mosfet_count([CELLS], "inv") == 2
    assert netlist.mosfet_count([CELLS], "pair") == 8


def test_instances_ignore_multipliers():
    assert netlist.mosfet_count([CELLS], "pair", multipliers=False) == 4


def test_unknown_top_fails():
    with pytest.raises(ValueError):
        netlist.mosfet_count([CELLS], "core")


def test_a_subcircuit_defined_twice_alike_counts_once():
    assert netlist.mosfet_count([CELLS, CELLS], "pair") == 8


def test_two_different_definitions_fail():
    with pytest.raises(ValueError):
        netlist.mosfet_count([CELLS, CELLS.replace("w=1 l=0.15", "w=2 l=0.15")], "pair")


def test_a_subcircuit_without_its_end_fails():
    with pytest.raises(ValueError):
        netlist.mosfet_count([CELLS.rsplit(".ends", 1)[0]], "inv")
