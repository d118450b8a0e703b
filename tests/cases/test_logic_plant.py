import copy
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "logic"))

import plant  # noqa: E402

# a straight band: 400 MHz at 0.5 V, 800 MHz at 1.3 V
VOLTS = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]
BAND = {"code": 20, "vctrl_v": VOLTS, "freq_hz": [400e6 + 500e6 * (v - 0.5) for v in VOLTS]}
FILTER = {"r1_ohm": 16e3, "c1_f": 50e-12, "c2_f": 2e-12, "r3_ohm": 16e3, "c3_f": 0.8e-12}
# 10 uA a side at code 10, a straight curve through zero
LAGS = [-4e-9, -2e-9, 0.0, 2e-9, 4e-9]
PUMP = {"unit_amp": 1e-6, "code": 10, "lags_s": LAGS, "charges_c": [10e-6 * lag for lag in LAGS], "reset_s": 400e-12}


def parameter_set():
    return {
        "source": {"generator": "test", "command": "test", "corner": "tt", "commit": "0" * 40, "codes_note": "test"},
        "model": {"corner": "tt", "temperature_c": 27.0, "vdd": 1.8, "reference_hz": 50e6,
                  "window": {"vref_lo_v": 0.5, "vref_hi_v": 1.3}, "filter": FILTER, "pump": PUMP,
                  "divider": {"delay_s": 100e-12}, "bands": [BAND]},
        "drift": {"command": "test", "commit": "0" * 40, "temperature_c": 125.0,
                  "bands": [{"code": 20, "bottom_hz": 400e6, "top_hz": 800e6, "bottom_there_hz": 440e6,
                             "top_there_hz": 760e6}]},
    }


def make_plant(data=None):
    parameters, drift, _ = plant.load(data or parameter_set())
    return plant.Plant(parameters, drift)


def run_fb(loop, cycles_s, ratio):
    """fb edge times over cycles_s, feeding the divider a fixed ratio."""
    edges = []
    while loop.t < cycles_s:
        t, fb = loop.advance(cycles_s)
        if fb:
            loop.fb_rise()
            loop.push_ratio(ratio)
            edges.append(t)
    return edges


def test_held_vctrl_gives_the_tuning_curve():
    loop = make_plant()
    loop.preset(0.3)
    loop.set_inputs(20, 1, False, True, False)
    loop.start_divider(8)
    edges = run_fb(loop, 14e-6, 8)
    late = [t for t in edges if t > 12e-6]
    period = (late[-1] - late[0]) / (len(late) - 1)
    assert 8 / period == pytest.approx(400e6, rel=1e-4)
    assert loop.vctrl() == pytest.approx(0.5, abs=1e-4)

    loop.set_inputs(20, 1, False, False, True)
    edges = run_fb(loop, 30e-6, 8)
    late = [t for t in edges if t > 29e-6]
    assert 8 / ((late[-1] - late[0]) / (len(late) - 1)) == pytest.approx(800e6, rel=1e-4)


def test_codes_scale_the_nearest_band():
    loop = make_plant()
    loop.set_inputs(10, 1, False, True, False)
    loop.preset(0.5)
    loop.start_divider(8)
    run_fb(loop, 1e-6, 8)
    assert loop.ring_hz() == pytest.approx(200e6, rel=1e-9)
    loop.set_inputs(40, 1, False, True, False)
    assert loop.ring_hz() == pytest.approx(800e6, rel=1e-5)
    loop.set_inputs(0, 1, False, True, False)
    assert loop.ring_hz() == 0.0


def test_fixed_ratio_gives_its_period():
    loop = make_plant()
    loop.preset(0.9)
    loop.set_inputs(20, 1, False, False, False)
    loop.start_divider(12)
    edges = run_fb(loop, 1e-6, 12)
    intervals = [b - a for a, b in zip(edges, edges[1:])]
    assert min(intervals) == pytest.approx(12 / 600e6, rel=1e-9)
    assert max(intervals) == pytest.approx(12 / 600e6, rel=1e-9)


def test_ratio_takes_effect_two_edges_late():
    loop = make_plant()
    loop.preset(0.9)
    loop.set_inputs(20, 1, False, False, False)
    loop.start_divider(10)
    ratios = [10, 10, 20, 10, 10, 10]
    edges = []
    while len(edges) < len(ratios):
        t, fb = loop.advance(1.0)
        if fb:
            loop.fb_rise()
            loop.push_ratio(ratios[len(edges)])
            edges.append(t)
    counts = [round((b - a) * 600e6) for a, b in zip(edges, edges[1:])]
    # the ratio pushed after edge 2 sets the interval from edge 4 to edge 5
    assert counts == [10, 10, 10, 20, 10]


