"""Clock quality through a band hop: per-cycle frequency, shortest period, missing and runt pulses."""

import numpy as np

from coiquad.measure import MeasureError, _waveform, crossings

# A pulse must swing through both of these shares of the supply, and last a quarter of the target period.
LOW_SHARE = 0.2
HIGH_SHARE = 0.8
LEAST_WIDTH_SHARE = 0.25

# A rising-edge interval longer than this many of the longest expected periods has lost a pulse.
MISSING_SHARE = 1.5


def rising_edges(time, value, vdd, start=None):
    edges = crossings(time, value, 0.5 * vdd, "rise")
    if start is not None:
        edges = edges[edges >= start]
    return edges


def periods(time, value, vdd, start, least=4):
    """Intervals between rising mid-supply crossings after start."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} is not positive")
    edges = rising_edges(time, value, vdd, start)
    if edges.size < least + 1:
        raise MeasureError(f"only {edges.size} rising edges after {start:.4g} s, need {least + 1}")
    return np.diff(edges)


def peak_over_target_pct(time, value, vdd, start, target_hz):
    """Highest per-cycle frequency after start over the target, in percent (negative when below it)."""
    if not target_hz > 0:
        raise MeasureError(f"target {target_hz} Hz is not positive")
    return float(100.0 * (1.0 / periods(time, value, vdd, start).min() / target_hz - 1.0))


def missing_pulses(time, value, vdd, start, longest_period):
    """Pulses lost from the rising edges after start, against the longest period expected there."""
    if not longest_period > 0:
        raise MeasureError(f"period {longest_period} s is not positive")
    gaps = periods(time, value, vdd, start, least=1)
    long = gaps[gaps > MISSING_SHARE * longest_period]
    return int(np.sum(np.maximum(np.rint(long / longest_period) - 1, 1)))


def _excursions(inside):
    """(first, last) sample indices of each run of True that starts and ends inside the record."""
    change = np.diff(inside.astype(int))
    starts = np.nonzero(change == 1)[0] + 1
    ends = np.nonzero(change == -1)[0]
    if starts.size == 0:
        return []
    ends = ends[ends >= starts[0]]
    return list(zip(starts[:ends.size], ends))


def _width(time, value, first, last, level):
    """Time from the first mid-level crossing into an excursion to the last one out of it."""
    lo, hi = max(first - 1, 0), min(last + 2, time.size)
    up = crossings(time[lo:hi], value[lo:hi], level, "rise")
    down = crossings(time[lo:hi], value[lo:hi], level, "fall")
    if up.size == 0 or down.size == 0:
        return 0.0
    return float(max(down[-1] - up[0], up[-1] - down[0]))


def runt_pulses(time, value, vdd, start, target_period):
    """Pulses after start that miss LOW_SHARE or HIGH_SHARE of vdd, or are shorter than a quarter period.

    High pulses are the excursions above the low level, and low pulses those below the high
    level, so a dip that stops between the two levels counts as well as a bump.
    """
    time, value = _waveform(time, value)
    if not vdd > 0 or not target_period > 0:
        raise MeasureError("supply and target period must be positive")
    low, high, middle = LOW_SHARE * vdd, HIGH_SHARE * vdd, 0.5 * vdd
    shortest = LEAST_WIDTH_SHARE * target_period
    kept = time >= start
    if np.count_nonzero(kept) < 2:
        raise MeasureError(f"no waveform after {start:.4g} s")
    time, value = time[kept], value[kept]
    runts = 0
    for inside, reaches in ((value > low, lambda part: part.max() >= high),
                            (value < high, lambda part: part.min() <= low)):
        for first, last in _excursions(inside):
            part = value[first:last + 1]
            if not reaches(part):
                runts += 1
            elif _width(time, value, first, last, middle) < shortest:
                runts += 1
    return runts
