import numpy as np
import pytest

from coiquad import hop
from coiquad.measure import MeasureError

VDD = 1.8
EDGE = 40e-12


def pulses(starts, widths, heights=None, stop=None, points_per_ns=400):
    """Trapezoid pulses from 0 V, each rising at its start with EDGE-long edges."""
    heights = heights if heights is not None else [VDD] * len(starts)
    corners_t, corners_v = [0.0], [0.0]
    for start, width, height in zip(starts, widths, heights):
        corners_t += [start - EDGE / 2, start + EDGE / 2, start + width - EDGE / 2, start + width + EDGE / 2]
        corners_v += [0.0, height, height, 0.0]
    stop = stop if stop is not None else corners_t[-1] + 1e-9
    time = np.linspace(0.0, stop, int(stop * 1e9 * points_per_ns) + 1)
    return time, np.interp(time, corners_t + [stop], corners_v + [0.0])


def clock(periods, first=1e-9):
    starts = first + np.concatenate(([0.0], np.cumsum(periods)))
    widths = np.append(periods, periods[-1]) / 2
    return pulses(starts, widths)


def test_clean_clock():
    period = 1 / 700e6
    time, value = clock(np.full(30, period))
    assert hop.peak_over_target_pct(time, value, VDD, 0.0, 700e6) == pytest.approx(0.0, abs=0.01)
    assert hop.periods(time, value, VDD, 0.0).min() == pytest.approx(period, rel=1e-4)
    assert hop.missing_pulses(time, value, VDD, 0.0, period) == 0
    assert hop.runt_pulses(time, value, VDD, 0.0, period) == 0


def test_step_in_period_reads_peak_with_its_sign():
    slow, fast = 1 / 600e6, 1 / 660e6
    time, value = clock(np.array([slow] * 15 + [fast] * 15))
    assert hop.peak_over_target_pct(time, value, VDD, 0.0, 600e6) == pytest.approx(10.0, abs=0.05)
    assert hop.peak_over_target_pct(time, value, VDD, 0.0, 660e6) == pytest.approx(0.0, abs=0.05)
    assert hop.peak_over_target_pct(time, value, VDD, 0.0, 720e6) == pytest.approx(-8.33, abs=0.05)


def test_window_start_leaves_out_earlier_cycles():
    slow, fast = 1 / 600e6, 1 / 660e6
    time, value = clock(np.array([fast] * 10 + [slow] * 20))
    later = 1e-9 + 11 * fast
    assert hop.peak_over_target_pct(time, value, VDD, later, 600e6) == pytest.approx(0.0, abs=0.05)


def test_one_low_runt_is_counted():
    period = 1 / 700e6
    starts = 1e-9 + period * np.arange(20)
    heights = [VDD] * 20
    heights[8] = 0.6 * VDD
    time, value = pulses(starts, [period / 2] * 20, heights)
    assert hop.runt_pulses(time, value, VDD, 0.0, period) == 1


def test_short_pulse_is_a_runt():
    period = 1 / 700e6
    starts = 1e-9 + period * np.arange(20)
    widths = [period / 2] * 20
    widths[5] = 0.15 * period
    time, value = pulses(starts, widths)
    assert hop.runt_pulses(time, value, VDD, 0.0, period) == 1


def test_dip_between_the_levels_is_a_runt():
    period = 1 / 700e6
    time, value = clock(np.full(20, period))
    middle = 1e-9 + 7 * period + period / 4
    dip = np.abs(time - middle) < 60e-12
    value = np.where(dip, 0.5 * VDD, value)
    assert hop.runt_pulses(time, value, VDD, 0.0, period) == 1


def test_missing_pulse_is_counted():
    period = 1 / 700e6
    starts = list(1e-9 + period * np.arange(20))
    del starts[9]
    time, value = pulses(starts, [period / 2] * 19)
    assert hop.missing_pulses(time, value, VDD, 0.0, period) == 1
    assert hop.runt_pulses(time, value, VDD, 0.0, period) == 0


def test_garbled_input_fails():
    period = 1 / 700e6
    time, value = clock(np.full(20, period))
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        hop.runt_pulses(time, broken, VDD, 0.0, period)
    with pytest.raises(MeasureError):
        hop.peak_over_target_pct(time, broken, VDD, 0.0, 700e6)
    with pytest.raises(MeasureError):
        hop.periods(time[:-1], value, VDD, 0.0)
    with pytest.raises(MeasureError):
        hop.peak_over_target_pct(time, value, VDD, time[-1], 700e6)
    with pytest.raises(MeasureError):
        hop.missing_pulses(time, value, VDD, 0.0, 0.0)
    with pytest.raises(MeasureError):
        hop.peak_over_target_pct(time, np.zeros_like(value), VDD, 0.0, 700e6)
