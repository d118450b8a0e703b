import re
import sys
from pathlib import Path

import numpy as np
import pytest

from coiquad import ngspice, vco_sweep
from coiquad.vco_sweep import Session, SessionOscillator, SweepError, session_netlist

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

RC = """* rc step
v1 a 0 pulse(0 1 1n 10p 10p 20n 40n)
r1 a b 1k
c1 b 0 1p
.end
"""

HELD = """* node held at the kick level during the operating point only
Vhold hold 0 0
Vkick kick 0 0
Bkick n kick I = (v(n) - v(kick)) * v(hold) * (time > 0 ? 0 : 1e3)
r1 n 0 1k
c1 n 0 1p
.end
"""


def session(tmp_path, text, name="circuit.sp"):
    deck = tmp_path / name
    deck.write_text(text)
    return Session(deck, tmp_path / "session.log")


def delay(run):
    text = run.send(["tran 10p 10n", "meas tran tdelay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1",
                     "destroy all"])
    return ngspice.measures(text, ["tdelay"])["tdelay"]


def test_session_runs_altered_circuit_without_parsing_again(tmp_path):
    run = session(tmp_path, RC)
    try:
        first = delay(run)
        run.send(["alter r1 = 2k"])
        second = delay(run)
    finally:
        run.close()
    assert first == pytest.approx(0.693e-9, rel=0.02)
    assert second == pytest.approx(2 * first, rel=0.02)
    assert (tmp_path / "session.log").read_text().count("Circuit:") == 1


def test_session_fails_on_a_failed_measure(tmp_path):
    run = session(tmp_path, RC)
    try:
        with pytest.raises(ngspice.SimulationError):
            run.send(["tran 10p 10n", "meas tran never when v(b)=5 rise=1"])
    finally:
        run.close()


def test_session_fails_on_a_circuit_that_does_not_load(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        session(tmp_path, "* no circuit\nx1 a b nosuchcell\n.end\n")


def test_closed_session_refuses_commands(tmp_path):
    run = session(tmp_path, RC)
    run.close()
    with pytest.raises(ngspice.SimulationError):
        run.send(["op"])


def test_hold_sets_the_start_and_lets_go(tmp_path):
    run = session(tmp_path, HELD)
    try:
        values = {}
        for hold in (1, 0):
            text = run.send([f"alter vhold dc = {hold}", "alter vkick dc = 1", "tran 10p 3n",
                             "meas tran start find v(n) at=0", "meas tran later find v(n) at=1n", "destroy all"])
            values[hold] = ngspice.measures(text, ["start", "later"])
    finally:
        run.close()
    assert values[1]["start"] == pytest.approx(1.0, abs=1e-3)
    assert values[1]["later"] == pytest.approx(np.exp(-1.0), rel=0.02)
    assert abs(values[0]["start"]) < 1e-6


def fake_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\n.ends\n" for name in ("bias", "v2i", "ring", "outbuf")))
    return path


def tuning_deck(tmp_path, middle=0.45):
    import vco

    return vco.write_deck(tmp_path / "deck.sp", tmp_path / "header.spice", fake_cells(tmp_path), 1.8, 29, 0.6,
                          middle=middle).read_text()


def test_session_netlist_holds_each_ring_node(tmp_path):
    text = session_netlist(tuning_deck(tmp_path))
    assert ".control" not in text and not re.search(r"^\.ic ", text, re.MULTILINE)
    assert "kick_middle" not in text
    for node in ("p0", "p90", "p180", "p270"):
        assert f"Vkick_{node} kick_{node} vss 0" in text
        assert re.search(rf"^Bkick_{node} {node} kick_{node} I = ", text, re.MULTILINE)
    assert text.rstrip().endswith(".end")


def test_session_netlist_refuses_a_deck_without_its_kick(tmp_path):
    text = tuning_deck(tmp_path)
    with pytest.raises(SweepError):
        session_netlist(re.sub(r"^\.ic .*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(SweepError):
        session_netlist(text[:text.index(".control")])


class FakeSession:
    """Answers a SessionOscillator's commands with a ring at a fixed frequency and middle."""

    def __init__(self, workdir, freq, middle):
        self.workdir, self.freq, self.middle = Path(workdir), freq, middle
        self.lines = []

    def send(self, lines):
        self.lines += lines
        output = []
        for line in lines:
            if line.startswith("print kick_level"):
                output.append("kick_level = 6.000000e-01")
            elif line.startswith("meas tran mean_"):
                output.append(f"{line.split()[2]} = {self.middle + 0.01:.6e}")
            elif line.startswith("wrdata"):
                words = line.split()
                time = np.arange(0, 12e-9, 1e-11)
                phases = [self.middle + 0.4 * np.sin(2 * np.pi * self.freq * time - k * np.pi / 2) for k in range(4)]
                np.savetxt(self.workdir / words[1], np.column_stack([time] + phases),
                           header=" ".join(["time"] + words[2:]), comments="")
        return "\n".join(output)

    def close(self):
        pass


def test_session_oscillator_sets_the_code_bits_and_reads_the_ring(tmp_path):
    ring = SessionOscillator("header.spice", "cells.spice", tmp_path, 1.8, (0.5, 1.2))
    ring.session = FakeSession(tmp_path, 500e6, 0.5)
    found = ring([(5, "low")])
    assert found[0] == pytest.approx(500e6, rel=1e-3)
    bits = {int(match[0]): float(match[1]) for match in re.findall(r"alter vbit(\d) dc = (\S+)", "\n".join(ring.session.lines))}
    assert bits == {0: 1.8, 1: 0.0, 2: 1.8, 3: 0.0, 4: 0.0, 5: 0.0}
    assert "alter vcontrol dc = 0.5000" in ring.session.lines
    assert ring.found == 1
    assert ring.middles[(5, 0.5)] == pytest.approx(0.5, abs=1e-3)


def test_session_oscillator_kicks_about_the_found_middle(tmp_path):
    ring = SessionOscillator("header.spice", "cells.spice", tmp_path, 1.8, (0.5, 1.2))
    ring.session = FakeSession(tmp_path, 500e6, 0.5)
    ring([(5, "low")])
    kicks = [float(value) for value in re.findall(r"alter vkick_p0 dc = (\S+)", "\n".join(ring.session.lines))]
    # the kick run about half the core supply, then the measured run about the kick run's middle
    assert kicks == pytest.approx([0.6 - 0.15, 0.51 - 0.15])


def test_session_oscillator_runs_again_about_a_middle_far_off(tmp_path):
    ring = SessionOscillator("header.spice", "cells.spice", tmp_path, 1.8, (0.5, 1.2))
    ring.session = FakeSession(tmp_path, 500e6, 0.5)
    ring.run((7, 0.5), 500e6, middle=0.58)
    runs = [line for line in ring.session.lines if line.startswith("tran ") and " 0 " not in line]
    kicks = [float(value) for value in re.findall(r"alter vkick_p180 dc = (\S+)", "\n".join(ring.session.lines))]
    assert len(runs) == 2
    assert kicks == pytest.approx([0.58 + 0.15, 0.5 + 0.15], abs=2e-3)
    assert ring.found == 0
