import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import phases  # noqa: E402

from coiquad import ngspice  # noqa: E402

STEPS = [(34, 0.985, 800e6, 0.502), (29, 0.853, 600e6, 0.466), (29, 0.544, 400e6, 0.434)]
NODES = ["xbuffer0.b", "clk90", "xregulator0.avg"]


def kick_log(path, means):
    lines = [f"mean_p{name}             =  {mean:.6e} from=  1.33e-09 to=  4.0e-09"
             for name, mean in zip(phases.NAMES, means)]
    path.write_text("Circuit: probe\n" + "\n".join(lines) + "\n")


def test_the_running_middle_is_the_mean_of_the_four_nodes(tmp_path):
    kick_log(tmp_path / "probe_0.log", (0.52, 0.41, 0.37, 0.44))
    assert phases.running_middle(tmp_path, "probe_0") == pytest.approx(0.435)


def test_a_missing_log_or_node_mean_fails(tmp_path):
    with pytest.raises(phases.BenchError):
        phases.running_middle(tmp_path, "probe_0")
    (tmp_path / "probe_1.log").write_text("mean_p0 = 0.5\nmean_p90 = 0.5\nmean_p180 = 0.5\n")
    with pytest.raises(ngspice.SimulationError):
        phases.running_middle(tmp_path, "probe_1")


def test_each_frequency_has_its_own_windows_at_the_800_mhz_step():
    parts = phases.schedule(STEPS)
    for (_, _, freq, _), part, settle in zip(STEPS, parts, phases.SETTLE_CYCLES):
        period = 1 / freq
        assert part["step"] == pytest.approx(1 / (800e6 * phases.STEPS_PER_CYCLE))
        assert part["end"] == pytest.approx((settle + phases.MEASURED_CYCLES + 1) * period)
        assert part["last"][1] - part["last"][0] == pytest.approx(phases.MEASURED_CYCLES * period)
        assert part["first_half"][1] == pytest.approx(part["second_half"][0])
        assert part["last"][1] < part["end"] < part["stop"] < part["end"] + part["step"]


def measured_runs(lines):
    """Indices of the transients longer than a few steps."""
    return [index for index, line in enumerate(lines)
            if line.startswith("tran ") and float(line.split()[2]) > 4 * float(line.split()[1])]


def first_reset(lines, tran):
    """Index of the first reset after the transient before tran (or the start)."""
    before = [index for index in measured_runs(lines) if index < tran]
    start = before[-1] if before else 0
    return next(index for index in range(start, tran) if lines[index] == "reset")


def test_the_first_frequency_starts_from_the_operating_point_and_the_rest_from_the_one_before():
    lines = phases.control(1.8, STEPS, phases.schedule(STEPS), NODES).splitlines()
    assert lines[0] == "op"
    trans = measured_runs(lines)
    resets = [first_reset(lines, tran) for tran in trans]
    assert len(trans) == 3
    first = lines[:resets[0]]
    assert f"let level = v(vadj90) + {phases.VADJ_RISES[0]:.4g}" in first
    assert "let level = v(xregulator270.avg)" in first
    for later, (before, after) in enumerate(zip(phases.VADJ_RISES[:-1], phases.VADJ_RISES[1:]), start=1):
        block = lines[trans[later - 1]:resets[later]]
        window = phases.schedule(STEPS)[later - 1]["last"]
        assert f"meas tran vadj_end0 avg v(vadj0) from={window[0]:.6g} to={window[1]:.6g}" in block
        assert f"let level = vadj_end0 + {after - before:.4g}" in block
        assert f"let level = gate_end180 + {phases.GATE_SHARE * (after - before):.4g} + {phases.KICK}" in block
        assert any(line.startswith("  echo FAIL") for line in block)
    starts = [0] + trans[:-1]
    for (code, vctrl, _, middle), start, reset in zip(STEPS, starts, resets):
        block = lines[start:reset]
        assert f"alterparam vctrl_level = {vctrl:.6g}" in block
        assert f"alterparam kick_middle = {middle:.4f}" in block
        assert f"alterparam bit0_level = {1.8 if code & 1 else 0:g}" in block
        assert f"alterparam bit5_level = {1.8 if code & 32 else 0:g}" in block
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == [
        "phases_800.data", "phases_600.data", "phases_400.data"]


def test_the_run_takes_the_bench_step_and_the_operating_point_keeps_its_solver(tmp_path):
    parts = phases.schedule(STEPS)
    run = phases.deck(tmp_path / "phases.sp", "header.spice", "cells.spice", 1.8, STEPS, phases.initial_conditions(),
                      phases.control(1.8, STEPS, parts, NODES), options=f"trtol={phases.TRTOL:g}")
    options = [line for line in run.read_text().splitlines() if line.startswith(".options")]
    assert options == [".options method=trap klu trtol=50"]
    start = phases.deck(tmp_path / "nominal_op.sp", "header.spice", "cells.spice", 1.8, STEPS, "", "op", solver="")
    assert [line for line in start.read_text().splitlines() if line.startswith(".options")] == [".options method=trap"]
    lines = phases.control(1.8, STEPS, parts, NODES).splitlines()
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert all(lines[index + 1] == "rusage all" for index in trans)


def test_nodesets_become_guess_parameters_in_order():
    text, nodes = phases.guess_parameters(".nodeset v(clk0)=1.798\n.nodeset v(xbuffer0.gate)=0.853\n")
    assert nodes == ["clk0", "xbuffer0.gate"]
    assert text.splitlines() == [".param guess0=1.798", ".nodeset v(clk0)={guess0}",
                                 ".param guess1=0.853", ".nodeset v(xbuffer0.gate)={guess1}"]


def test_a_garbled_or_empty_nodeset_list_fails():
    with pytest.raises(phases.BenchError):
        phases.guess_parameters(".nodeset v(clk0)=1.798\n.ic v(clk90)=0\n")
    with pytest.raises(phases.BenchError):
        phases.guess_parameters("")


def test_the_first_start_becomes_the_guess_of_the_later_ones_which_are_solved_twice():
    parts = phases.schedule(STEPS)
    lines = phases.control(1.8, STEPS, parts, NODES).splitlines()
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    runs = measured_runs(lines)
    assert len(trans) == 5 and runs == [trans[0], trans[2], trans[4]]
    saves = [lines[index - 1].split()[1:] for index in trans]
    assert saves[0] == saves[1] == saves[3] == phases.SAVED + ["v(xbuffer0.b)"]
    assert saves[2] == saves[4] == phases.SAVED
    for short, part in ((trans[1], parts[1]), (trans[3], parts[2])):
        assert lines[short] == f"tran {part['step']:.4g} {2 * part['step']:.4g} 0 {part['step']:.4g}"
    updates = [index for index, line in enumerate(lines) if line == "alterparam guess0 = $&level"]
    assert len(updates) == 3
    assert trans[0] < updates[0] < trans[1] < updates[1] < trans[2] < trans[3] < updates[2] < trans[4]
    assert not any(line.startswith("wrdata") for line in lines[trans[1]:trans[2]] + lines[trans[3]:trans[4]])
    for update in updates:
        block = lines[update - 1:update + 2 * len(NODES) - 1]
        for number, node in enumerate(NODES):
            assert block[2 * number:2 * number + 2] == [f"let level = v({node})[0]", f"alterparam guess{number} = $&level"]
    assert not any(line.startswith("alterparam guess") for line in lines[:trans[0]])
