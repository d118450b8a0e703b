import sys
from pathlib import Path

import pytest

from coiquad import supply
from coiquad.supply import SupplyError

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import integer  # noqa: E402

INNER = """* inner
.subckt inner a y vdd vss
xone a b vdd vss inv
xtwo b y vdd vss inv $ second stage
xtie_low c vss vdd vdd vss tie
Cw_b b vss 1f
.ends inner
"""

OUTER = """* outer
.subckt outer a y
+ vdd vss
xref vdd vss r ref
xin a y vdd vss inner
Cw_r r vss 2f $ 20 um
.ends outer
"""


def test_each_owner_gets_its_own_port_and_net():
    text, blocks = supply.split(INNER, "inner", "inner_split", {"xone": "first", "xt*": "second"})
    assert blocks == ["first", "second"]
    assert ".subckt inner_split a y vdd vdd_first vdd_second vss" in text
    assert "xone a b vdd_first vss inv" in text
    assert "xtwo b y vdd_second vss inv $ second stage" in text
    assert "xtie_low c vss vdd_second vdd_second vss tie" in text
    assert "Cw_b b vss 1f" in text
    assert text.rstrip().endswith(".ends inner_split")


def test_the_longest_prefix_owns_an_element():
    owners = {"xt*": "second", "xtie*": "tie", "xone": "first"}
    text, blocks = supply.split(INNER, "inner", "inner_split", owners)
    assert blocks == ["first", "second", "tie"]
    assert "xtie_low c vss vdd_tie vdd_tie vss tie" in text


def test_a_split_instance_gets_every_branch_of_its_copy():
    inner, inner_blocks = supply.split(INNER, "inner", "inner_split", {"xone": "first", "xt*": "second"})
    text, blocks = supply.split(OUTER, "outer", "outer_split", {"xref": "ref", "xin": inner_blocks},
                                renames={"inner": "inner_split"})
    assert blocks == ["ref", "first", "second"]
    assert ".subckt outer_split a y vdd vdd_ref vdd_first vdd_second vss" in text
    assert "xin a y vdd vdd_first vdd_second vss inner_split" in text
    assert "xref vdd_ref vss r ref" in text


def test_an_element_on_the_supply_without_an_owner_fails():
    with pytest.raises(SupplyError, match="xtwo"):
        supply.split(INNER, "inner", "inner_split", {"xone": "first", "xtie*": "tie"})


def test_a_missing_subcircuit_or_port_fails():
    with pytest.raises(SupplyError):
        supply.split(INNER, "other", "other_split", {"x*": "all"})
    with pytest.raises(SupplyError):
        supply.split(INNER.replace(".ends inner", ""), "inner", "inner_split", {"x*": "all"})
    with pytest.raises(SupplyError):
        supply.split(INNER, "inner", "inner_split", {"x*": "all"}, port="vpwr")


def test_the_core_splits_into_every_block_but_the_filter():
    oscillator, inner = supply.split((ROOT / "spice/oscillator.sp").read_text(), "oscillator",
                                     "oscillator_metered", integer.OSCILLATOR_OWNERS)
    core, outer = supply.split((ROOT / "spice/pll_core.sp").read_text(), "pll_core", "pll_core_metered",
                               dict(integer.CORE_OWNERS, xosc=inner), renames={"oscillator": "oscillator_metered"})
    assert sorted(outer) == sorted(set(integer.BLOCKS) - set(integer.PASSIVE))
    for text in (oscillator, core):
        body = [line.split("$")[0].split() for line in text.splitlines()[1:-1]]
        for fields in body:
            if fields and fields[0].lower().startswith("x") and fields[0].lower() != "xosc":
                assert "vdd" not in fields, fields
