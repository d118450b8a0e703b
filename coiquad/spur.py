"""Reference spur from a clock's rising edges, and supply power averaged over whole cycles."""

import numpy as np


class SpurError(ValueError):
    pass


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise SpurError("need a one-dimensional list of at least two edges")
    if not np.all(np.isfinite(edges)):
        raise SpurError("an edge time is not a number")
    return edges


def spur_dbc(edges, per_cycle, degree=2):
    """Sidebands at the reference offset of a clock, in dBc, from its rising edges.

    edges hold per_cycle edges for each reference cycle, over whole cycles. The edge times are
    fitted by a polynomial trend of `degree` (the mean period, and a slow drift such as a settling
    loop's) together with a pattern that repeats every reference cycle. The edges less the trend
    are the clock's phase error, and exp(j phase) sampled once an edge holds the carrier at bin 0
    and the sidebands at plus and minus the number of reference cycles. Fitting the pattern with
    the trend keeps the trend from taking part of the spur, or a harmonic's share leaking into it.
    Returns the upper and lower sideband, the worse of the two, and the floor: the largest bin
    between the carrier and either sideband, where no part of a steady spur falls, so that what
    is there is what the trend left of a transient, and numerical noise.
    """
    edges = _edges(edges)
    if per_cycle < 2 or edges.size % per_cycle:
        raise SpurError(f"{edges.size} edges are not whole reference cycles of {per_cycle}")
    cycles = edges.size // per_cycle
    if cycles < 2:
        raise SpurError("need at least two reference cycles")
    intervals = np.diff(edges)
    if np.any(intervals <= 0):
        raise SpurError("edges are not increasing")
    if np.any(np.abs(intervals / np.median(intervals) - 1) > 0.25):
        raise SpurError("an interval is more than 25% off the median: an edge is missing or doubled")
    index = np.arange(edges.size)
    scaled = (index - index.mean()) / edges.size
    trend = np.vander(scaled, degree + 1, increasing=True)
    pattern = (index[:, None] % per_cycle == np.arange(1, per_cycle)[None, :]).astype(float)
    if trend.shape[1] + pattern.shape[1] >= edges.size:
        raise SpurError(f"{edges.size} edges are too few for the trend and the pattern")
    fit = np.linalg.lstsq(np.hstack([trend, pattern]), edges, rcond=None)[0]
    error = edges - trend @ fit[:degree + 1]
    period = fit[1] / edges.size
    phase = -2 * np.pi * error / period
    carrier = np.exp(1j * phase)
    spectrum = np.fft.fft(carrier) / edges.size
    relative = 20 * np.log10(np.maximum(np.abs(spectrum), 1e-300) / abs(spectrum[0]))
    found = {"upper": relative[cycles], "lower": relative[-cycles]}
    found["worst"] = max(found["upper"], found["lower"])
    between = np.r_[1:cycles, edges.size - cycles + 1:edges.size]
    found["floor"] = float(np.max(relative[between])) if between.size else -np.inf
    found["period_s"] = period
    return found


def average(time, value, start, stop):
    """Mean of a waveform from start to stop, by the trapezoid rule on its own points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise SpurError("time and value must be one-dimensional, of equal length and at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpurError("a waveform point is not a number")
    if np.any(np.diff(time) < 0):
        raise SpurError("time runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise SpurError(f"{start:.4e} to {stop:.4e} s is not inside the waveform's {time[0]:.4e} to {time[-1]:.4e} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def block_powers(time, branches, total, vdd, start, stop, tolerance=1e-3):
    """Supply power of each branch and of the whole supply, from start to stop.

    branches maps block names to their supply currents, total is the whole supply's current, and
    the branches must add up to it within tolerance. Returns the blocks' powers, their shares of
    the whole and the whole.
    """
    if not vdd > 0:
        raise SpurError(f"supply {vdd} V is not a supply")
    if not branches:
        raise SpurError("no supply branches")
    powers = {name: vdd * average(time, current, start, stop) for name, current in branches.items()}
    whole = vdd * average(time, total, start, stop)
    if not whole > 0:
        raise SpurError(f"the whole supply delivers {whole:.4e} W")
    summed = sum(powers.values())
    if abs(summed - whole) > tolerance * whole:
        raise SpurError(f"the branches add up to {summed * 1e3:.4f} mW, the whole supply to {whole * 1e3:.4f} mW")
    return {"blocks": powers, "shares": {name: value / whole for name, value in powers.items()}, "total": whole}
