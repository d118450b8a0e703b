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


# clock phase of the reference edge

def test_clock_phase_of_a_known_edge():
    index, lag = divider.clock_phase(0.2e-9 + 7 * PERIOD + 0.3e-9, 0.2e-9, PERIOD)
    assert index == 7
    assert lag == pytest.approx(0.3e-9, abs=1e-15)


def test_phase_predicts_the_edge_at_another_period():
    phase = divider.clock_phase(0.2e-9 + 7 * PERIOD + 0.3e-9, 0.2e-9, PERIOD)
    assert divider.predicted_edge(phase, 0.2e-9, 2 * PERIOD) == pytest.approx(0.2e-9 + 14 * PERIOD + 0.3e-9)
    # a lag longer than the new period stays in seconds, behind the same source edge
    assert divider.predicted_edge(phase, 0.2e-9, 0.25e-9) == pytest.approx(0.2e-9 + 7 * 0.25e-9 + 0.3e-9)


def test_clock_phase_round_trip_in_either_order_of_periods():
    for first, second in ((PERIOD, 3 * PERIOD), (3 * PERIOD, PERIOD)):
        phase = divider.clock_phase(0.2e-9 + 5 * first + 0.1e-9, 0.2e-9, first)
        back = divider.clock_phase(divider.predicted_edge(phase, 0.2e-9, second), 0.2e-9, second)
        assert back[0] == 5
        assert back[1] == pytest.approx(0.1e-9, abs=1e-15)


@pytest.mark.parametrize("edge, start", [(0.1e-9, 0.2e-9), (np.nan, 0.2e-9), (1e-9, np.nan)])
def test_clock_phase_of_a_bad_edge_fails(edge, start):
    with pytest.raises(MeasureError):
        divider.clock_phase(edge, start, PERIOD)


@pytest.mark.parametrize("phase", [(-1, 0.1e-9), (3, -0.1e-9), (3, np.nan)])
def test_bad_phase_fails(phase):
    with pytest.raises(MeasureError):
        divider.predicted_edge(phase, 0.2e-9, PERIOD)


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

def test_bisection_finds_a_known_limit_from_below():
    limit = 1.83e9
    calls = []

    def passes(frequency):
        calls.append(frequency)
        return frequency <= limit

    found = divider.highest_passing(passes, 1.0e9, 4.2e9, 6)
    assert limit - 3.2e9 / 64 < found <= limit
    assert len(calls) == 7


def test_bisection_is_zero_when_the_bottom_fails():
    assert divider.highest_passing(lambda frequency: False, 1.0e9, 4.2e9, 6) == 0.0


def test_bisection_near_the_top_when_everything_passes():
    assert divider.highest_passing(lambda frequency: True, 1.0e9, 4.2e9, 6) == pytest.approx(4.2e9 - 3.2e9 / 64)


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


def test_bad_bisection_range_fails():
    with pytest.raises(MeasureError):
        divider.highest_passing(lambda frequency: True, 4e9, 1e9, 6)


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
    assert (bench.COUNT_HIGH - bench.COUNT_LOW) / 2 ** bench.COUNT_STEPS == pytest.approx(100e6)
