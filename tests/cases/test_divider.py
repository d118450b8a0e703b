import sys
from pathlib import Path

import numpy as np
import pytest

from coiquad import divider, measure
from coiquad.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import divider as bench  # noqa: E402

PERIOD = 0.5e-9


def feedback(ratios, highs, start=3.1e-9, points=40):
    """fb_clk 0..1.8 V with 20 ps linear edges: interval k is ratios[k] clk cycles, high for highs[k]."""
    rises = start + PERIOD * np.concatenate(([0], np.cumsum(ratios)))
    time = np.linspace(0.0, rises[-1] + 2 * PERIOD, int((rises[-1] + 2 * PERIOD) / PERIOD * points) + 1)
    value = np.zeros_like(time)
    edge = 20e-12
    for rise, high in zip(rises, list(highs) + [1]):
        fall = rise + high * PERIOD
        value = np.maximum(value, np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((fall - time) / edge + 0.5, 0, 1))
    return time, 1.8 * value


def edges(time, value):
    return measure.crossings(time, value, 0.9, "rise"), measure.crossings(time, value, 0.9, "fall")


# intervals

def test_intervals_of_a_known_sequence():
    rises, _ = edges(*feedback([8, 8, 5, 20, 13], [2, 2, 2, 2, 2]))
    assert divider.intervals_cycles(rises, PERIOD) == pytest.approx([8, 8, 5, 20, 13], abs=0.01)


def test_intervals_at_twice_the_period_are_halved():
    rises, _ = edges(*feedback([8, 6], [2, 2]))
    assert divider.intervals_cycles(rises, 2 * PERIOD) == pytest.approx([4, 3], abs=0.01)


def test_right_sequence_has_no_wrong_interval():
    wrong = divider.interval_errors([8, 8, 5, 20], [8, 8, 5, 20])
    assert not wrong.any()


def test_one_extra_count_is_found_where_it_happened():
    wrong = divider.interval_errors([8, 8, 6, 20], [8, 8, 5, 20])
    assert wrong.tolist() == [False, False, True, False]


def test_a_late_edge_off_the_clk_grid_is_wrong():
    wrong = divider.interval_errors([8.0, 5.15, 4.85], [8, 5, 5])
    assert wrong.tolist() == [False, True, True]


def test_missing_intervals_count_as_wrong_and_extra_ones_are_ignored():
    assert divider.interval_errors([8, 5], [8, 5, 9, 9]).tolist() == [False, False, True, True]
    assert not divider.interval_errors([8, 5, 9, 9], [8, 5]).any()


def test_reference_edge_picks_the_start():
    rises, _ = edges(*feedback([8, 5, 7], [2, 2, 2]))
    later = divider.edges_from(rises, rises[1] + 0.05 * PERIOD, PERIOD)
    assert later[0] == pytest.approx(rises[1])
    assert divider.intervals_cycles(later, PERIOD) == pytest.approx([5, 7], abs=0.01)


def test_reference_edge_far_from_every_edge_fails():
    rises, _ = edges(*feedback([8, 5], [2, 2]))
    with pytest.raises(MeasureError):
        divider.edges_from(rises, rises[1] + 0.3 * PERIOD, PERIOD)


def test_reference_edge_within_a_wider_tolerance():
    rises, _ = edges(*feedback([8, 5], [2, 2]))
    later = divider.edges_from(rises, rises[1] + 0.3 * PERIOD, PERIOD, tolerance=0.5)
    assert later[0] == pytest.approx(rises[1])
    with pytest.raises(MeasureError):
        divider.edges_from(rises, rises[1] + 0.6 * PERIOD, PERIOD, tolerance=0.5)


# first steady edge

def test_first_steady_edge_skips_a_crossing_from_the_operating_point():
    rises = 0.2e-9 + PERIOD * np.array([0.14, 5.18, 13.18, 21.18])
    assert divider.first_steady_edge(rises, PERIOD, 8) == pytest.approx(rises[1])


def test_first_steady_edge_is_the_first_when_the_divider_starts_at_once():
    rises = 0.2e-9 + PERIOD * np.array([5.2, 13.2, 21.2])
    assert divider.first_steady_edge(rises, PERIOD, 8) == pytest.approx(rises[0])
    assert divider.first_steady_edge(rises, PERIOD / 2, 16) == pytest.approx(rises[0])


@pytest.mark.parametrize("rises", [[1e-9], [1e-9, 2e-9, 3e-9], [1e-9, np.nan, 21e-9], [21e-9, 11e-9, 1e-9]])
def test_no_steady_edge_fails(rises):
    with pytest.raises(MeasureError):
        divider.first_steady_edge(rises, PERIOD, 8)


# clock phase of the reference edge

