import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import loop  # noqa: E402


def test_pump_code_against_hand_worked_codes():
    # 2 pi 0.85 MHz x 15.375 / (16 kohm x 420 MHz/V) = 12.22 uA, over 0.39 uA a unit
    assert loop.pump_code(420e6, 0.39e-6) == 31
    # the same current over a gain of 1.29 (24.29 units) and of 0.98 (31.97 units)
    assert loop.pump_code(420e6, 0.39e-6, 1.29) == 24
    assert loop.pump_code(420e6, 0.39e-6, 0.98) == 32
    assert loop.pump_code(840e6, 0.39e-6) == 16


def test_pump_code_with_no_gain_fails():
    for gain in (0.0, -1.0):
        with pytest.raises(SystemExit):
            loop.pump_code(420e6, 0.39e-6, gain)


def test_pump_code_out_of_range_fails():
    with pytest.raises(SystemExit):
        loop.pump_code(1e6, 0.39e-6)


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


def test_reference_plan_places_clearing_early_and_late_edges():
    feedback = np.array([11.9e-9, 17.1e-9, 36.7e-9, 56.2e-9])
    rises, highs = loop.reference_plan(feedback, 2e-9)
    assert len(rises) == loop.CLEARING_EDGES + loop.EARLY_CYCLES + loop.LATE_CYCLES
    assert rises[:2] == pytest.approx([11.9e-9, 17.1e-9])
    assert rises[2] == pytest.approx(38.7e-9)
    assert rises[5] == pytest.approx(98.7e-9)
    assert rises[6] == pytest.approx(114.7e-9)
    assert rises[-1] == pytest.approx(154.7e-9)
    assert highs[0] == pytest.approx(2.6e-9 - loop.EDGE_S)


def test_reference_plan_needs_the_feedback_edges():
    with pytest.raises(SystemExit):
        loop.reference_plan(np.array([11.9e-9, 17.1e-9]), 2e-9)
    with pytest.raises(SystemExit):
        loop.reference_plan(np.array([11.9e-9, 12.5e-9, 36.7e-9]), 2e-9)


def test_reference_source_crosses_half_supply_at_the_rises():
    text = loop.reference_source(1.8, [10e-9], [5e-9])
    values = text.split("PWL(")[1].split(")")[0].split()
    times = [float(value.rstrip("n")) for value in values[0::2]]
    levels = [float(value) for value in values[1::2]]
    assert np.interp(0.9, levels[1:3], times[1:3]) == pytest.approx(10.0)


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
