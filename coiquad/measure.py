"""Edge, frequency and band measurements on simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which the waveform crosses `level`, by linear interpolation.

    edge is 'rise' (from below to at or above) or 'fall'.
    """
    time, value = _waveform(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _window(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    return edges


def frequency(time, value, level, start=None, stop=None, least_cycles=3):
    """Mean frequency from the rising edges between start and stop."""
    edges = _window(crossings(time, value, level, "rise"), start, stop)
    if edges.size < least_cycles + 1:
        raise MeasureError(f"only {edges.size} rising edges, need {least_cycles + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, start=None, stop=None):
    """Mean high time over mean period, from whole cycles between start and stop."""
    rises = _window(crossings(time, value, level, "rise"), start, stop)
    falls = _window(crossings(time, value, level, "fall"), start, stop)
    if rises.size < 3:
        raise MeasureError("too few cycles for a duty cycle")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    cycles = rises.size - 1
    if falls.size != cycles:
        raise MeasureError("rising and falling edges do not alternate")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def phase_gaps_deg(edge_lists, period):
    """Gaps in degrees from each phase's last rising edge to the next phase's following edge.

    edge_lists holds the rising edges of the phases in order (0, 90, 180, 270);
    the gap from the last phase wraps to the first. Each is measured once, at the
    last edge of the first phase that has a successor in every other phase.
    """
    if len(edge_lists) < 2:
        raise MeasureError("need at least two phases")
    if not period > 0:
        raise MeasureError("period must be positive")
    lists = [np.asarray(edges, dtype=float) for edges in edge_lists]
    if any(edges.size == 0 for edges in lists):
        raise MeasureError("a phase has no edges")
    reference = lists[0][lists[0] < min(edges[-1] for edges in lists) - len(lists) * period]
    if reference.size == 0:
        raise MeasureError("too few edges for the phase gaps")
    times = [reference[-1]]
    for edges in lists[1:] + [lists[0]]:
        later = edges[edges > times[-1]]
        if later.size == 0:
            raise MeasureError("a phase has no edge after its predecessor")
        times.append(later[0])
    return np.diff(np.array(times)) / period * 360.0


def error_ppm(measured, target):
    if not target > 0:
        raise MeasureError("target must be positive")
    return (measured / target - 1.0) * 1e6


def lock_error_ppm(feedback_edges, reference_period, cycles=16):
    """Frequency error of the feedback clock averaged over its last `cycles` periods, in ppm.

    In lock the divider's ratios over that span add up to N * cycles, so this is
    also the oscillator's average error. Positive means the loop runs fast.
    """
    edges = np.asarray(feedback_edges, dtype=float)
    if edges.ndim != 1 or edges.size < cycles + 1:
        raise MeasureError(f"need {cycles + 1} feedback edges, got {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("feedback edges are not increasing")
    mean_period = (edges[-1] - edges[-1 - cycles]) / cycles
    return error_ppm(reference_period / mean_period, 1.0)


def _bands(bands):
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or bands.shape[0] < 1:
        raise MeasureError("bands must be (bottom, top) pairs")
    if np.any(bands <= 0) or np.any(bands[:, 1] <= bands[:, 0]):
        raise MeasureError("every band needs 0 < bottom < top")
    return bands[np.argsort(bands[:, 0])]


def band_overlaps_pct(bands):
    """100 * (top of band k / bottom of band k+1 - 1) for neighbours sorted by bottom."""
    bands = _bands(bands)
    if bands.shape[0] < 2:
        raise MeasureError("overlap needs two bands")
    return 100.0 * (bands[:-1, 1] / bands[1:, 0] - 1.0)


def band_spans(bands):
    bands = _bands(bands)
    return bands[:, 1] / bands[:, 0]


def band_spacings(bands):
    """Ratio of each band's bottom to its lower neighbour's bottom."""
    bands = _bands(bands)
    if bands.shape[0] < 2:
        raise MeasureError("spacing needs two bands")
    return bands[1:, 0] / bands[:-1, 0]


def counts_between(edges, marks):
    """Number of edges in each interval [marks[k], marks[k+1])."""
    edges = np.asarray(edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.ndim != 1 or marks.size < 2:
        raise MeasureError("need at least two marks")
    if np.any(np.diff(marks) <= 0) or np.any(np.diff(edges) < 0):
        raise MeasureError("edges and marks must be in time order")
    return np.diff(np.searchsorted(edges, marks, side="left"))
