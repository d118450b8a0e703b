"""Linear loop: open-loop gain, phase margin and crossover, and the least margin over a corner."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal
from scipy.optimize import brentq

from model import pump as pump_curve
from model import moves, trim
from model.tuning import Tuning

LOWEST_RATIO = 8
HIGHEST_RATIO = 16
GRID_HZ = np.logspace(3, 9, 1201)


@dataclass(frozen=True)
class Loop:
    kpd: float          # A/rad
    kvco: float         # Hz/V, local
    ratio: float
    filter: object
    delay_s: float


def loop_delay(reference_hz, divider_delay_s):
    """The pfd samples half a reference period late on average, and the divider adds its own delay."""
    return 0.5 / reference_hz + divider_delay_s


def pump_gain_per_rad(pump, icp):
    return pump_curve.incremental_amp(pump, icp) / (2 * math.pi)


def admittance(s, lpf):
    return (s * lpf.c2_f + s * lpf.c1_f / (1 + s * lpf.r1_ohm * lpf.c1_f)
            + s * lpf.c3_f / (1 + s * lpf.r3_ohm * lpf.c3_f))


def transimpedance(s, lpf):
    """vctrl over the pump's current into node `in`."""
    return 1 / admittance(s, lpf) / (1 + s * lpf.r3_ohm * lpf.c3_f)


def open_loop(freq_hz, loop):
    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
    return (loop.kpd * transimpedance(s, loop.filter) * 2 * math.pi * loop.kvco / s / loop.ratio
            * np.exp(-s * loop.delay_s))


def open_loop_phase_deg(freq_hz, loop):
    """Unwrapped phase of G: the integrator, the filter's two factors and the delay."""
    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
    lpf = loop.filter
    angle = (np.angle(1 / admittance(s, lpf)) + np.angle(1 / (1 + s * lpf.r3_ohm * lpf.c3_f))
             - math.pi / 2 - s.imag * loop.delay_s)
    return np.degrees(angle)


def crossovers(loop, grid=GRID_HZ):
    """Every frequency where |G| passes 1, refined."""
    magnitude = np.log(np.abs(open_loop(grid, loop)))
    found = []
    for index in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        found.append(brentq(lambda f: math.log(abs(open_loop(f, loop))), grid[index], grid[index + 1],
                            xtol=1e-6, rtol=1e-12))
    if not found:
        raise ValueError("the open-loop gain never crosses 1 between 1 kHz and 1 GHz")
    return found


def phase_margin(loop):
    """Least margin in degrees over the crossings, and the crossover of that one in Hz."""
    results = [(180.0 + float(open_loop_phase_deg(f, loop)), f) for f in crossovers(loop)]
    return min(results)


# step response without the delay, or with it through a Pade approximation

def _polynomials(loop):
    """G as numerator and denominator polynomials in s, highest power first."""
    lpf = loop.filter
    t1, t3 = lpf.r1_ohm * lpf.c1_f, lpf.r3_ohm * lpf.c3_f
    one = np.poly1d([1.0])
    p1, p3 = np.poly1d([t1, 1.0]), np.poly1d([t3, 1.0])
    s = np.poly1d([1.0, 0.0])
    # Y = s (C2 p1 p3 + C1 p3 + C3 p1) / (p1 p3), Z = 1 / (Y p3)
    y_num = s * (lpf.c2_f * p1 * p3 + lpf.c1_f * p3 + lpf.c3_f * p1)
    numerator = one * loop.kpd * 2 * math.pi * loop.kvco * p1
    denominator = y_num * s * loop.ratio
    if loop.delay_s > 0:
        # second-order Pade of exp(-s T)
        half, twelfth = loop.delay_s / 2, loop.delay_s**2 / 12
        numerator = numerator * np.poly1d([twelfth, -half, 1.0])
        denominator = denominator * np.poly1d([twelfth, half, 1.0])
    return numerator, denominator


