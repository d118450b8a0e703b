"""Phase gaps, duty and their split by stage for the four quadrature outputs."""

import math

import numpy as np

from coiquad import measure

QUARTER_DEG = 90.0

# stages from the ring node to the output, in signal order; each entry is the level at which the
# stage's delay ends, and the regulator stands for the duty that it leaves
STAGES = ("ring", "coupling", "first", "chain", "regulator")


class PhasesError(ValueError):
    pass


def _edges(time, value, level, edge, start, stop):
    try:
        found = measure.crossings(time, value, level, edge)
    except measure.MeasureError as error:
        raise PhasesError(str(error)) from error
    return found[(found >= start) & (found <= stop)]


def mean_gaps_deg(rises, least_cycles=8):
    """Mean gaps in degrees from each phase's rising edge to the next phase's, in the order 0, 90, 180, 270.

    rises holds the four phases' rising edges. Each cycle starts at a rise of phase 0 and takes the
    next rise of every following phase in turn, back to the next rise of phase 0; a cycle whose
    four gaps do not add up to one period of phase 0 means the phases are out of order. The gaps
    are summed over the cycles and divided by the summed periods.
    """
    if len(rises) != 4:
        raise PhasesError("the gaps need four phases")
    lists = [np.asarray(edges, dtype=float) for edges in rises]
    for edges in lists:
        if edges.ndim != 1 or not np.all(np.isfinite(edges)):
            raise PhasesError("an edge list is not a list of times")
        if np.any(np.diff(edges) <= 0):
            raise PhasesError("edges are not in time order")
    first = lists[0]
    sums = np.zeros(4)
    period = 0.0
    cycles = 0
    for start, following in zip(first[:-1], first[1:]):
        times = [start]
        for edges in lists[1:]:
            later = edges[edges > times[-1]]
            if later.size == 0:
                break
            times.append(later[0])
        if len(times) < 4:
            break
        times.append(following)
        steps = np.diff(times)
        if np.any(steps <= 0):
            raise PhasesError("the phases rise out of order (a gap is not positive)")
        sums += steps
        period += following - start
        cycles += 1
    if cycles < least_cycles:
        raise PhasesError(f"only {cycles} whole cycles of the four phases, need {least_cycles}")
    gaps = sums / period * 360.0
    if not np.all(np.abs(gaps - QUARTER_DEG) < 45.0):
        raise PhasesError("gaps " + ", ".join(f"{gap:.1f}" for gap in gaps) + " degrees: the phases are out of order")
    return gaps


def quadrature_error_deg(gaps):
    """Largest distance of a gap from 90 degrees."""
    gaps = np.asarray(gaps, dtype=float)
    if gaps.shape != (4,) or not np.all(np.isfinite(gaps)):
        raise PhasesError("quadrature needs four finite gaps")
    return float(np.max(np.abs(gaps - QUARTER_DEG)))


def duty(rises, falls):
    """High time over period, from the whole cycles between the first and last rise."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 3:
        raise PhasesError("too few cycles for a duty cycle")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1 or np.any(np.searchsorted(rises, falls) != np.arange(1, rises.size)):
        raise PhasesError("rising and falling edges do not alternate")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def duty_error_pct(duties):
    """Largest distance of a duty cycle (a fraction) from one half, in percent."""
    duties = np.asarray(duties, dtype=float).ravel()
    if duties.size == 0 or not np.all(np.isfinite(duties)):
        raise PhasesError("no duty cycles to judge")
    if np.any((duties <= 0) | (duties >= 1)):
        raise PhasesError("a duty cycle lies outside 0 to 1")
    return float(np.max(np.abs(duties - 0.5)) * 100.0)


def pulse_phase_deg(rises, falls, period, inverted=False):
    """Circular mean, in degrees of period, of the middles of a waveform's high pulses (low pulses if inverted)."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    opens, closes = (falls, rises) if inverted else (rises, falls)
    if opens.size < 2 or closes.size < 1:
        raise PhasesError("too few edges for the middle of a pulse")
    index = np.searchsorted(closes, opens, side="right")
    whole = index < closes.size
    if np.count_nonzero(whole) < 2:
        raise PhasesError("too few whole pulses")
    middles = 0.5 * (opens[whole] + closes[index[whole]])
    angle = np.angle(np.mean(np.exp(2j * math.pi * middles / period)))
    return math.degrees(angle) % 360.0


