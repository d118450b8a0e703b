import math
import sys
from pathlib import Path

import numpy as np
import pytest

from coiquad import vco_sweep
from coiquad.vco_sweep import SweepError, band_figures, gap_error_deg, gaps_deg, relative_gain


def exponential(f0, gain, volts):
    return f0 * np.exp(gain * np.asarray(volts))


def test_relative_gain_of_an_exponential_curve():
    volts = np.array([0.5, 0.85, 1.2])
    gains = relative_gain(volts, exponential(400e6, 0.55, volts))
    assert gains == pytest.approx([0.55, 0.55], rel=1e-9)


def test_relative_gain_sorts_points_and_keeps_sign():
    volts = np.array([1.2, 0.5, 0.85])
    assert relative_gain(volts, exponential(1.0, 0.7, volts)) == pytest.approx([0.7, 0.7])
    assert relative_gain(volts, exponential(1.0, -0.7, volts)) == pytest.approx([-0.7, -0.7])


def test_band_figures_of_two_known_bands():
    low = ([0.5, 1.2], [100.0, 150.0])
    high = ([0.5, 1.2], [130.0, 200.0])
    figures = band_figures([low, high])
    assert figures["fmin"] == 100.0
    assert figures["fmax"] == 200.0
    assert figures["overlap_min_pct"] == pytest.approx(100 * (150 / 130 - 1))
    assert figures["span_min"] == pytest.approx(1.5)
    assert figures["spacing_max"] == pytest.approx(1.3)
    assert figures["kvco_min_per_v"] == pytest.approx(np.log(1.5) / 0.7)
    assert figures["kvco_max_per_v"] == pytest.approx(np.log(200 / 130) / 0.7)


def test_band_figures_pick_the_worst_in_either_order():
    bands = [([0.5, 1.2], [100.0, 160.0]), ([0.5, 1.2], [115.0, 170.0]), ([0.5, 1.2], [150.0, 240.0])]
    forward = band_figures(bands)
    backward = band_figures(bands[::-1])
    assert forward == backward
    assert forward["overlap_min_pct"] == pytest.approx(100 * (170 / 150 - 1))
    assert forward["span_min"] == pytest.approx(170 / 115)
    assert forward["spacing_max"] == pytest.approx(150 / 115)


@pytest.mark.parametrize("curves", [
    [([0.5, 1.2], [100.0, 150.0])],
    [([0.5, 1.2], [100.0, 150.0]), ([0.5, 1.2], [130.0, float("nan")])],
    [([0.5, 1.2], [100.0, 150.0]), ([0.5], [130.0])],
    [([0.5, 1.2], [100.0, 150.0]), ([0.5, 1.2, 0.9], [130.0, 200.0])],
    [([0.5, 1.2], [100.0, 150.0]), ([0.5, 1.2], [0.0, 200.0])],
    [([0.5, 1.2], [100.0, 150.0]), ([0.5, 1.2], [200.0, 130.0])],
])
def test_band_figures_refuse_bad_curves(curves):
    with pytest.raises(SweepError):
        band_figures(curves)


def ring_nodes(lags_deg, frequency=1e9, stop=20e-9, points=20000, swing=1.2):
    time = np.linspace(0.0, stop, points)
    return time, [0.5 * swing * (1 + np.sin(2 * np.pi * frequency * time - np.radians(lag)))
                  for lag in lags_deg]


def test_gaps_of_a_ring_in_quadrature():
    time, phases = ring_nodes([0, 90, 180, 270])
    rows = gaps_deg(time, phases, start=5e-9)
    assert rows.shape[1] == 4 and rows.shape[0] >= 10
    assert rows == pytest.approx(90.0, abs=0.05)
    assert gap_error_deg(time, phases, start=5e-9) < 0.05


