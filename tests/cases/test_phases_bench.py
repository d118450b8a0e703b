import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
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


def test_the_fine_run_steps_at_its_fraction_of_the_period_and_measures_after_its_lead():
    part = phases.fine_part(812.5e6)
    period = 1 / 812.5e6
    assert part["step"] == pytest.approx(period / phases.FINE_STEPS_PER_CYCLE)
    assert part["last"][0] == pytest.approx(phases.FINE_LEAD_CYCLES * period)
    assert part["last"][1] - part["last"][0] == pytest.approx(phases.FINE_CYCLES * period)
    assert part["last"][1] < part["stop"] < part["last"][1] + period
    assert part["first_half"] == pytest.approx((part["last"][0], part["last"][0] + phases.FINE_CYCLES // 2 * period))
    assert part["second_half"] == pytest.approx((part["first_half"][1], part["last"][1]))


def tran_lines(lines):
    return [index for index, line in enumerate(lines) if line.startswith("tran ")]


def test_the_first_block_starts_from_the_operating_point_and_prints_its_start_and_end():
    part = phases.schedule(STEPS)[0]
    lines = phases.first_control(1.8, STEPS[0], part, NODES).splitlines()
    assert lines[0] == "op"
    trans = tran_lines(lines)
    assert len(trans) == 1
    assert lines[trans[0]] == f"tran {part['step']:.4g} {part['stop']:.6g} 0 {part['step']:.4g}"
    before = lines[:trans[0]]
    assert f"let level = v(vadj90) + {phases.VADJ_RISES[0]:.4g}" in before
    assert "let level = v(xreg270.avg) - 0.021" in before
    assert "let level = v(xbuf0.gate) + 0.1474 - 0.2" in before and "let level = v(xbuf180.gate) + 0.1474 + 0.2" in before
    assert f"alterparam vctrl_level = {STEPS[0][1]:.6g}" in before
    assert f"alterparam kick_middle = {STEPS[0][3]:.4f}" in before
    assert "alterparam bit1_level = 1.8" in before and "alterparam bit0_level = 0" in before
    saved = lines[trans[0] - 1].split()[1:]
    assert saved[:len(phases.SAVED)] == phases.SAVED
    assert "v(xbuffer0.b)" in saved and "v(p0)" in saved
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["phases_800_1.data"]
    after = lines[trans[0]:]
    starts = [line for line in after if line.startswith('echo "start ')]
    ends = [line for line in after if line.startswith('echo "snapshot ')]
    assert [line.split()[2] for line in starts] == NODES
    assert [line.split()[2] for line in ends] == phases.snapshot_nodes(NODES)
    assert "let point = 0" in after and "let point = length(time) - 1" in after


def test_a_further_block_starts_from_its_deck_and_prints_its_end():
    part = phases.window_part(1 / (32 * 800e6), 812e6, phases.MORE_CYCLES)
    lines = phases.continued_control(part, NODES, 3).splitlines()
    assert "op" not in lines and not any(line.startswith("alterparam") for line in lines)
    assert len(tran_lines(lines)) == 1
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["phases_800_3.data"]
    assert [line.split()[2] for line in lines if line.startswith('echo "snapshot ')] == phases.snapshot_nodes(NODES)
    assert part["end"] == pytest.approx((phases.MORE_CYCLES + phases.MEASURED_CYCLES + 1) / 812e6)


def test_later_frequencies_start_from_the_settled_levels_and_each_is_solved_twice():
    parts = phases.schedule(STEPS)
    levels = {name: (f"{1.0 + index / 100:.6g}", f"{0.9 + index / 100:.6g}", "0.89") for index, name in enumerate(phases.NAMES)}
    lines = phases.later_control(1.8, STEPS[1:], parts[1:], NODES, levels).splitlines()
    trans = tran_lines(lines)
    assert len(trans) == 4
    rise = phases.VADJ_RISES[1] - phases.VADJ_RISES[0]
    first = lines[:trans[0]]
    assert f"let level = 1.01 + {rise:.4g}" in first
    assert f"let level = 0.92 + {phases.GATE_SHARE * rise:.4g} + {phases.KICK}" in first
    assert f"alterparam vctrl_level = {STEPS[1][1]:.6g}" in first
    for short, part in ((trans[0], parts[1]), (trans[2], parts[2])):
        assert lines[short] == f"tran {part['step']:.4g} {2 * part['step']:.4g} 0 {part['step']:.4g}"
    updates = [index for index, line in enumerate(lines) if line == "alterparam guess0 = $&level"]
    assert len(updates) == 2 and trans[0] < updates[0] < trans[1] < trans[2] < updates[1] < trans[3]
    for update in updates:
        block = lines[update - 1:update + 2 * len(NODES) - 1]
        for number, node in enumerate(NODES):
            assert block[2 * number:2 * number + 2] == [f"let level = v({node})[0]", f"alterparam guess{number} = $&level"]
    window = parts[1]["last"]
    between = lines[trans[1]:trans[2]]
    assert f"meas tran vadj_end0 avg v(vadj0) from={window[0]:.6g} to={window[1]:.6g}" in between
    assert f"let level = vadj_end0 + {phases.VADJ_RISES[2] - phases.VADJ_RISES[1]:.4g}" in between
    assert any(line.startswith("  echo FAIL") for line in between)
    assert f"alterparam vctrl_level = {STEPS[2][1]:.6g}" in between
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["phases_600.data", "phases_400.data"]
    assert all(lines[index + 1] == "rusage all" for index in trans)


def test_points_are_read_by_label_and_a_missing_or_garbled_node_fails():
    log = "\n".join(["start xbuffer0.b 0.25", "snapshot xbuffer0.b 1.75", "snapshot clk90 -0.012",
                     "snapshot vadj0 1.0153", "noise line"])
    assert phases.read_points(log, "snapshot", ["xbuffer0.b", "clk90"]) == {"xbuffer0.b": 1.75, "clk90": -0.012}
    assert phases.read_points(log, "start", ["xbuffer0.b"]) == {"xbuffer0.b": 0.25}
    with pytest.raises(phases.BenchError):
        phases.read_points(log, "start", ["xbuffer0.b", "clk90"])
    with pytest.raises(phases.BenchError):
        phases.read_points("snapshot clk90 nan\n", "snapshot", ["clk90"])
    with pytest.raises(phases.BenchError):
        phases.read_points("snapshot clk90 1.2.3\n", "snapshot", ["clk90"])
    assert phases.held({"clk90": -0.012, "xbuffer0.b": 1.75}).splitlines() == [
        ".ic v(clk90)=-0.012", ".ic v(xbuffer0.b)=1.75"]


def test_window_levels_are_the_means_of_each_phase_over_the_window():
    time = np.linspace(0, 10e-9, 101)
    table = {"time": time}
    for index, name in enumerate(phases.NAMES):
        table[f"v({phases.vadj_node(name)})"] = 1.0 + 0.01 * index + 0 * time
        table[f"v({phases.gate_node(name)})"] = np.where(time < 5e-9, 0.8, 1.0)
        table[f"v({phases.average_node(name)})"] = time / 10e-9
    levels = phases.window_levels(table, (5e-9, 10e-9))
    assert [float(levels[name][0]) for name in phases.NAMES] == pytest.approx([1.0, 1.01, 1.02, 1.03])
    assert float(levels["90"][1]) == pytest.approx(1.0)
    assert float(levels["270"][2]) == pytest.approx(0.75)


def test_the_deck_holds_the_product_oscillator_and_the_run_takes_the_bench_step(tmp_path):
    part = phases.schedule(STEPS)[0]
    run = phases.deck(tmp_path / "phases.sp", "header.spice", "cells.spice", 1.8, STEPS, phases.initial_conditions(),
                      phases.first_control(1.8, STEPS[0], part, NODES), options=f"trtol={phases.TRTOL:g}")
    text = run.read_text().splitlines()
    assert [line for line in text if line.startswith(".options")] == [".options method=trap klu trtol=50"]
    names = [line.split()[0].lower() for line in text if line[:1] and line[0] in "xX"]
    assert names[:10] == ["xv2i", "xring", "xbuf0", "xbuf90", "xbuf180", "xbuf270", "xreg0", "xreg90", "xreg180", "xreg270"]
    assert names[10:13] == ["xdummy_cell0", "xdummy_out0", "xdummy_retime0"] and names[-1] == "xbias"
    assert "xmmd" not in names and "xretime" not in names
    assert "xdummy_cell0 tap0 dummy_q0 vdd dummy_mod0 vss vdd vdd vss tspc23" in text
    assert not any("fb_clk" in line.split("$")[0] for line in text)
    assert ".ic v(p0)={kick_middle-0.2} v(p90)={kick_middle-0.2} v(p180)={kick_middle+0.2} v(p270)={kick_middle+0.2}" in text
    start = phases.deck(tmp_path / "nominal_op.sp", "header.spice", "cells.spice", 1.8, STEPS, "", "op", solver="")
    assert [line for line in start.read_text().splitlines() if line.startswith(".options")] == [".options method=trap"]


def test_an_oscillator_without_its_divider_or_dummies_fails():
    text = (ROOT / "spice/oscillator.sp").read_text()
    with pytest.raises(phases.BenchError):
        phases.oscillator(text.replace("xmmd ", "xdivider "))
    with pytest.raises(phases.BenchError):
        phases.oscillator("\n".join(line for line in text.splitlines() if not line.startswith("xdummy_")))
    with pytest.raises(phases.BenchError):
        phases.oscillator(text.replace(".subckt oscillator", ".subckt vco"))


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


def test_the_head_unit_is_the_ring_device_on_its_first_port_and_continued_lines_are_joined():
    assert phases.head_unit((ROOT / "spice/ring.sp").read_text()).startswith("sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ")
    text = """.subckt ring bias b0 p0 vdd vss
Xswitch0 core gate0 tail0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xhead0 tail0 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6
+ l=2 $ unit
.ends ring
"""
    assert phases.head_unit(text) == "sky130_fd_pr__pfet_01v8_lvt w=6 l=2"
    with pytest.raises(phases.BenchError):
        phases.head_unit(text.replace("tail0 bias vdd", "tail0 gate0 vdd"))
    with pytest.raises(phases.BenchError):
        phases.head_unit(text.replace(".subckt ring", ".subckt core"))


def test_the_settling_step_puts_the_period_half_way_between_two_whole_counts():
    period = 1 / 812.5e6
    step = phases.settle_step(period)
    assert period / step == pytest.approx(32.5)
    assert step == pytest.approx(37.869e-12, rel=1e-4)
    for bad in (0.0, -period, float("nan")):
        with pytest.raises(phases.BenchError):
            phases.settle_step(bad)