def test_clock_phase_of_a_known_edge():
    index, lag = divider.clock_phase(0.2e-9 + 7 * PERIOD + 0.3e-9, 0.2e-9, PERIOD)
    assert index == 7
    assert lag == pytest.approx(0.3e-9, abs=1e-15)


def test_clock_phase_of_an_edge_past_the_next_source_edge():
    # a lag longer than the period stays behind the source edge before the fb_clk edge
    index, lag = divider.clock_phase(0.2e-9 + 7 * 0.25e-9 + 0.3e-9, 0.2e-9, 0.25e-9)
    assert index == 8
    assert lag == pytest.approx(0.05e-9, abs=1e-15)


@pytest.mark.parametrize("edge, start", [(0.1e-9, 0.2e-9), (np.nan, 0.2e-9), (1e-9, np.nan)])
def test_clock_phase_of_a_bad_edge_fails(edge, start):
    with pytest.raises(MeasureError):
        divider.clock_phase(edge, start, PERIOD)


# high and low times

def test_high_and_low_times_are_not_swapped():
    rises, falls = edges(*feedback([5, 5, 5], [2, 2, 2]))
    high, low = divider.pulse_widths(rises, falls, PERIOD)
    assert high == pytest.approx([2, 2, 2], abs=0.01)
    assert low == pytest.approx([3, 3, 3], abs=0.01)


@pytest.mark.parametrize("ratios, highs", [([5, 9, 7], [1, 3, 2]), ([7, 9, 5], [2, 3, 1])])
def test_shortest_high_and_low_in_either_order(ratios, highs):
    rises, falls = edges(*feedback(ratios, highs))
    high, low = divider.pulse_widths(rises, falls, PERIOD)
    assert high.min() == pytest.approx(1, abs=0.01)
    assert low.min() == pytest.approx(4, abs=0.01)


def test_edges_that_do_not_alternate_fail():
    rises = np.array([1e-9, 3e-9, 5e-9])
    with pytest.raises(MeasureError):
        divider.pulse_widths(rises, np.array([1.5e-9, 2e-9, 4e-9]), PERIOD)
    with pytest.raises(MeasureError):
        divider.pulse_widths(rises, np.array([2e-9]), PERIOD)


# ratio load lead

def test_lead_is_measured_to_the_following_edge():
    loads = np.array([1.0, 5.0, 9.0]) * 1e-9
    fb = np.array([2.25, 6.25, 10.25]) * 1e-9
    assert divider.leads(loads, fb) == pytest.approx([1.25e-9] * 3)


@pytest.mark.parametrize("shift", [[0.0, 0.3, 0.1], [0.1, 0.3, 0.0]])
def test_lead_spread_in_either_order(shift):
    loads = np.array([1.0, 5.0, 9.0]) * 1e-9
    fb = loads + 1.25e-9 + np.array(shift) * 1e-9
    found = divider.leads(loads, fb)
    assert found.min() == pytest.approx(1.25e-9)
    assert found.max() == pytest.approx(1.55e-9)


def test_lead_skips_an_edge_before_the_first_load_and_fails_with_none():
    assert divider.leads([1e-9], [0.5e-9, 2e-9]) == pytest.approx([1e-9])
    with pytest.raises(MeasureError):
        divider.leads([3e-9], [1e-9, 2e-9])
    with pytest.raises(MeasureError):
        divider.leads([1e-9, np.nan], [2e-9])


# counting limit

def searched(limit, guess, probe_limit=None, low=0.8e9, high=4.0e9, fine=0.1e9):
    """The search's answer and its questions in order, as ("full" or "probe", MHz)."""
    asked = []

    def passes(frequency):
        asked.append(("full", round(frequency / 1e6)))
        return frequency <= limit

    def probe(frequency):
        asked.append(("probe", round(frequency / 1e6)))
        return frequency <= (limit if probe_limit is None else probe_limit)

    return divider.highest_passing(passes, low, high, fine, guess, probe), asked


def test_search_from_a_right_guess_takes_one_probe():
    found, asked = searched(3.03e9, 3.04e9)
    assert found == pytest.approx(3.0e9)
    assert asked == [("full", 800), ("probe", 3100), ("full", 3000)]


def test_search_from_a_low_guess_probes_up():
    found, asked = searched(3.03e9, 2.75e9)
    assert found == pytest.approx(3.0e9)
    assert asked == [("full", 800), ("probe", 2800), ("probe", 2900), ("probe", 3000), ("probe", 3100),
                     ("full", 3000)]


