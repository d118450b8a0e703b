import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import loop  # noqa: E402

from coiquad import measure, ngspice  # noqa: E402


def typical_needs():
    """A settling run's needs built on the model tests' typical set, band 33 at 768.75 MHz."""
    from model import params as model_params
    from model.tuning import Tuning
    from test_model_params import typical

    values = typical()
    band = next(entry for entry in values["bands"] if entry["code"] == 33)
    vctrl = Tuning(model_params.load(values).band(33)).vctrl_for(loop.TARGET_HZ)
    pump = values["pump"]
    curve = {"unit_amp": pump["unit_amp"], "code": pump["code"], "lags_s": pump["lags_s"],
             "charges_c": pump["charges_c"], "reset_s": pump["reset_s"]}
    return {"band": 33, "icp": 18, "vctrl": vctrl, "curve": curve, "elements": values["filter"],
            "delay": values["divider"]["delay_s"], "temperature": 27.0, "low": values["window"]["vref_lo_v"],
            "high": values["window"]["vref_hi_v"], "tuning": list(zip(band["vctrl_v"], band["freq_hz"]))}


def modelled_errors(needs, cycles=60, lead_ns=2.0):
    from model import transient

    params = loop.model_parameters(needs, "tt", 1.8)
    trace = transient.bench_settle(params, 33, needs["icp"], needs["vctrl"], lead_s=lead_ns * 1e-9, cycles=cycles,
                                   nint=loop.NINT, frac=loop.FRAC)
    return params, trace


