import re
from pathlib import Path

import pytest

from coiquad import netlist

ROOT = Path(__file__).resolve().parents[2]
INSTANCE = re.compile(r"^\s*(x\S*pfd\S*)\s+(.*?)\s+pfd\s*$", re.IGNORECASE | re.MULTILINE)


def ports(text, name):
    found = re.findall(rf"^\.subckt\s+{name}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise netlist.NetlistError(f"{len(found)} definitions of {name}")
    return found[0].split()


def pfd_nets(text):
    """The nets of every pfd instance in a deck or a deck template, by instance name."""
    found = {name: nets.split() for name, nets in INSTANCE.findall(text)}
    if not found:
        raise netlist.NetlistError("no pfd instance")
    return found


def enable_net(core_text, pfd_ports):
    nets = pfd_nets(core_text)
    if len(nets) != 1:
        raise netlist.NetlistError(f"{len(nets)} pfd instances in the core")
    (instance, connected), = nets.items()
    if len(connected) != len(pfd_ports):
        raise netlist.NetlistError(f"{instance} has {len(connected)} nets for {len(pfd_ports)} ports")
    return dict(zip(pfd_ports, connected))["en"]


PFD_PORTS = ports((ROOT / "spice/pfd.sp").read_text(), "pfd")


def test_pfd_has_an_enable():
    assert "en" in PFD_PORTS


def test_pll_core_enables_the_pfd_with_the_pump():
    assert enable_net((ROOT / "spice/pll_core.sp").read_text(), PFD_PORTS) == "cp_en"


@pytest.mark.parametrize("path", ["benches/pfd_tb.sp", "benches/cp_gain_tb.sp", "benches/loop.py",
                                  "benches/model_bench.py", "coiquad/pump.py", "spice/pll_core.sp"])
def test_every_instance_has_every_port(path):
    for instance, nets in pfd_nets((ROOT / path).read_text()).items():
        assert len(nets) == len(PFD_PORTS), f"{path}: {instance}"


def test_enable_on_another_pin_is_seen():
    core = "xpfd ref fb_clk up upb dn dnb cp_en vdd vss pfd\n"
    assert enable_net(core, PFD_PORTS) != "cp_en"


def test_an_instance_without_the_enable_fails():
    with pytest.raises(netlist.NetlistError):
        enable_net("xpfd ref fb_clk up upb dn dnb vdd vss pfd\n", PFD_PORTS)


def test_a_core_without_a_pfd_fails():
    with pytest.raises(netlist.NetlistError):
        enable_net("xcp up upb dn dnb cp_en pcp ncp cp_out vdd vss cp\n", PFD_PORTS)
