import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import phases  # noqa: E402

from coiquad import ngspice  # noqa: E402

STEPS = [(34, 0.985, 800e6, 0.502), (29, 0.853, 600e6, 0.466), (29, 0.544, 400e6, 0.434)]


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
    for (_, _, freq, _), part, probes in zip(STEPS, parts, phases.PROBE_RUNS):
        period = 1 / freq
        settle = math.ceil(phases.START_TIME / period)
        assert settle * period >= phases.START_TIME
        assert part["step"] == pytest.approx(1 / (800e6 * phases.STEPS_PER_CYCLE))
        assert part["end"] == pytest.approx((settle + phases.MEASURED_CYCLES + 1) * period)
        assert part["last"][1] - part["last"][0] == pytest.approx(phases.MEASURED_CYCLES * period)
        assert part["first_half"][1] == pytest.approx(part["second_half"][0])
        assert part["last"][1] < part["end"] < part["stop"] < part["end"] + part["step"]
        assert len(part["probes"]) == probes
        for probe in part["probes"]:
            assert probe["stop"] - probe["open"] > (phases.PROBE_CYCLES + 1.5) * period


def control_lines():
    return phases.control(1.8, STEPS, phases.schedule(STEPS)).splitlines()


def test_every_transient_starts_from_the_balance_and_carried_levels():
    lines = control_lines()
    assert lines[0] == "op"
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(resets) == len(trans) == sum(phases.PROBE_RUNS) + 3
    assert all(reset + 2 == tran for reset, tran in zip(resets, trans))
    first = lines[:resets[0]]
    assert f"let level = v(xregulator90.avg) - {phases.BALANCE_DROP}" in first
    assert f"let level = v(vadj90) + {phases.VADJ_RISES[0]}" in first
    for reset in resets:
        block = lines[reset - 20:reset]
        assert "alterparam avg_start270 = $balance270" in block
        assert "alterparam vadj_start0 = $vadj0" in block
        assert f"let level = $gate180 + {phases.KICK}" in block
        assert f"let level = $gate0 - {phases.KICK}" in block


def test_probes_step_vadj_to_the_balance_and_the_data_is_written_once_a_frequency():
    lines = control_lines()
    text = "\n".join(lines)
    assert "let rate = 2 * (probe800_1_late0 - probe800_1_early0) / (probe800_1_close0 - probe800_1_open0)" in text
    assert f"let level = probe800_1_avg0 + rate / {phases.REGULATOR_RATE:g}" in text
    assert "let error = probe800_1_mean0 - $balance0" in text
    assert "let level = (0 - error) / slope" in text
    assert "let slope = (error - ($last_error90)) / moved" in text
    assert text.count("let slope = (error") == 4 * (sum(phases.PROBE_RUNS) - len(phases.PROBE_RUNS))
    assert "meas tran probe600_1_close180 when v(clk180)=0.9 rise=5 td=1e-08" in text
    assert text.count("echo FAIL") == sum(phases.PROBE_RUNS) + 2
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == [
        "phases_800.data", "phases_600.data", "phases_400.data"]
    rise = phases.VADJ_RISES[1] - phases.VADJ_RISES[0]
    window = phases.schedule(STEPS)[0]["last"]
    assert f"meas tran vadj_end0 avg v(vadj0) from={window[0]:.6g} to={window[1]:.6g}" in lines
    assert f"let level = vadj_end0 + {rise:.4g}" in lines
    share = phases.GATE_SHARE
    assert f"let level = {share} * $vadj90 + {1 - share:.4g} * first_end90" in lines
    assert f"let level = {share} * $vadj180 + {1 - share:.4g} * probe400_1_first180" in lines
    for code, vctrl, _, middle in STEPS:
        assert f"alterparam vctrl_level = {vctrl:.6g}" in lines
        assert f"alterparam kick_middle = {middle:.4f}" in lines