def test_agreement_of_the_model_with_itself_is_zero():
    needs = typical_needs()
    params, trace = modelled_errors(needs)
    first = 3e-9
    times = first + np.arange(60) * loop.REFERENCE_PERIOD
    found, pairs = loop.agreement(params, needs, first, times, trace.lag_s, 2.0)
    assert pairs.shape == (60, 3)
    assert found["agree_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["agree_cycles"] == 60


def test_agreement_sees_a_doubled_or_inverted_response():
    needs = typical_needs()
    params, trace = modelled_errors(needs)
    times = np.arange(60) * loop.REFERENCE_PERIOD
    assert loop.agreement(params, needs, 0.0, times, 2 * trace.lag_s, 2.0)[0]["agree_pct"] == pytest.approx(50.0, rel=1e-6)
    assert loop.agreement(params, needs, 0.0, times, -trace.lag_s, 2.0)[0]["agree_pct"] == pytest.approx(200.0, rel=1e-6)


def test_agreement_pairs_cycles_by_time_when_one_is_missing():
    needs = typical_needs()
    params, trace = modelled_errors(needs)
    keep = np.r_[0:20, 21:60]
    times = np.arange(60)[keep] * loop.REFERENCE_PERIOD + 1e-10
    found, _ = loop.agreement(params, needs, 0.0, times, trace.lag_s[keep], 2.0)
    assert found["agree_pct"] == pytest.approx(0.0, abs=1e-9)
    # the same errors shifted by one cycle no longer agree
    shifted, _ = loop.agreement(params, needs, 0.0, times + loop.REFERENCE_PERIOD, trace.lag_s[keep], 2.0)
    assert shifted["agree_pct"] > 5


def test_agreement_of_errors_not_one_a_cycle_fails():
    needs = typical_needs()
    params, trace = modelled_errors(needs)
    times = np.array([0.0, 1.0, 1.2, 3.0]) * loop.REFERENCE_PERIOD
    with pytest.raises(SystemExit):
        loop.agreement(params, needs, 0.0, times, trace.lag_s[:4], 2.0)


def test_model_parameters_of_garbled_needs_fail():
    from model import params as model_params

    needs = typical_needs()
    needs["elements"] = dict(needs["elements"], r1_ohm=-16e3)
    with pytest.raises(model_params.ParameterError):
        loop.model_parameters(needs, "tt", 1.8)
    needs = typical_needs()
    needs["tuning"] = needs["tuning"][1:3]
    with pytest.raises(model_params.ParameterError):
        loop.model_parameters(needs, "tt", 1.8)


def test_phase_errors_pair_edges_with_sign():
    reference = np.arange(40) * loop.REFERENCE_PERIOD
    late = reference + 2e-9
    times, errors = loop.phase_errors(reference, late)
    assert errors == pytest.approx(np.full(40, 2e-9))
    times, errors = loop.phase_errors(reference, reference - 1e-9)
    assert errors == pytest.approx(np.full(40, -1e-9))


def test_phase_errors_need_enough_cycles():
    reference = np.arange(5) * loop.REFERENCE_PERIOD
    with pytest.raises(SystemExit):
        loop.phase_errors(reference, reference)


def test_cost_reads_the_run_statistics():
    log = "Total analysis time (seconds) = 12.5\nTransient timepoints = 3400\n"
    assert loop.cost(log) == {"cpu_s": 12.5, "timesteps": 3400.0}


def test_cost_without_statistics_fails():
    with pytest.raises(SystemExit):
        loop.cost("Transient timepoints = 3400\n")


def linear_curve(band, vctrl):
    return 500e6 + 500e6 * (vctrl - 0.5) / 0.7


def curved_curve(band, vctrl):
    return 400e6 * math.exp(1.2 * (vctrl - 0.5))


def test_vctrl_for_target_on_a_straight_curve():
    # 768.75 MHz is 268.75 / 500 of the way up 0.7 V
    vctrl = loop.vctrl_for_target(linear_curve, 0, 0.5, 1.2, linear_curve(0, 0.5), linear_curve(0, 1.2))
    assert vctrl == pytest.approx(0.87625, abs=1e-6)


def test_vctrl_for_target_on_a_curved_curve():
    # ln(768.75 / 400) / 1.2 = 0.5443 V above 0.5 V
    vctrl = loop.vctrl_for_target(curved_curve, 0, 0.5, 1.2, curved_curve(0, 0.5), curved_curve(0, 1.2))
    assert vctrl == pytest.approx(1.0443, abs=2e-3)


def test_vctrl_for_target_outside_the_band_fails():
    def low_curve(band, vctrl):
        return 300e6 + 100e6 * vctrl

    with pytest.raises(SystemExit):
        loop.vctrl_for_target(low_curve, 0, 0.5, 1.2, low_curve(0, 0.5), low_curve(0, 1.2))


def test_reference_offsets_place_clearing_early_and_late_edges():
    edges = loop.reference_offsets(2e-9)
    assert len(edges) == loop.CLEARING_EDGES + loop.EARLY_CYCLES + loop.LATE_CYCLES
    anchors = [anchor for anchor, _, _ in edges]
    offsets = [offset for _, offset, _ in edges]
    highs = [high for _, _, high in edges]
    assert anchors == ["free"] + ["next"] * (loop.CLEARING_EDGES - 1 + loop.EARLY_CYCLES + loop.LATE_CYCLES)
    assert offsets[0] == pytest.approx(loop.CLEAR_DELAY_S)
    # the second clearing edge meets the next fb_clk edge
    assert offsets[1] == pytest.approx(0.0)
    # fb_clk early by 2 ns for four cycles, then late by 2 ns
    assert offsets[2:6] == pytest.approx([22e-9, 42e-9, 62e-9, 82e-9])
    assert offsets[6:] == pytest.approx([98e-9, 118e-9, 138e-9])
    # the high time before the turn is half the shorter gap, and after the zero-error edge likewise
    assert highs[5] == pytest.approx(8e-9 - loop.EDGE_S)
    assert highs[4] == pytest.approx(10e-9 - loop.EDGE_S)
    assert highs[1] == pytest.approx(10e-9 - loop.EDGE_S)
    assert highs[0] == pytest.approx(loop.CLEAR_HIGH_S)


@pytest.mark.parametrize("lead", [0.0, -1e-9, 6e-9])
def test_reference_offsets_need_a_lead_that_fits(lead):
    with pytest.raises(SystemExit):
        loop.reference_offsets(lead)


def test_reference_points_cross_half_supply_at_the_offsets():
    points = loop.reference_points([("next", 10e-9, 5e-9)], 1.8)
    times = [offset for _, offset, _ in points]
    levels = [level for _, _, level in points]
    assert np.interp(0.9, levels[0:2], times[0:2]) == pytest.approx(10e-9)
    assert np.interp(-0.9, [-levels[2], -levels[3]], times[2:4]) == pytest.approx(15e-9 + loop.EDGE_S)


PLAN_VECTORS = ["v(ref)", "v(fb_clk)", "v(cp_en)", "v(clk0)"]


def plan_deck(tmp_path, vectors, first=7.0e-9, second=12.2e-9, count=15):
    """A deck with fb_clk and clk0 from sources of known edges around the paused control."""
    vdd = 1.8
    period = 1 / loop.TARGET_HZ
    feedback = [first, second] + [second + k * count * period for k in range(1, 12)]
    points = ["0 0"]
    for rise in feedback:
        points += [f"{rise - 50e-12:.5e} 0", f"{rise + 50e-12:.5e} {vdd}",
                   f"{rise + 2e-9:.5e} {vdd}", f"{rise + 2.1e-9:.5e} 0"]
    data = tmp_path / "plan.txt"
    deck = tmp_path / "plan.sp"
    deck.write_text(f"""* paused control on known edges
Vfb fb_clk 0 PWL({' '.join(points)})
Vclk clk0 0 PULSE(0 {vdd} 0.4n 50p 50p {period / 2 - 50e-12:.5e} {period:.5e})
Vref ref_source 0 PWL(0 0 1n 0)
Rref ref_source ref 50
Cref ref 0 10f
Ven en_source 0 PWL(0 0 1n 0)
Ren en_source cp_en 50
Cen cp_en 0 10f
{loop.paused_control(vectors, data, vdd, 2e-9, count, "method=trap")}""")
    return deck, data, period


def test_paused_control_places_the_reference_on_known_edges(tmp_path):
    deck, data, period = plan_deck(tmp_path, PLAN_VECTORS)
    log = ngspice.run(deck)
    table = ngspice.read_table(data, ["time"] + PLAN_VECTORS)
    planned = ngspice.measures(log, ["free_edge", "next_edge"])
    assert planned["free_edge"] == pytest.approx(12.2e-9, abs=2e-12)
    next_edge = 12.2e-9 + 15 * period
    assert planned["next_edge"] == pytest.approx(next_edge, abs=2e-12)
    rises = measure.crossings(table["time"], table["v(ref)"], 0.9, "rise")
    expected = [12.2e-9 + loop.CLEAR_DELAY_S] + [next_edge + offset for _, offset, _ in loop.reference_offsets(2e-9)[1:]]
    assert rises == pytest.approx(expected, abs=5e-12)
    enable = measure.crossings(table["time"], table["v(cp_en)"], 0.9, "rise")
    assert enable.size == 1 and 12.2e-9 + loop.ENABLE_DELAY_S < enable[0] < 12.2e-9 + loop.ENABLE_DELAY_S + 0.5e-9
    assert table["time"][-1] == pytest.approx(next_edge + 138e-9 + loop.REFERENCE_PERIOD / 2, abs=50e-12)


def test_paused_control_follows_the_count_it_is_given(tmp_path):
    deck, data, period = plan_deck(tmp_path, PLAN_VECTORS, count=16)
    log = ngspice.run(deck)
    assert ngspice.measures(log, ["next_edge"])["next_edge"] == pytest.approx(12.2e-9 + 16 * period, abs=2e-12)


def test_paused_control_starts_from_the_presets_at_the_step_it_is_given():
    period = 1 / loop.TARGET_HZ
    for steps in (50, 70):
        block = loop.paused_control(["v(ref)"], "d.txt", 1.8, 2e-9, 15, "method=trap", steps)
        runs = [line for line in block.splitlines() if line.startswith("tran ")]
        assert len(runs) == 1
        fields = runs[0].split()
        assert fields[-1] == "uic"
        assert float(fields[-2]) == pytest.approx(period / steps, rel=1e-3)


def test_ring_steps_are_finer_only_below_freezing():
    assert loop.ring_steps(-40.0) == 70
    assert loop.ring_steps(27.0) == 50
    assert loop.ring_steps(125.0) == 50
    assert loop.ring_steps(-1.0) > loop.ring_steps(0.0)


def test_paused_control_without_the_ring_clock_fails(tmp_path):
    deck, _, _ = plan_deck(tmp_path, PLAN_VECTORS[:3])
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck)


