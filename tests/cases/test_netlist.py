import pytest

from coiquad import netlist
from coiquad.netlist import NetlistError

CELLS = """* two levels
.subckt inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ drive
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5
+ l=0.15
Cw y vss 1f
XR y vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2
.ends
.subckt chain a y vdd vss
x1 a b vdd vss inv
x2 b c vdd vss inv
x3 c y vdd vss inv
XMW c vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 mult=1
.ends chain
"""


def test_counts_through_the_hierarchy():
    assert netlist.transistors(CELLS, "inv") == 2
    assert netlist.transistors(CELLS, "chain") == 3 * 2 + 1


def test_continuation_lines_are_joined():
    assert len(netlist.subcircuits(CELLS)["inv"]) == 4


def test_an_undefined_block_fails():
    text = CELLS + ".subckt top a y vdd vss\nx1 a y vdd vss nokit_buffer\n.ends\n"
    with pytest.raises(NetlistError):
        netlist.transistors(text, "top")


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError):
        netlist.subcircuits(".subckt inv a y\nXMP y a vdd vdd sky130_fd_pr__pfet_01v8\n")


def test_a_missing_top_fails():
    with pytest.raises(NetlistError):
        netlist.transistors(CELLS, "ring")


@pytest.mark.parametrize("multiplier", ["mult=3", "m=2"])
def test_a_multiplied_instance_fails(multiplier):
    text = CELLS.replace("mult=1", multiplier)
    with pytest.raises(NetlistError):
        netlist.transistors(text, "chain")