def _wrap(degrees):
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def stage_shares_deg(middles, duties):
    """Each stage's part of every gap's distance from 90 degrees.

    middles maps 'ring', 'gate', 'first' and 'out' to four pulse middles in degrees (one a phase,
    from `pulse_phase_deg`), and duties holds the four outputs' duty cycles. An output's rise lies
    half its high time before its pulse middle, so its phase is the ring node's middle plus the
    delays of coupling (ring to gate), first stage (gate to its output) and chain (first stage to
    output), less 180 degrees times its duty; the last term is what the regulator leaves. Returns
    a dict from STAGES to four shares, one for each gap (0 to 90, ..., 270 to 0), which add up to
    the output gap's distance from 90.
    """
    levels = ("ring", "gate", "first", "out")
    values = {}
    for level in levels:
        if level not in middles:
            raise PhasesError(f"no pulse middles at {level}")
        values[level] = np.asarray(middles[level], dtype=float)
        if values[level].shape != (4,) or not np.all(np.isfinite(values[level])):
            raise PhasesError(f"{level} needs four finite pulse middles")
    duties = np.asarray(duties, dtype=float)
    if duties.shape != (4,) or not np.all(np.isfinite(duties)):
        raise PhasesError("the split needs four duty cycles")
    delays = {
        "ring": values["ring"],
        "coupling": _wrap(values["gate"] - values["ring"]),
        "first": _wrap(values["first"] - values["gate"]),
        "chain": _wrap(values["out"] - values["first"]),
        "regulator": -180.0 * duties,
    }
    shares = {}
    for stage in STAGES:
        step = np.roll(delays[stage], -1) - delays[stage]
        shares[stage] = _wrap(step - QUARTER_DEG) if stage == "ring" else _wrap(step)
    return shares


def worst_stage(shares):
    """The stage with the largest share of any gap, and that share in degrees."""
    if not shares:
        raise PhasesError("no stage shares")
    stage = max(shares, key=lambda name: float(np.max(np.abs(shares[name]))))
    return stage, float(np.max(np.abs(shares[stage])))


def window_edges(time, value, level, start, stop):
    """Rising and falling crossings of level between start and stop."""
    return (_edges(time, value, level, "rise", start, stop), _edges(time, value, level, "fall", start, stop))


# settling

# Largest moves between two consecutive measured windows that still count as settled. The duty
# regulators settle with a time constant near 170 ns at tt, so vadj must move by under 10 mV/us,
# which leaves under 2 mV to go, about 0.1 degree of gap and 0.06% of duty. The gap and duty bounds
# sit above the scatter between neighbouring windows of six cycles late in the bench's 800 MHz run
# (up to 0.3 degree), where vadj moves far faster than its bound.
SETTLED = {"gap_deg": 0.5, "duty_pct": 0.15, "vadj_mv_per_us": 10.0}


def window_mean(time, value, start, stop):
    """Time average of a waveform from start to stop, by the trapezoid rule on the samples inside."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise PhasesError("time and value differ in shape")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise PhasesError(f"fewer than two samples from {start:.4g} to {stop:.4g} s")
    if not np.all(np.isfinite(value[inside])):
        raise PhasesError("a waveform holds a value that is not finite")
    span = time[inside][-1] - time[inside][0]
    if span <= 0:
        raise PhasesError("a window of no length")
    return float(np.trapezoid(value[inside], time[inside]) / span)


def settling_moves(first, second, spacing):
    """Largest moves of gaps (degrees), duty (percent) and vadj (mV/us) from one window to the next.

    first and second hold 'gaps', 'duties' and 'vadj' (four each, vadj as window means in volts),
    and spacing is the time in seconds between the two windows' middles.
    """
    if not (math.isfinite(spacing) and spacing > 0):
        raise PhasesError("the windows need a positive spacing")
    values = {}
    for key in ("gaps", "duties", "vadj"):
        pair = []
        for window in (first, second):
            if key not in window:
                raise PhasesError(f"a window holds no {key}")
            array = np.asarray(window[key], dtype=float)
            if array.shape != (4,) or not np.all(np.isfinite(array)):
                raise PhasesError(f"{key} needs four finite values a window")
            pair.append(array)
        values[key] = np.max(np.abs(pair[1] - pair[0]))
    return {"gap_deg": float(values["gaps"]), "duty_pct": float(100.0 * values["duties"]),
            "vadj_mv_per_us": float(values["vadj"] / spacing * 1e-3)}


def check_settled(moves, label, bounds=SETTLED):
    """Raise PhasesError naming every move of label over its bound."""
    over = []
    for key, bound in bounds.items():
        if key not in moves or not math.isfinite(moves[key]):
            raise PhasesError(f"{label}: no {key} to judge settling by")
        if moves[key] > bound:
            over.append(f"{key} {moves[key]:.3g} over {bound:g}")
    if over:
        raise PhasesError(f"{label} has not settled: " + ", ".join(over))
