"""Interval, pulse-width and counting-limit measurements on the divider's fb_clk."""

import numpy as np

from coiquad.measure import MeasureError

# an interval this far from a whole number of clk cycles is not counted as right
CYCLE_TOLERANCE = 0.1


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} holds a value that is not a number")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} are not in time order")
    return edges


def _period(period):
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"clk period must be positive, not {period}")
    return float(period)


def edges_from(rises, reference, period, tolerance=CYCLE_TOLERANCE):
    """Rising edges from the one that matches reference, which must lie within tolerance clk cycles of it."""
    rises = _edges(rises, "rising edges")
    period = _period(period)
    if rises.size == 0:
        raise MeasureError("fb_clk never rose")
    start = int(np.argmin(np.abs(rises - reference)))
    if abs(rises[start] - reference) > tolerance * period:
        raise MeasureError(f"no fb_clk edge within {tolerance} cycle of {reference:.4e} s")
    return rises[start:]


def first_steady_edge(rises, period, ratio):
    """The first rising edge that the next one follows by ratio clk cycles.

    From its operating point fb_clk can cross half supply once before the divider starts, so the
    first crossing is not always a divider edge.
    """
    rises = _edges(rises, "rising edges")
    period = _period(period)
    intervals = np.diff(rises) / period
    steady = np.flatnonzero(np.abs(intervals - ratio) <= CYCLE_TOLERANCE)
    if steady.size == 0:
        raise MeasureError(f"no two fb_clk edges {ratio} clk cycles apart")
    return float(rises[steady[0]])


def clock_phase(edge, start, period):
    """An fb_clk edge as the number of the clock source edge before it and its lag behind that edge.

    The source edges lie at start + k * period. The lag is in seconds, because it is made of gate
    delays, so it carries over to a clock of another period.
    """
    period = _period(period)
    if not (np.isfinite(edge) and np.isfinite(start)):
        raise MeasureError("edge and start must be numbers")
    if edge <= start:
        raise MeasureError(f"fb_clk edge {edge:.4e} s lies before the first clock edge {start:.4e} s")
    index = int(np.floor((edge - start) / period))
    return index, float(edge - start - index * period)


def intervals_cycles(rises, period):
    """Spacing of successive rising edges in clk cycles."""
    rises = _edges(rises, "rising edges")
    period = _period(period)
    if rises.size < 2:
        raise MeasureError("an interval needs two rising edges")
    return np.diff(rises) / period


def interval_errors(intervals, expected):
    """Wrong intervals in order, as a boolean per expected interval.

    An interval is right when it lies within CYCLE_TOLERANCE of the expected count.
    An expected interval past the end of the measured ones is wrong, because a divider
    that stalls gives fewer edges. Measured intervals beyond the expected are ignored.
    """
    intervals = np.asarray(intervals, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if expected.ndim != 1 or expected.size == 0:
        raise MeasureError("no expected intervals")
    if intervals.ndim != 1 or not np.all(np.isfinite(intervals)):
        raise MeasureError("measured intervals must be finite and one-dimensional")
    wrong = np.ones(expected.size, dtype=bool)
    common = min(intervals.size, expected.size)
    wrong[:common] = np.abs(intervals[:common] - expected[:common]) > CYCLE_TOLERANCE
    return wrong


def pulse_widths(rises, falls, period):
    """High and low times of every whole cycle from the first to the last rising edge, in clk cycles."""
    rises = _edges(rises, "rising edges")
    falls = _edges(falls, "falling edges")
    period = _period(period)
    if rises.size < 2:
        raise MeasureError("a pulse width needs two rising edges")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1 or np.any(falls >= rises[1:]) or np.any(falls <= rises[:-1]):
        raise MeasureError("fb_clk rising and falling edges do not alternate")
    return (falls - rises[:-1]) / period, (rises[1:] - falls) / period


def leads(early, late):
    """Time from the last early edge before each late edge to that late edge.

    Late edges with no early edge before them are left out, and none left fails.
    """
    early = _edges(early, "early edges")
    late = _edges(late, "late edges")
    index = np.searchsorted(early, late, side="left") - 1
    kept = index >= 0
    if not np.any(kept):
        raise MeasureError("no late edge follows an early one")
    return late[kept] - early[index[kept]]


def highest_passing(passes, low, high, fine, guess, probe=None):
    """Highest frequency low + k * fine below high that passes, searched from a guess.

    low is asked first, and high is taken to fail and never tried. probe is a cheaper test that
    every frequency that passes must pass as well. From the grid point at or below guess the search
    probes upwards one fine step at a time until a probe fails, and asks the point below that to
    pass. When the probe just above the guess fails, the guess itself is asked to pass without a
    probe, since a good guess then needs one probe in all. Below a failed guess the probes step
    down 1, 2, 4 and more fine points to one that passes. The points under the lowest failed probe
    are then asked to pass from the top down, each after its probe. No question is asked twice.
    Returns 0 when low fails. The answer passes and the point one fine step above it failed or is
    high, so it is the limit to within fine if passing is monotonic.
    """
    if not (0 < low < high) or not (0 < fine):
        raise MeasureError("the search needs 0 < low < high and 0 < fine")
    points = round((high - low) / fine)
    if abs(points * fine - (high - low)) > 1e-6 * fine:
        raise MeasureError("low and high must lie on the fine grid")
    if np.isnan(guess):
        raise MeasureError(f"the guess must be a number, not {guess}")
    probed = {}
    answers = {}

    def cheap(index):
        if probe is None:
            return full(index)
        if index not in probed:
            probed[index] = bool(probe(low + index * fine))
        return probed[index]

    def full(index, unprobed=False):
        if index not in answers:
            answers[index] = (probe is None or unprobed or cheap(index)) and bool(passes(low + index * fine))
        return answers[index]

    if not passes(low):
        return 0.0
    start = int(np.clip(np.floor((guess - low) / fine + 1e-6), 1, points - 1))

    # up from the guess
    ceiling = start + 1
    while ceiling < points and cheap(ceiling):
        ceiling += 1
    if ceiling > start + 1:
        if full(ceiling - 1):
            return float(low + (ceiling - 1) * fine)
        ceiling -= 1
    elif full(start, unprobed=True):
        return float(low + start * fine)
    else:
        ceiling = start

    # down from a failed guess
    stride = 1
    index = ceiling - 1
    while index > 0 and not cheap(index):
        ceiling = index
        index -= stride
        stride *= 2
    for index in range(ceiling - 1, 0, -1):
        if full(index):
            return float(low + index * fine)
    return float(low)
