import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import integer  # noqa: E402

from coiquad import ngspice  # noqa: E402

VDD = 1.8
PERIOD = 20e-9
NEXT_EDGE = 50e-9
CURRENTS = {"bias": 0.07e-3, "pfd": 0.01e-3, "cp": 0.02e-3, "vforce": 0.0, "v2i": 0.39e-3, "ring": 0.28e-3,
            "outbuf": 0.94e-3, "dutyreg": 0.03e-3, "divider": 0.42e-3, "retime": 0.05e-3}


def trapezoid(time, rises, high=PERIOD / 2, edge=200e-12):
    value = np.zeros_like(time)
    for rise in rises:
        start = rise - edge / 2
        value += np.clip((time - start) / edge, 0, 1) - np.clip((time - start - edge - high) / edge, 0, 1)
    return VDD * value


def synthetic_run(beta, lag=10e-12, rises=None):
    """A locked run as the bench reads it: reference, fb_clk, a phase-modulated clk0 and constant branch currents."""
    cycles = integer.SETTLE_CYCLES + integer.MEASURED_CYCLES
    time = np.arange(0, NEXT_EDGE + cycles * PERIOD + 1e-9, 5e-12)
    if rises is None:
        rises = NEXT_EDGE + PERIOD * np.arange(cycles + 1)
    phase = 2 * np.pi * 800e6 * (time - 0.3e-9) + beta * np.sin(2 * np.pi * 50e6 * time + 0.7)
    table = {"time": time, "v(ref)": trapezoid(time, rises),
             "v(fb_clk)": trapezoid(time, np.r_[30e-9, NEXT_EDGE + lag + PERIOD * np.arange(cycles + 1)], 2e-9),
             "v(clk0)": 0.5 * VDD * (1 + np.sin(phase)), "v(vctrl)": np.full(time.size, 0.97)}
    for block, current in CURRENTS.items():
        table[f"i(vbr_{block})"] = np.full(time.size, current)
    table["i(vip)"] = np.full(time.size, sum(CURRENTS.values()))
    log = (f"free_edge = {30e-9:.6e}\nnext_edge = {NEXT_EDGE:.6e}\nreference_period = {PERIOD:.6e}\n"
           "Total analysis time (seconds) = 12.5\nTransient timepoints = 4000\n")
    bench = SimpleNamespace(vdd=VDD, metered=list(CURRENTS))
    needs = {"band": 34, "icp": 21, "vctrl": 0.97, "oscillator_hz": 799.0e6, "decks": 10}
    return bench, needs, table, log


def test_a_known_run_gives_its_spur_power_and_lock():
    beta = 2 * 10 ** (-50 / 20)
    figures = integer.analyse(*synthetic_run(beta))
    assert figures["spur_dbc"] == pytest.approx(-50.0, abs=0.1)
    assert figures["spur_first_half_dbc"] == pytest.approx(-50.0, abs=0.1)
    assert figures["spur_second_half_dbc"] == pytest.approx(-50.0, abs=0.1)
    assert figures["spur_floor_dbc"] < -80
    assert figures["power_mw"] == pytest.approx(VDD * sum(CURRENTS.values()) * 1e3, rel=1e-6)
    assert figures["outbuf_power_mw"] == pytest.approx(VDD * 0.94, rel=1e-6)
    assert figures["ring_power_mw"] == pytest.approx(VDD * 0.28, rel=1e-6)
    assert figures["lpf_power_mw"] == 0.0
    assert sum(figures[f"{block}_share_pct"] for block in integer.BLOCKS) == pytest.approx(100.0)
    assert figures["f_out_mhz"] == pytest.approx(800.0)
    assert figures["lock_ppm"] == pytest.approx(0.0, abs=1.0)
    assert figures["phase_error_first_ps"] == pytest.approx(10.0, abs=1.0)


def test_twice_the_modulation_reads_six_db_more():
    beta = 2 * 10 ** (-50 / 20)
    once = integer.analyse(*synthetic_run(beta))["spur_dbc"]
    twice = integer.analyse(*synthetic_run(2 * beta))["spur_dbc"]
    assert twice - once == pytest.approx(6.02, abs=0.1)


def test_a_run_short_of_reference_edges_fails():
    cycles = integer.SETTLE_CYCLES + integer.MEASURED_CYCLES
    with pytest.raises(SystemExit):
        integer.analyse(*synthetic_run(0.01, rises=NEXT_EDGE + PERIOD * np.arange(cycles - 1)))


def test_branches_that_do_not_add_up_fail():
    bench, needs, table, log = synthetic_run(0.01)
    table["i(vip)"] = table["i(vip)"] * 1.01
    with pytest.raises(SystemExit):
        integer.analyse(bench, needs, table, log)


def test_a_missed_plan_or_a_missing_measure_fails():
    with pytest.raises(SystemExit):
        integer.analyse(*synthetic_run(0.01, lag=400e-12))
    bench, needs, table, log = synthetic_run(0.01)
    with pytest.raises(ngspice.SimulationError):
        integer.analyse(bench, needs, table, log.replace("next_edge", "next"))


def state_lines(skip=()):
    lines = [".ic v(vctrl)=0.99"]
    for phase in integer.PHASES:
        if f"vadj{phase}" not in skip:
            lines.append(f".ic v(xcore.xosc.vadj{phase})=0.86")
        lines.append(f".ic v(xcore.xosc.xbuf{phase}.gate)=0.85")
        lines.append(f".ic v(xcore.xosc.xbuf{phase}.gate_extra)=0.5")
    return "\n".join(lines) + "\n"


def test_running_state_moves_regulators_and_gates(tmp_path):
    state = tmp_path / "core_state.inc"
    state.write_text(state_lines())
    text = integer.running_state(state).read_text()
    assert ".ic v(xcore.xosc.vadj90)=1.05\n" in text
    assert ".ic v(xcore.xosc.xbuf270.gate)=1.002\n" in text
    assert ".ic v(xcore.xosc.xbuf0.gate_extra)=0.5\n" in text
    assert ".ic v(vctrl)=0.99\n" in text


def test_running_state_fails_without_a_regulator(tmp_path):
    state = tmp_path / "core_state.inc"
    state.write_text(state_lines(skip=("vadj180",)))
    with pytest.raises(SystemExit, match="vadj180"):
        integer.running_state(state)


def test_locked_control_keeps_trtol_and_the_ring_step():
    block = integer.locked_control(["v(ref)"], "locked.txt", VDD, 7)
    assert block.count("set xtrtol=7\n") == 1
    step = float(re.search(r"^tran 20p \S+ 0 (\S+)$", block, re.MULTILINE).group(1))
    assert step == pytest.approx(1 / (integer.RING_STEPS * 800e6), rel=1e-3)
