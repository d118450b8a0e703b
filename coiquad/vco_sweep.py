"""Band figures of the ring oscillator and its start-up verdict."""

import numpy as np

from coiquad import measure


class SweepError(ValueError):
    pass


def _curve(volts, freqs):
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 2:
        raise SweepError("a tuning curve needs two or more (vctrl, f) points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise SweepError("a tuning curve holds a value that is not a number")
    if np.any(freqs <= 0):
        raise SweepError("frequencies must be positive")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if np.any(np.diff(volts) <= 0):
        raise SweepError("vctrl points must differ")
    return volts, freqs


def relative_gain(volts, freqs):
    """Kvco/f in 1/V between neighbouring points, from the slope of ln f."""
    volts, freqs = _curve(volts, freqs)
    return np.diff(np.log(freqs)) / np.diff(volts)


def band_figures(curves):
    """Figures of a band table from each band's tuning curve over the window.

    curves is a list of (volts, freqs) pairs, one for each band, whose first and
    last points are the window's ends. Frequencies may be in any unit; fmin and
    fmax come back in that unit.
    """
    if len(curves) < 2:
        raise SweepError("a band table needs two or more bands")
    ends = []
    gains = []
    for volts, freqs in curves:
        volts, freqs = _curve(volts, freqs)
        ends.append((freqs[0], freqs[-1]))
        gains.extend(relative_gain(volts, freqs))
    try:
        overlaps = measure.band_overlaps_pct(ends)
        spans = measure.band_spans(ends)
        spacings = measure.band_spacings(ends)
    except measure.MeasureError as error:
        raise SweepError(str(error)) from error
    ends = np.array(ends)
    return {
        "fmin": float(ends[:, 0].min()),
        "fmax": float(ends[:, 1].max()),
        "overlap_min_pct": float(overlaps.min()),
        "span_min": float(spans.min()),
        "spacing_max": float(spacings.max()),
        "kvco_min_per_v": float(min(gains)),
        "kvco_max_per_v": float(max(gains)),
    }


def gaps_deg(time, phases, start, least_cycles=5, least_swing=0.2):
    """Gaps in degrees between neighbouring ring nodes, one row a p0 period after start.

    phases holds the waveforms of p0, p90, p180 and p270. Each node is sliced at the middle of
    its own swing after start. A row holds, within one p0 period, the delays from p0 to the next
    p90 rise, from there to the next p180 and p270 rises and back to the next p0 rise, each over
    that period. A ring in order gives four gaps of 90; nodes out of order give a row that sums
    to more than 360. Returns None when a node swings less than least_swing or the window holds
    fewer than least_cycles periods.
    """
    if len(phases) != 4:
        raise SweepError("the gaps need the four phases")
    time = np.asarray(time, dtype=float)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise SweepError("no samples after the start of the window")
    edges = []
    for value in phases:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise SweepError("a phase and the time axis differ in length")
        if not np.all(np.isfinite(value)):
            raise SweepError("a phase holds a value that is not a number")
        part = value[window]
        if part.max() - part.min() < least_swing:
            return None
        edges.append(measure.crossings(time[window], part, 0.5 * (part.max() + part.min()), "rise"))
    rows = []
    for first, following in zip(edges[0][:-1], edges[0][1:]):
        times = [first]
        for rises in edges[1:] + [edges[0]]:
            later = rises[rises > times[-1]]
            if later.size == 0:
                break
            times.append(later[0])
        if len(times) < 5:
            break
        rows.append(np.diff(times) / (following - first) * 360.0)
    if len(rows) < least_cycles:
        return None
    return np.array(rows)


def gap_error_deg(time, phases, start, least_cycles=5):
    """Largest distance of any gap from 90 degrees over the periods after start, or None when the ring stands."""
    rows = gaps_deg(time, phases, start, least_cycles)
    if rows is None:
        return None
    return float(np.max(np.abs(rows - 90.0)))