def test_search_from_a_high_guess_comes_down_past_passing_probes():
    found, asked = searched(3.03e9, 3.35e9, probe_limit=3.25e9)
    assert found == pytest.approx(3.0e9)
    assert asked == [("full", 800), ("probe", 3400), ("full", 3300), ("probe", 3200), ("full", 3200),
                     ("probe", 3100), ("full", 3100), ("probe", 3000), ("full", 3000)]


def test_search_from_a_far_guess_comes_down_in_growing_steps():
    found, asked = searched(2.33e9, 3.9e9)
    assert found == pytest.approx(2.3e9)
    assert asked == [("full", 800), ("full", 3900), ("probe", 3800), ("probe", 3700), ("probe", 3500),
                     ("probe", 3100), ("probe", 2300), ("probe", 3000), ("probe", 2900), ("probe", 2800),
                     ("probe", 2700), ("probe", 2600), ("probe", 2500), ("probe", 2400), ("full", 2300)]


def test_a_failed_probe_is_not_run_in_full():
    found, asked = searched(1.75e9, 1.55e9, probe_limit=2.0e9)
    assert found == pytest.approx(1.7e9)
    assert [mhz for kind, mhz in asked if kind == "full"] == [800, 2000, 1900, 1800, 1700]


def test_search_stops_at_the_top_and_never_tries_high():
    found, asked = searched(5e9, 3.65e9)
    assert found == pytest.approx(3.9e9)
    assert asked == [("full", 800), ("probe", 3700), ("probe", 3800), ("probe", 3900), ("full", 3900)]


def test_search_is_zero_when_the_bottom_fails():
    found, asked = searched(0.5e9, 3e9)
    assert found == 0.0
    assert asked == [("full", 800)]


def test_search_is_the_bottom_when_nothing_above_passes():
    found, asked = searched(0.85e9, 0.5e9)
    assert found == pytest.approx(0.8e9)
    assert asked == [("full", 800), ("probe", 1000), ("full", 900)]


@pytest.mark.parametrize("guess", [0.0, -1e9, 1e12, np.inf])
def test_a_guess_off_the_grid_is_brought_onto_it(guess):
    found, asked = searched(3.03e9, guess)
    assert found == pytest.approx(3.0e9)
    assert len(asked) == len(set(asked))


def test_search_finds_the_limit_from_every_guess_without_asking_twice():
    for limit in np.arange(0.85e9, 4.0e9, 0.1e9):
        for guess in np.arange(0.8e9, 4.05e9, 0.1e9):
            found, asked = searched(limit, guess, probe_limit=limit + 0.2e9)
            assert found == pytest.approx(limit - 0.05e9)
            assert len(asked) == len(set(asked))
            fulls = [mhz for kind, mhz in asked if kind == "full"]
            assert max(fulls) < 4000


def test_search_without_a_probe_asks_each_point_in_full():
    asked = []

    def passes(frequency):
        asked.append(round(frequency / 1e6))
        return frequency <= 3.03e9

    assert divider.highest_passing(passes, 0.8e9, 4.0e9, 0.1e9, 2.95e9) == pytest.approx(3.0e9)
    assert asked == [800, 3000, 3100]


@pytest.mark.parametrize("low, high, fine, guess", [
    (4.0e9, 0.8e9, 0.1e9, 3e9),
    (0.8e9, 4.0e9, 0.0, 3e9),
    (0.8e9, 4.0e9, -0.1e9, 3e9),
    (0.8e9, 4.0e9, 0.3e9, 3e9),
    (0.8e9, 4.0e9, 0.1e9, np.nan),
])
def test_bad_search_grid_or_guess_fails(low, high, fine, guess):
    with pytest.raises(MeasureError):
        divider.highest_passing(lambda frequency: True, low, high, fine, guess)


# garbled input

@pytest.mark.parametrize("rises", [
    np.array([1e-9, np.nan, 3e-9]),
    np.array([3e-9, 1e-9, 5e-9]),
    np.array([[1e-9, 2e-9]]),
    np.array([1e-9]),
])
def test_garbled_edges_fail(rises):
    with pytest.raises(MeasureError):
        divider.intervals_cycles(rises, PERIOD)


@pytest.mark.parametrize("period", [0.0, -1e-9, np.nan])
def test_bad_period_fails(period):
    with pytest.raises(MeasureError):
        divider.intervals_cycles([1e-9, 2e-9], period)


def test_no_expected_or_garbled_measured_fails():
    with pytest.raises(MeasureError):
        divider.interval_errors([8, 5], [])
    with pytest.raises(MeasureError):
        divider.interval_errors([8, np.nan], [8, 5])


def test_no_feedback_edge_fails():
    with pytest.raises(MeasureError):
        divider.edges_from([], 1e-9, PERIOD)


# bench constants and stimulus