def test_gap_error_of_a_skewed_node_in_both_directions():
    time, phases = ring_nodes([0, 92, 180, 270])
    assert gap_error_deg(time, phases, start=5e-9) == pytest.approx(2.0, abs=0.05)
    time, phases = ring_nodes([0, 90, 180.7, 270])
    assert gap_error_deg(time, phases, start=5e-9) == pytest.approx(0.7, abs=0.05)
    assert gaps_deg(time, phases, start=5e-9)[0] == pytest.approx([90.0, 90.7, 89.3, 90.0], abs=0.05)


def test_gap_error_of_a_reversed_ring():
    time, phases = ring_nodes([0, 270, 180, 90])
    assert gap_error_deg(time, phases, start=5e-9) > 90.0


def test_gap_error_is_judged_after_the_start_of_the_window():
    # 20 degrees off for the first 10 ns, exact after
    time = np.linspace(0.0, 30e-9, 60000)
    lag = np.where(time < 10e-9, 110.0, 90.0)
    phases = [0.6 * (1 + np.sin(2 * np.pi * 1e9 * time - np.radians(k * lag))) for k in range(4)]
    assert gap_error_deg(time, phases, start=12e-9) < 0.05
    assert gap_error_deg(time, phases, start=0.0) > 19.0


def test_gaps_of_a_latched_or_short_ring_are_none():
    time = np.linspace(0.0, 20e-9, 2000)
    levels = [0.0, 1.8, 0.0, 1.8]
    assert gap_error_deg(time, [np.full_like(time, level) for level in levels], start=5e-9) is None
    time, phases = ring_nodes([0, 90, 180, 270], stop=8e-9)
    assert gap_error_deg(time, phases, start=5e-9) is None


def test_gaps_refuse_bad_input():
    time, phases = ring_nodes([0, 90, 180, 270])
    with pytest.raises(SweepError):
        gaps_deg(time, phases[:3], start=5e-9)
    with pytest.raises(SweepError):
        gaps_deg(time, [phases[0][:-1]] + phases[1:], start=5e-9)
    with pytest.raises(SweepError):
        gaps_deg(time, phases, start=30e-9)
    garbled = [phase.copy() for phase in phases]
    garbled[2][500] = np.nan
    with pytest.raises(SweepError):
        gaps_deg(time, garbled, start=5e-9)


def test_counted_window_holds_the_periods_at_fifty_steps():
    for expected in (400e6, 800e6):
        step, settle, stop = vco_sweep.counted_window(expected, 0.37)
        assert settle == pytest.approx(vco_sweep.SETTLE_PERIODS / expected)
        assert (stop - settle) * expected == pytest.approx(vco_sweep.MEASURED_PERIODS + 0.5, abs=0.01)
        # a ring a fifth faster than expected still gets 50 steps a period
        assert step * 1.2 * expected <= 1 / vco_sweep.STEPS_PER_PERIOD
        assert step * 2 * expected > 1 / vco_sweep.STEPS_PER_PERIOD
    assert vco_sweep.counted_window(400e6, 0.37)[2] == pytest.approx(2 * vco_sweep.counted_window(800e6, 0.37)[2])


def test_counted_window_opens_no_earlier_than_least_settle():
    step, settle, stop = vco_sweep.counted_window(1.5e9, 0.37, least_settle=5e-9)
    assert settle == pytest.approx(5e-9)
    assert (stop - settle) * 1.5e9 == pytest.approx(vco_sweep.MEASURED_PERIODS + 0.5, abs=0.01)
    # a slow ring's own three periods are longer than the least settle
    assert vco_sweep.counted_window(400e6, 0.37, least_settle=5e-9)[1] == pytest.approx(3 / 400e6)


@pytest.mark.parametrize("expected", [0.0, -1e9, float("nan")])
def test_counted_window_of_no_frequency_fails(expected):
    with pytest.raises(SweepError):
        vco_sweep.counted_window(expected, 0.37)