def test_paused_control_with_the_next_edge_too_soon_fails(tmp_path):
    deck, _, _ = plan_deck(tmp_path, PLAN_VECTORS, count=4)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck)


def filter_table(start_v, end_v, mid_end_v=None):
    time = np.linspace(0, 100e-9, 101)
    mid_end_v = end_v if mid_end_v is None else mid_end_v
    return {"time": time,
            "v(xcore.cp_out)": np.linspace(start_v, end_v, 101),
            "v(xcore.xlpf.mid)": np.linspace(start_v, mid_end_v, 101),
            "v(vctrl)": np.linspace(start_v, end_v, 101)}


SHARES = {"in": 0.04, "mid": 0.94, "vctrl": 0.02}


def test_correction_of_an_early_feedback_is_known():
    # 10 uA for five 2 ns errors is 100 fC, 2 mV on 50 pF
    change, ratio = loop.correction(filter_table(0.8, 0.798), SHARES, 0, 100e-9,
                                    np.full(5, -2e-9), 10e-6, 50e-12)
    assert change == pytest.approx(-2e-3)
    assert ratio == pytest.approx(1.0)


def test_correction_weights_the_filter_nodes():
    # charge still on C2 and C3 counts at their share
    change, _ = loop.correction(filter_table(0.8, 0.79, 0.8), SHARES, 0, 100e-9, np.full(5, -2e-9), 10e-6, 50e-12)
    assert change == pytest.approx(-0.06 * 0.01)