def test_pump_pulse_moves_vctrl_by_charge_over_capacitance():
    loop = make_plant()
    loop.preset(0.9)
    loop.set_inputs(0, 20, True, False, False)
    loop.advance(1e-9)
    loop.ref_rise()
    loop.advance(3e-9)
    loop.pending_fb = loop.t
    loop.fb_rise()
    loop.advance(20e-6)
    # 20 uA for 2 ns is 40 fC into 52.8 pF
    assert loop.vctrl() - 0.9 == pytest.approx(40e-15 / 52.8e-12, rel=1e-3)


def test_late_fb_pumps_down():
    loop = make_plant()
    loop.preset(0.9)
    loop.set_inputs(0, 20, True, False, False)
    loop.advance(1e-9)
    loop.pending_fb = loop.t
    loop.fb_rise()
    loop.advance(3e-9)
    loop.ref_rise()
    loop.advance(20e-6)
    assert loop.vctrl() - 0.9 == pytest.approx(-40e-15 / 52.8e-12, rel=1e-3)


def test_pump_off_clears_the_pfd():
    loop = make_plant()
    loop.preset(0.9)
    loop.set_inputs(0, 20, True, False, False)
    loop.ref_rise()
    loop.set_inputs(0, 20, False, False, False)
    loop.advance(20e-6)
    assert loop.vctrl() == pytest.approx(0.9, abs=1e-12)


def test_drift_moves_the_band_to_the_other_end():
    loop = make_plant()
    loop.preset(0.5)
    loop.set_inputs(20, 1, False, False, False)
    loop.ramp_drift(0.0, 100)
    assert loop.frequency(0.5, 0.0) == pytest.approx(400e6)
    assert loop.frequency(0.5, 1e-6) == pytest.approx(420e6)
    assert loop.frequency(0.5, 3e-6) == pytest.approx(440e6)
    assert loop.frequency(1.3, 3e-6) == pytest.approx(760e6)


def test_cap_holds_the_ring_short():
    loop = make_plant()
    loop.set_inputs(20, 1, False, False, False)
    loop.cap_hz = 594e6
    assert loop.frequency(1.3, 0.0) == pytest.approx(594e6)
    assert loop.frequency(0.5, 0.0) == pytest.approx(400e6)


@pytest.mark.parametrize("edit", [
    lambda data: data.pop("drift"),
    lambda data: data["source"].pop("commit"),
    lambda data: data["model"].pop("pump"),
    lambda data: data["model"]["filter"].update(r1_ohm="sixteen"),
    lambda data: data["model"]["bands"][0].update(freq_hz=[1.0, 2.0]),
    lambda data: data["model"].update(noise_points=[]),
    lambda data: data["drift"]["bands"][0].update(code=21),
    lambda data: data["drift"]["bands"][0].pop("top_there_hz"),
])
def test_garbled_parameter_set_fails(edit):
    data = copy.deepcopy(parameter_set())
    edit(data)
    with pytest.raises(plant.PlantError):
        plant.load(data)


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(plant.PlantError):
        plant.load(tmp_path / "none.json")
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(parameter_set())[:200])
    with pytest.raises(plant.PlantError):
        plant.load(path)


def test_committed_sets_load():
    folder = Path(__file__).resolve().parent / "logic"
    for corner in ("tt", "ss", "ff"):
        parameters, drift, origin = plant.load(folder / f"{corner}.json")
        assert parameters.corner == corner and origin["corner"] == corner


# figures

def test_peak_over_target_takes_the_highest_cycle_either_order():
    assert plant.peak_over_target_pct([700e6, 707e6, 690e6], 700e6) == pytest.approx(1.0)
    assert plant.peak_over_target_pct([690e6, 707e6, 700e6], 700e6) == pytest.approx(1.0)
    assert plant.peak_over_target_pct([693e6, 686e6], 700e6) == pytest.approx(-1.0)
    with pytest.raises(plant.PlantError):
        plant.peak_over_target_pct([], 700e6)


def test_cycle_frequencies_are_phase_over_time():
    assert plant.cycle_frequencies([0.0, 20e-9, 40e-9], [0.0, 14.0, 29.0]) == pytest.approx([700e6, 750e6])