def fake_ring(monkeypatch):
    """A CountedOscillator whose decks return 10 MHz per code plus 100 MHz per volt, and the calls."""
    calls = []

    def measure(header, netlist, workdir, vdd, code, vctrl, expected, nodeset=None, temp=None, middle=None):
        calls.append((code, vctrl, expected, middle))
        return 10e6 * code + 100e6 * vctrl, 0.3 + 0.001 * code + 0.1 * vctrl

    monkeypatch.setattr(vco_sweep, "counted_deck", measure)
    return vco_sweep.CountedOscillator("h", "n", "w", 1.8, (0.5, 1.2)), calls


def test_counted_oscillator_runs_each_point_once_in_order(monkeypatch):
    ring, calls = fake_ring(monkeypatch)
    found = ring([(30, "low"), (40, "high"), (30, 0.5), (35, 0.8)])
    assert found == pytest.approx([350e6, 520e6, 350e6, 430e6])
    assert [(code, vctrl) for code, vctrl, *_ in calls] == [(30, 0.5), (40, 1.2), (35, 0.8)]
    assert ring([(40, "high")]) == pytest.approx([520e6])
    assert len(calls) == 3
    assert len(ring.known) == 3


def test_counted_oscillator_sizes_each_deck_from_what_it_knows(monkeypatch):
    ring, calls = fake_ring(monkeypatch)
    ring([(60, "high"), (60, "low"), (30, "low"), (30, "high"), (45, 0.9)])
    expected = [guess for _, _, guess, _ in calls]
    assert expected[0] is None
    # the same code 0.7 V higher, scaled down
    assert expected[1] == pytest.approx(720e6 * math.exp(-0.7 * vco_sweep.GUESS_GAIN_PER_V))
    # the nearest code at the same vctrl, in proportion to the code
    assert expected[2] == pytest.approx(650e6 * 30 / 60)
    assert expected[3] == pytest.approx(720e6 * 30 / 60)
    # 0.9 V: nothing at that vctrl, nothing of code 45
    assert expected[4] is None


def test_counted_oscillator_takes_its_guide_at_the_window_ends(monkeypatch):
    ring, calls = fake_ring(monkeypatch)
    ring([(30, "low"), (30, "high")])
    far = vco_sweep.CountedOscillator("h", "n", "w", 1.8, (0.45, 1.3), guide=ring)
    far([(30, "high"), (30, "low"), (30, 0.9)])
    guesses = [guess for _, _, guess, _ in calls[2:]]
    assert guesses[:2] == pytest.approx([420e6, 350e6])
    assert guesses[2] == pytest.approx(345e6 * (430 / 345) ** (0.45 / 0.85))


def test_expected_frequency_by_rule():
    known = {(30, 0.5): 400e6, (30, 1.2): 900e6, (40, 0.5): 520e6}
    # ln f linear in vctrl between the code's own points
    assert vco_sweep.expected_frequency(known, 30, 0.85) == pytest.approx(600e6)
    # same vctrl, another code, in proportion
    assert vco_sweep.expected_frequency(known, 35, 0.5) == pytest.approx(400e6 * 35 / 30)
    assert vco_sweep.expected_frequency(known, 40, 1.2, guide=1e9) == pytest.approx(900e6 * 40 / 30)
    # a guide counts ahead of the code's other vctrl
    assert vco_sweep.expected_frequency(known, 40, 0.85, guide=1e9) == pytest.approx(1e9)
    # above the code's only point it is taken as it is, below it is scaled down
    assert vco_sweep.expected_frequency(known, 40, 0.85) == pytest.approx(520e6)
    lone = {(50, 1.2): 1.4e9}
    assert vco_sweep.expected_frequency(lone, 50, 1.8) == pytest.approx(1.4e9)
    assert vco_sweep.expected_frequency(lone, 50, 0.5) == pytest.approx(1.4e9 * math.exp(-0.7 * 1.1))
    assert vco_sweep.expected_frequency({}, 45, 0.9) is None