def test_count_sequence_covers_every_ratio_once_in_modulator_steps():
    sequence = bench.COUNT_SEQUENCE
    assert sorted(sequence) == list(range(5, 21))
    for before, after in zip(sequence, sequence[1:]):
        assert any(nint - 3 <= min(before, after) and max(before, after) <= nint + 4 for nint in range(8, 17))


def test_ratio_bits_are_inverted_for_their_drivers():
    levels = [bench.ratio_levels(13, bit, 1.8) for bit in range(5)]
    assert levels == [0.0, 1.8, 0.0, 0.0, 1.8]


def test_corner_supply_is_read_and_a_missing_one_fails(tmp_path):
    header = tmp_path / "ss.spice"
    header.write_text(".temp 125\n.param vdd=1.71\n")
    assert bench.corner_vdd(header) == pytest.approx(1.71)
    header.write_text(".temp 125\n")
    with pytest.raises(bench.BenchError):
        bench.corner_vdd(header)


def test_stale_registers_hold_the_complement_of_each_bit():
    line = bench.stale_registers(1.8, 0b10110)
    assert line.startswith(".ic ")
    levels = dict(item[2:].split(")=") for item in line[4:].split())
    assert [float(levels[f"xdivider.pb{bit}"]) for bit in range(5)] == [1.8, 0.0, 0.0, 1.8, 0.0]
    assert [float(levels[f"xdivider.xratio{bit}.z"]) for bit in range(5)] == [0.0, 1.8, 1.8, 0.0, 1.8]
    assert float(levels["xdivider.en2_b"]) == 0.0 and float(levels["xdivider.en3_b"]) == 0.0


def test_counting_limit_starts_at_the_800_mhz_run_and_steps_100_mhz():
    assert bench.COUNT_LOW == pytest.approx(1 / bench.PERIOD)
    assert bench.COUNT_FINE == pytest.approx(100e6)
    # the 1800 MHz bar is a point of the grid
    assert ((1800e6 - bench.COUNT_LOW) / bench.COUNT_FINE) == pytest.approx(round((1800e6 - bench.COUNT_LOW) / bench.COUNT_FINE))


@pytest.mark.parametrize("lag, limit", [(284e-12, 3.0e9), (352e-12, 2.3e9), (230e-12, 3.6e9)])
def test_guess_from_the_lag_is_the_limit_or_one_step_under(lag, limit):
    guess = bench.LIMIT_TIMES_LAG / lag
    step = np.floor((guess - bench.COUNT_LOW) / bench.COUNT_FINE + 1e-6) * bench.COUNT_FINE + bench.COUNT_LOW
    assert limit - bench.COUNT_FINE - 1e6 < step < limit + 1e6


def test_deck_asks_for_klu_before_the_transient(tmp_path):
    deck = tmp_path / "run.sp"
    bench.write_deck(deck, "header.spice", "cells.spice", 1.8, bench.PERIOD, 10e-9, 8)
    lines = deck.read_text().splitlines()
    assert ".options klu" in lines
    assert lines.index(".options klu") < next(k for k, line in enumerate(lines) if line.startswith(".tran"))
    assert not any(line.startswith(".noise") for line in lines)


def test_control_runs_once_on_one_thread():
    lines = bench.control("sequence.txt")
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "set num_threads=1" in lines and "run" in lines
    assert lines[-2].startswith("wrdata sequence.txt")


def test_clock_edges_move_to_the_counting_period_at_the_switch():
    edges = bench.clock_edges(0.25e-9, 6, switch=2)
    expected = bench.CLOCK_START + np.array([0, 1, 2, 2 + 0.2, 2 + 0.4, 2 + 0.6]) * bench.PERIOD
    assert edges == pytest.approx(expected, abs=1e-15)
    assert bench.clock_edges(0.25e-9, 3) == pytest.approx(bench.CLOCK_START + np.array([0, 0.25e-9, 0.5e-9]))


def test_clock_source_is_high_for_half_of_each_cycle_less_an_edge():
    lines = bench.clock_source(1.8, 0.25e-9, 3e-9, switch=2)
    words = " ".join(line.lstrip("+") for line in lines[1:-1]).split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) >= 0)
    time = np.linspace(0, 3e-9, 30001)
    level = np.interp(time, points[:, 0], points[:, 1])
    rises = measure.crossings(time, level, 0.9, "rise")
    falls = measure.crossings(time, level, 0.9, "fall")
    assert np.diff(rises)[:3] == pytest.approx([bench.PERIOD, bench.PERIOD, 0.25e-9], abs=1e-13)
    assert (falls - rises[:falls.size])[:3] == pytest.approx([bench.PERIOD / 2, bench.PERIOD / 2, 0.125e-9], abs=1e-13)
    assert points[-1, 0] >= 3e-9