def test_correction_of_the_wrong_sign_or_size_shows_in_the_ratio():
    errors = np.full(5, -2e-9)
    _, wrong_sign = loop.correction(filter_table(0.8, 0.802), SHARES, 0, 100e-9, errors, 10e-6, 50e-12)
    _, tiny = loop.correction(filter_table(0.8, 0.799999), SHARES, 0, 100e-9, errors, 10e-6, 50e-12)
    _, double = loop.correction(filter_table(0.8, 0.796), SHARES, 0, 100e-9, errors, 10e-6, 50e-12)
    assert wrong_sign == pytest.approx(-1.0)
    assert tiny == pytest.approx(5e-4)
    assert double == pytest.approx(2.0)


def test_correction_without_phase_error_fails():
    with pytest.raises(SystemExit):
        loop.correction(filter_table(0.8, 0.8), SHARES, 0, 100e-9, np.zeros(5), 10e-6, 50e-12)


LPF = """.subckt lpf in vctrl vss
XC2 in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ C2
XR1 in mid vss sky130_fd_pr__res_high_po_0p35 l=15.11
XC1a mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1b mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=5 l=20
Cw_mid mid vss 60f
.ends lpf
"""


def test_filter_shares_follow_the_mim_areas():
    shares = loop.filter_shares(LPF)
    assert shares == pytest.approx({"in": 100 / 1000, "mid": 800 / 1000, "vctrl": 100 / 1000})


def test_filter_shares_of_a_garbled_filter_fail():
    with pytest.raises(SystemExit):
        loop.filter_shares(LPF.replace("w=5 l=20", "w=5"))
    with pytest.raises(SystemExit):
        loop.filter_shares(LPF.replace("XC3 vctrl", "XC3 other"))
    with pytest.raises(SystemExit):
        loop.filter_shares(LPF.replace(".subckt lpf", ".subckt filter"))


def test_state_conditions_leave_out_held_and_internal_nodes(tmp_path):
    names = ["temp-sweep", "vctrl", "m.xcore.xm1.msky130_fd_pr__nfet_01v8#body", "vdd#branch", "hold0"]
    names += [f"xcore.node{index}" for index in range(120)]
    rows = np.vstack([np.arange(len(names)) * 0.01, np.arange(len(names)) * 0.001])
    path = tmp_path / "state.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")
    lines = loop.state_conditions(path, {"vctrl"}).splitlines()
    assert len(lines) == 120
    assert lines[0] == ".ic v(xcore.node0)=0.005"