def test_counted_frequency_resizes_a_deck_that_held_too_few_periods(monkeypatch, tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
    import vco

    decks = []

    def write_deck(path, *args, step=None, stop=None, save_from=None, **keywords):
        decks.append((step, save_from, stop))
        return Path(path)

    def read_table(path, names):
        step, start, stop = decks[-1]
        time = np.arange(start, stop, step / 4)
        table = {"time": time}
        for lag, name in zip((0, 90, 180, 270), names[1:]):
            table[name] = 0.9 * (1 + np.sin(2 * np.pi * 450e6 * time - np.radians(lag)))
        return table

    monkeypatch.setattr(vco, "write_deck", write_deck)
    monkeypatch.setattr(vco_sweep.ngspice, "run", lambda deck, log=None: "")
    monkeypatch.setattr(vco_sweep.ngspice, "read_table", read_table)
    # sized for 1 GHz, the first deck holds about two periods of a 450 MHz ring
    value = vco_sweep.counted_frequency("h", "n", tmp_path, 1.8, 30, 0.6, None)
    assert value == pytest.approx(450e6, rel=1e-3)
    assert len(decks) == 2
    assert decks[0][0] == pytest.approx(1 / (50 * 1.25 * vco_sweep.FIRST_GUESS_HZ))
    assert decks[1][0] > 2 * decks[0][0]
    assert (decks[1][2] - decks[1][1]) * 450e6 >= vco_sweep.MEASURED_PERIODS


def test_counted_frequency_fails_on_a_still_ring(monkeypatch, tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
    import vco

    monkeypatch.setattr(vco, "write_deck", lambda path, *args, **keywords: Path(path))
    monkeypatch.setattr(vco_sweep.ngspice, "run", lambda deck, log=None: "")
    time = np.linspace(0, 10e-9, 1000)
    monkeypatch.setattr(vco_sweep.ngspice, "read_table",
                        lambda path, names: dict(zip(names, [time] + [np.full_like(time, 0.6)] * 4)))
    with pytest.raises(SweepError):
        vco_sweep.counted_frequency("h", "n", tmp_path, 1.8, 30, 0.6, 500e6)


def test_counted_oscillator_refuses_an_unknown_end(monkeypatch):
    ring, _ = fake_ring(monkeypatch)
    with pytest.raises(ValueError):
        ring([(30, "middle")])


def test_running_middle_of_four_phases():
    time = np.linspace(0.0, 5.5e-9, 5501)
    phases = [0.42 + 0.5 * np.sin(2 * np.pi * 1e9 * time - np.radians(lag)) for lag in (0, 90, 180, 270)]
    assert vco_sweep.running_middle(time, phases) == pytest.approx(0.42, abs=1e-4)
    # one node 0.2 V higher moves the mean of four by 0.05 V, not 0.2
    phases[2] = phases[2] + 0.2
    assert vco_sweep.running_middle(time, phases) == pytest.approx(0.47, abs=1e-4)


def test_running_middle_refuses_bad_input():
    time = np.linspace(0.0, 1e-9, 100)
    level = np.full_like(time, 0.4)
    with pytest.raises(SweepError):
        vco_sweep.running_middle(time, [level] * 3)
    garbled = level.copy()
    garbled[10] = np.nan
    with pytest.raises(SweepError):
        vco_sweep.running_middle(time, [level, level, garbled, level])
    with pytest.raises(SweepError):
        vco_sweep.running_middle(time[:1], [level[:1]] * 4)


def test_expected_middle_by_rule():
    middles = {(30, 0.5): 0.42, (30, 1.2): 0.49, (32, 0.5): 0.43}
    # the same code on either side of vctrl
    assert vco_sweep.expected_middle(middles, 30, 0.85) == pytest.approx(0.455)
    # near codes at the same vctrl, between them and beyond them
    assert vco_sweep.expected_middle(middles, 31, 0.5) == pytest.approx(0.425)
    assert vco_sweep.expected_middle(middles, 29, 0.5) == pytest.approx(0.415)
    assert vco_sweep.expected_middle(middles, 34, 0.5) == pytest.approx(0.44)
    # one near code alone
    assert vco_sweep.expected_middle(middles, 28, 1.2) == pytest.approx(0.49)
    # too far a code, or another vctrl of the same code only: found in the deck
    assert vco_sweep.expected_middle(middles, 40, 0.5) is None
    assert vco_sweep.expected_middle({(30, 0.5): 0.42}, 30, 0.85) is None
    # code 36 at 1.2 V: code 30's middle there, moved by what codes 36 and 30 differ by at 0.5 V
    crossed = dict(middles)
    crossed[(36, 0.5)] = 0.45
    assert vco_sweep.expected_middle(crossed, 36, 1.2) == pytest.approx(0.49 + 0.45 - 0.42)
    assert vco_sweep.expected_middle(crossed, 40, 1.2) is None
    # a guide with its shift comes last
    assert vco_sweep.expected_middle(middles, 40, 0.5, guide=(0.5, -0.01)) == pytest.approx(0.49)
    assert vco_sweep.expected_middle(middles, 31, 0.5, guide=(0.5, -0.01)) == pytest.approx(0.425)


def test_counted_oscillator_kicks_about_known_middles(monkeypatch):
    ring, calls = fake_ring(monkeypatch)
    ring([(30, "low"), (31, "low"), (30, "high"), (30, 0.85)])
    middles = [middle for *_, middle in calls]
    assert middles[0] is None
    assert middles[1] == pytest.approx(0.38)
    assert middles[2] is None
    assert middles[3] == pytest.approx(0.3 + 0.03 + 0.085)
    # at another temperature the guide's middle, shifted by what the two share
    far = vco_sweep.CountedOscillator("h", "n", "w", 1.8, (0.45, 1.3), guide=ring)
    far([(30, "low"), (30, "high")])
    assert calls[4][3] == pytest.approx(0.38)
    # code 30 read 0.375 V at the far low end against 0.38 V in the guide, so 0.45 V moves to 0.445 V
    assert calls[5][3] == pytest.approx(0.445)


def fake_decks(monkeypatch, middle_read):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
    import vco

    decks = []

    def write_deck(path, *args, step=None, stop=None, save_from=None, middle=None, **keywords):
        decks.append((step, save_from, stop, middle))
        return Path(path)

    def read_table(path, names):
        step, start, stop, _ = decks[-1]
        time = np.arange(start, stop, step / 4)
        table = {"time": time}
        for lag, name in zip((0, 90, 180, 270), names[1:]):
            table[name] = middle_read + 0.5 * np.sin(2 * np.pi * 450e6 * time - np.radians(lag))
        return table

    monkeypatch.setattr(vco, "write_deck", write_deck)
    monkeypatch.setattr(vco_sweep.ngspice, "run", lambda deck, log=None: "")
    monkeypatch.setattr(vco_sweep.ngspice, "read_table", read_table)
    return decks


def test_counted_deck_runs_again_about_its_own_middle(monkeypatch, tmp_path):
    decks = fake_decks(monkeypatch, 0.43)
    value, middle = vco_sweep.counted_deck("h", "n", tmp_path, 1.8, 30, 0.6, 450e6, middle=0.50)
    assert value == pytest.approx(450e6, rel=1e-3)
    assert middle == pytest.approx(0.43, abs=2e-3)
    assert [deck[3] for deck in decks] == [0.50, pytest.approx(0.43, abs=2e-3)]


def test_counted_deck_keeps_a_middle_within_tolerance(monkeypatch, tmp_path):
    decks = fake_decks(monkeypatch, 0.43)
    vco_sweep.counted_deck("h", "n", tmp_path, 1.8, 30, 0.6, 450e6, middle=0.44)
    assert [deck[3] for deck in decks] == [0.44]
    # without a middle the deck finds its own and is not run again
    decks.clear()
    assert vco_sweep.counted_deck("h", "n", tmp_path, 1.8, 30, 0.6, 450e6)[1] == pytest.approx(0.43, abs=2e-3)
    assert [deck[3] for deck in decks] == [None]
