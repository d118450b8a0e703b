import numpy as np
import pytest

from coiquad import measure
from coiquad.measure import MeasureError


def square(frequency, duty=0.5, delay=0.0, cycles=20, points=400, rise=0.05):
    """Trapezoid clock 0..1.8 V with linear edges, sampled finely."""
    period = 1.0 / frequency
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    phase = ((time - delay) / period) % 1.0
    edge = rise
    value = np.where(phase < edge, phase / edge,
                     np.where(phase < duty, 1.0,
                              np.where(phase < duty + edge, 1.0 - (phase - duty) / edge, 0.0)))
    return time, 1.8 * value


# crossings and frequency

def test_frequency_of_a_known_clock():
    time, value = square(768.75e6)
    assert measure.frequency(time, value, 0.9) == pytest.approx(768.75e6, rel=1e-6)


def test_frequency_is_not_off_by_a_factor_of_two():
    time, value = square(400e6)
    found = measure.frequency(time, value, 0.9)
    assert abs(found / 400e6 - 1) < 1e-4


def test_rise_and_fall_crossings_differ_by_the_high_time():
    time, value = square(500e6, duty=0.3)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    falls = falls[falls > rises[0]]
    assert falls[0] - rises[0] == pytest.approx(0.3 / 500e6, rel=1e-3)


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25, "rise")[0] == pytest.approx(1.25)
    assert measure.crossings(time, value[::-1], 0.25, "fall")[0] == pytest.approx(0.75)


def test_duty_cycle_of_known_clocks():
    for duty in (0.3, 0.5, 0.62):
        time, value = square(600e6, duty=duty)
        assert measure.duty_cycle(time, value, 0.9) == pytest.approx(duty, abs=2e-3)


def test_frequency_window():
    time, value = square(1e9, cycles=40)
    assert measure.frequency(time, value, 0.9, start=10e-9, stop=30e-9) == pytest.approx(1e9, rel=1e-6)


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_garbled_waveforms_fail(bad):
    with pytest.raises(MeasureError):
        measure.crossings(*bad, 0.9)


def test_a_flat_line_has_no_frequency():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.full(100, 1.8), 0.9)


def test_unknown_edge_fails():
    time, value = square(1e9)
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.9, "both")


# quadrature

def quadrature_edges(frequency, shifts_deg):
    period = 1.0 / frequency
    edges = []
    for shift in shifts_deg:
        time, value = square(frequency, delay=shift / 360.0 * period)
        edges.append(measure.crossings(time, value, 0.9, "rise"))
    return edges, period


def test_phase_gaps_of_ideal_quadrature():
    edges, period = quadrature_edges(800e6, [0, 90, 180, 270])
    gaps = measure.phase_gaps_deg(edges, period)
    assert gaps == pytest.approx([90, 90, 90, 90], abs=0.05)


def test_phase_gaps_show_a_skewed_phase_and_its_sign():
    edges, period = quadrature_edges(800e6, [0, 95, 180, 270])
    gaps = measure.phase_gaps_deg(edges, period)
    assert gaps == pytest.approx([95, 85, 90, 90], abs=0.05)


def test_swapped_phases_are_seen():
    edges, period = quadrature_edges(800e6, [0, 270, 180, 90])
    gaps = measure.phase_gaps_deg(edges, period)
    assert gaps == pytest.approx([270, 270, 270, 270], abs=0.05)


def test_phase_gaps_need_edges():
    with pytest.raises(MeasureError):
        measure.phase_gaps_deg([np.array([1.0]), np.array([])], 1.0)


# lock error

def test_lock_error_of_an_exact_clock_is_zero():
    edges = np.arange(40) * 20e-9
    assert measure.lock_error_ppm(edges, 20e-9) == pytest.approx(0.0, abs=1e-6)


def test_lock_error_sign_and_size():
    fast = np.arange(40) * 20e-9 / (1 + 250e-6)
    slow = np.arange(40) * 20e-9 / (1 - 250e-6)
    assert measure.lock_error_ppm(fast, 20e-9) == pytest.approx(250, rel=1e-6)
    assert measure.lock_error_ppm(slow, 20e-9) == pytest.approx(-250, rel=1e-6)


def test_lock_error_uses_the_last_cycles_only():
    early = np.arange(20) * 21e-9
    late = early[-1] + np.arange(1, 18) * 20e-9
    assert measure.lock_error_ppm(np.concatenate([early, late]), 20e-9) == pytest.approx(0.0, abs=1e-6)


def test_lock_error_averages_a_wandering_period():
    periods = 20e-9 + 1e-9 * np.tile([1, -1], 20)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert measure.lock_error_ppm(edges, 20e-9) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("edges", [np.arange(10) * 20e-9, np.array([0, 2, 1] * 10, dtype=float)])
def test_lock_error_rejects_short_or_garbled_edges(edges):
    with pytest.raises(MeasureError):
        measure.lock_error_ppm(edges, 20e-9)


# bands

def test_band_overlap_known_answer():
    bands = [(400, 600), (500, 750)]
    assert measure.band_overlaps_pct(bands) == pytest.approx([20.0])


def test_worst_overlap_found_in_either_order():
    low_first = [(380, 560), (500, 740), (700, 1000)]
    assert min(measure.band_overlaps_pct(low_first)) == pytest.approx(100 * (740 / 700 - 1))
    reversed_order = low_first[::-1]
    assert min(measure.band_overlaps_pct(reversed_order)) == pytest.approx(100 * (740 / 700 - 1))
    worst_first = [(380, 500), (480, 720), (600, 1000)]
    assert min(measure.band_overlaps_pct(worst_first)) == pytest.approx(100 * (500 / 480 - 1))


def test_gap_between_bands_is_negative():
    assert measure.band_overlaps_pct([(400, 500), (550, 700)])[0] < 0


def test_span_and_spacing():
    bands = [(400, 600), (480, 720)]
    assert measure.band_spans(bands) == pytest.approx([1.5, 1.5])
    assert measure.band_spacings(bands) == pytest.approx([1.2])


@pytest.mark.parametrize("bands", [[(600, 400), (700, 900)], [(400,)], [], [(0, 100), (50, 200)]])
def test_garbled_bands_fail(bands):
    with pytest.raises(MeasureError):
        measure.band_overlaps_pct(bands)


def test_error_ppm():
    assert measure.error_ppm(1.0001, 1.0) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        measure.error_ppm(1.0, 0.0)


def test_counts_between_marks():
    edges = np.arange(0, 100) * 1.0
    marks = np.array([0.5, 15.5, 31.5, 44.5])
    assert list(measure.counts_between(edges, marks)) == [15, 16, 13]


def test_counts_between_needs_ordered_marks():
    with pytest.raises(MeasureError):
        measure.counts_between(np.arange(10.0), np.array([5.0, 2.0]))
    with pytest.raises(MeasureError):
        measure.counts_between(np.arange(10.0), np.array([5.0]))