def test_state_conditions_of_a_missing_or_garbled_file_fail(tmp_path):
    with pytest.raises(SystemExit):
        loop.state_conditions(tmp_path / "none.txt", set())
    path = tmp_path / "state.txt"
    names = [f"node{index}" for index in range(120)]
    path.write_text(" ".join(names) + "\n" + " ".join(["1.0"] * 119) + "\n")
    with pytest.raises(SystemExit):
        loop.state_conditions(path, set())
    path.write_text(" ".join(names) + "\n" + " ".join(["1.0"] * 119 + ["nan"]) + "\n")
    with pytest.raises(SystemExit):
        loop.state_conditions(path, set())


def test_released_edges_start_after_the_release():
    edges = np.array([1e-9, 11.9e-9, 17.1e-9])
    assert list(loop.released_edges(edges)) == pytest.approx([11.9e-9, 17.1e-9])
    with pytest.raises(SystemExit):
        loop.released_edges(np.array([3.5e-9, 11.9e-9]))


BIAS = {"vref_lo": 0.5282, "vref_hi": 1.2585, "nbias": 0.7648, "pcp": 1.0302, "ncp": 0.7976}


def start_lines(values):
    return "".join(f".ic v(xcore.{port})={value:.6g}\n" for port, value in values.items()) + ".ic v(vctrl)=1.0\n"


def test_check_bias_passes_a_start_at_the_bias_point():
    loop.check_bias(start_lines({port: value + 0.004 for port, value in BIAS.items()}), BIAS)


@pytest.mark.parametrize("shift", [+0.010, -0.010])
def test_check_bias_fails_a_line_off_either_way(shift):
    moved = dict(BIAS, pcp=BIAS["pcp"] + shift)
    with pytest.raises(SystemExit, match="pcp"):
        loop.check_bias(start_lines(moved), BIAS)


def test_check_bias_without_a_port_fails():
    missing = {port: value for port, value in BIAS.items() if port != "ncp"}
    with pytest.raises(SystemExit, match="ncp"):
        loop.check_bias(start_lines(missing), BIAS)


def test_transistor_trtol_is_set_once_before_the_run():
    block = loop.transistor_trtol(loop.paused_control(["v(ref)"], "d.txt", 1.8, 2e-9, 15, "method=trap"))
    lines = block.splitlines()
    assert lines.count(f"set xtrtol={loop.TRANSISTOR_TRTOL}") == 1
    first_run = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines.index(f"set xtrtol={loop.TRANSISTOR_TRTOL}") < first_run
    # the settling run's block keeps ngspice's own trtol
    assert "xtrtol" not in loop.control(["v(ref)"], "tran 1n 1u", "d.txt")


def test_transistor_trtol_of_a_garbled_block_fails():
    with pytest.raises(SystemExit):
        loop.transistor_trtol(".control\nop\n.endc\n")


def test_cost_reads_the_newton_iterations_when_asked():
    log = "Total analysis time (seconds) = 12.5\nTransient timepoints = 3400\nTransient iterations = 17000\n"
    assert loop.cost(log, newton=True) == {"cpu_s": 12.5, "timesteps": 3400.0, "iterations": 17000.0}
    assert "iterations" not in loop.cost(log)
    with pytest.raises(SystemExit, match="iterations"):
        loop.cost("Total analysis time (seconds) = 12.5\nTransient timepoints = 3400\n", newton=True)


def test_transistor_control_runs_at_its_own_tolerances():
    warm = loop.transistor_control("d.txt", 1.8, 2e-9, 27.0)
    cold = loop.transistor_control("d.txt", 1.98, 2e-9, -40.0)
    for block in (warm, cold):
        assert f"reltol={loop.TRANSISTOR_RELTOL:g} " in block
        assert block.count(f"set xtrtol={loop.TRANSISTOR_TRTOL}") == 1
    steps = [float(next(line for line in block.splitlines() if line.startswith("tran ")).split()[-2])
             for block in (warm, cold)]
    assert steps[0] == pytest.approx(1 / (loop.TARGET_HZ * loop.RING_STEPS), rel=1e-3)
    assert steps[1] == pytest.approx(1 / (loop.TARGET_HZ * loop.COLD_RING_STEPS), rel=1e-3)
    # at 5e-3 the ring ran 3.5% slow at ff
    assert loop.TRANSISTOR_RELTOL <= 2e-3