def phase_error_step(loop, times):
    """Phase error (reference minus feedback) after a unit step of the reference phase."""
    numerator, denominator = _polynomials(loop)
    system = signal.lti((denominator).coeffs, (denominator + numerator).coeffs)
    _, response = signal.step(system, T=np.asarray(times, dtype=float))
    return response


# least margin over a corner

def operating_loops(params, constant=None):
    """Every (band, nint, vctrl, loop, trim) the phase margin row covers.

    For each band: each integer ratio whose frequency lies inside the band's window, at the
    vctrl that gives it, each tuning point inside the window with the ratio it would need, and
    every word that chains of 10% moves across the band visit (model.moves), with the code that
    the logic holds there. The logic rewrites the code at each change of nint, so a state's code
    is always that of its band and nint.
    """
    window = params.window
    delay = loop_delay(params.reference_hz, params.divider.delay_s)
    for band in params.bands:
        tuning = Tuning(band)
        low = tuning.frequency(window.vref_lo_v)
        high = tuning.frequency(window.vref_hi_v)
        counts = trim.band_counts(tuning, window, params.reference_hz)
        cases = []
        for nint in range(LOWEST_RATIO, HIGHEST_RATIO + 1):
            target = nint * params.reference_hz
            if low < target < high:
                cases.append((nint, float(nint), tuning.vctrl_for(target)))
        for vctrl, freq in zip(band.vctrl_v, band.freq_hz):
            ratio = freq / params.reference_hz
            if window.vref_lo_v <= vctrl <= window.vref_hi_v and LOWEST_RATIO <= ratio <= HIGHEST_RATIO:
                cases.append((min(int(math.floor(ratio)), HIGHEST_RATIO), ratio, float(vctrl)))

        # chained moves, and the last word of each nint before its rewrite
        if moves.holds_any(counts, low, high, params.reference_hz):
            lowest, highest = moves.held_words(counts, low, high, params.reference_hz)
            for word in sorted(set(moves.chain(lowest, highest)) | set(moves.nint_ends(lowest, highest))):
                ratio = moves.ratio_of(word)
                cases.append((moves.nint_of(word), ratio, tuning.vctrl_for(ratio * params.reference_hz)))

        for nint, ratio, vctrl in cases:
            setting = trim.icp_code(*counts, nint, constant)
            yield band.code, nint, vctrl, Loop(pump_gain_per_rad(params.pump, setting.code),
                                               tuning.kvco(vctrl), ratio, params.filter, delay), setting


def pm_min(params, constant=None):
    """Least phase margin over the cases and where it occurs, the crossover span, and the case of
    the lowest crossover."""
    worst = None
    slowest = None
    crossings = []
    clamps = 0
    for band, nint, vctrl, loop, setting in operating_loops(params, constant):
        margin, crossover = phase_margin(loop)
        crossings.append(crossover)
        clamps += setting.clamped
        if worst is None or margin < worst["pm_deg"]:
            worst = {"pm_deg": margin, "band": band, "nint": nint, "vctrl_v": vctrl, "fc_hz": crossover,
                     "icp_code": setting.code}
        if slowest is None or crossover < slowest["fc_hz"]:
            slowest = {"fc_hz": crossover, "band": band, "nint": nint, "ratio": loop.ratio, "vctrl_v": vctrl,
                       "icp_code": setting.code, "pm_deg": margin}
    if worst is None:
        raise ValueError("no band holds an integer ratio from 8 to 16 inside its window")
    worst.update({"fc_min_hz": min(crossings), "fc_max_hz": max(crossings), "cases": len(crossings),
                  "trim_clamps": clamps, "slowest": slowest})
    return worst


def most_margin_constant(param_sets, candidates):
    """The pump constant whose least margin over every corner's parameter set is the largest."""
    scored = []
    for constant in candidates:
        scored.append((min(pm_min(params, constant)["pm_deg"] for params in param_sets), constant))
    margin, constant = max(scored)
    return constant, margin