def test_peak_phase_error_pairs_edges_and_unwraps_slips():
    refs = [k * 20e-9 for k in range(10)]
    fbs = [refs[k] + 1e-9 for k in range(1, 5)] + [refs[k] - 3e-9 for k in range(5, 9)]
    assert plant.peak_phase_error(refs, fbs, 10e-9, 200e-9) == pytest.approx(3e-9)
    swapped = [refs[k] - 3e-9 for k in range(1, 5)] + [refs[k] + 1e-9 for k in range(5, 9)]
    assert plant.peak_phase_error(refs, swapped, 10e-9, 200e-9) == pytest.approx(3e-9)
    # a lost fb edge is a period of error on every later edge
    slipped = [refs[k] + 1e-9 for k in range(1, 4)] + [refs[k] + 1e-9 for k in range(5, 9)]
    assert plant.peak_phase_error(refs, slipped, 10e-9, 200e-9) == pytest.approx(21e-9)
    with pytest.raises(plant.PlantError):
        plant.peak_phase_error(refs, [], 0.0, 1.0)


def test_cycles_until_counts_from_the_start():
    flags = [False, True, False, False, True, True]
    assert plant.cycles_until(flags, 0) == 1
    assert plant.cycles_until(flags, 2) == 2
    assert plant.cycles_until(flags, 5) == 0
    assert plant.cycles_until([False, False], 0) is None


# the bench's own readings

def test_window_count_starts_two_and_a_half_cycles_before_the_settled_edge():
    import harness
    from coiquad import control

    refs = [k * 20e-9 for k in range(400)]
    fbs = [k * 20e-9 + 1e-9 for k in range(400)]
    assert harness.window_count(refs, fbs, 0) == control.COUNT_CYCLES
    # the window opens at 590 ns: the edge at 581 ns is before it, the one at 601 ns in it
    assert harness.window_count(refs, [t for k, t in enumerate(fbs) if k != 29], 0) == control.COUNT_CYCLES
    assert harness.window_count(refs, [t for k, t in enumerate(fbs) if k != 30], 0) == control.COUNT_CYCLES - 1
    # and closes at 5710 ns
    assert harness.window_count(refs, [t for k, t in enumerate(fbs) if k != 285], 0) == control.COUNT_CYCLES - 1
    assert harness.window_count(refs, [t for k, t in enumerate(fbs) if k != 286], 0) == control.COUNT_CYCLES
    assert harness.window_count(refs, fbs[::2], 0) == control.COUNT_CYCLES // 2
    assert harness.window_count(refs, fbs, 10) == control.COUNT_CYCLES


class Record:
    def __init__(self, index, code, low, high):
        self.index, self.band_code, self.force_lo, self.force_hi = index, code, low, high


def test_probes_are_whole_stretches_of_one_code_and_end():
    import harness
    from coiquad import control

    length = control.FORCE_SETTLE_CYCLES + control.COUNT_CYCLES
    records = []
    for code, low, high, cycles in ((5, 1, 0, length + 3), (6, 1, 0, length - 1), (6, 0, 0, 1), (6, 0, 1, length),
                                    (7, 1, 0, 2)):
        records += [Record(len(records) + k, code, low, high) for k in range(cycles)]
    found = harness.probes(records)
    assert [(code, end) for code, end, _, _ in found] == [(5, "low"), (6, "high")]
    assert found[0][2:] == (0, length + 3)


def test_worst_drift_target_takes_the_least_room_in_either_order():
    import cases

    class Loop:
        pass

    loop = Loop()
    loop.ring = plant.Ring(plant.load(parameter_set())[0].bands)
    # band 20 holds 240 to 560 counts here; the other temperature moves its bottom up 10%
    table = [(20, 240, 560)]
    loop.drift = {"ratios": {20: (1.10, 1.0)}}
    target, room = cases.worst_drift_target(table, loop)
    assert target == cases.harness.word(400e6) and room == pytest.approx(256 / 264)
    loop.drift = {"ratios": {20: (1.0, 0.90)}}
    target, room = cases.worst_drift_target(table, loop)
    assert target == cases.harness.word(800e6) and room == pytest.approx(504 / 512)


def test_make_params_refuses_a_missing_run(tmp_path, monkeypatch):
    import make_params

    monkeypatch.setattr(sys, "argv", ["make_params.py", "tt", str(tmp_path / "model"), str(tmp_path / "vco"),
                                      "--commit", "0" * 40, "--out", str(tmp_path / "tt.json")])
    with pytest.raises(SystemExit) as stopped:
        make_params.main()
    assert "model_params.json" in str(stopped.value)
    assert not (tmp_path / "tt.json").exists()


def test_band_ends_come_from_the_window_or_the_extremes():
    import make_params

    points = [(1.198, 900e6), (0.504, 400e6), (0.85, 650e6)]
    assert make_params.ends(points, 0.504129, 1.19773) == (400e6, 900e6)
    assert make_params.ends(points) == (400e6, 900e6)
    with pytest.raises(KeyError):
        make_params.ends(points, 0.6, 1.19773)
