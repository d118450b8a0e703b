"""The three recorded attempts at the settle row, each with its settle figure.

The settle row asks for 100 ppm averaged per reference cycle within 5 us of an in-band 10% step,
with the modulator and dither running. In fractional lock the modulator's quantisation alone
moves that average by several hundred ppm rms, so the row is missed before any step is taken.

(a) Filter values and loop bandwidth, searched on a grid of the pump constant and of C1, C2 and
    C3, keeping the candidates whose least phase margin at this corner is at least 50 degrees.
    This is the only attempt that could set the row's figure, since it needs no new circuit.
(b) A pump DAC that adds, every reference cycle, a charge opposite to the one the modulator's
    accumulated error draws from the pump: the incremental pump current times the accumulated
    error in VCO periods, with a gain error of 0, 2 and 5%. It is delivered during the pfd's
    reset pulse, so the charge cancels but the pulse width it answers does not. No such DAC is
    built.
(c) Quarter-period division from the quadrature phases: the divider counts quarter periods and
    the modulator works on 4 N, so its quantum is a quarter of a VCO period. No such divider is
    built.
"""

import dataclasses
import itertools

import numpy as np

from model import figures, loop, params as model_params, trim

PM_ROW_DEG = 50.0
SETTLE_ROW_US = 5.0
FLOOR_CYCLES = 2000
CONSTANT_SCALES = (0.35, 0.5, 0.7, 1.0, 1.2)
C1_SCALES = (1.0, 2.0)
C2_SCALES = (1.0, 2.0)
C3_SCALES = (1.0, 2.0, 4.0)
DAC_GAIN_ERRORS = (0.0, 0.02, 0.05)


def floor_ppm(params, constant=trim.PUMP_CONSTANT, source="mash", dac_gain=None):
    """rms and peak of the per-cycle average frequency in fractional lock, in ppm, at each noise point."""
    result = {}
    for name in model_params.NOISE_POINT_NAMES:
        operating = figures.Operating(params, params.noise_points[name], constant)
        _, spread = figures.locked_phase(params, operating, "measured", FLOOR_CYCLES, source, dac_gain)
        result[name] = float(np.std(spread))
        result[f"{name}_peak"] = float(np.max(np.abs(spread)))
    return result


def floor_figures(label, floors):
    return {f"{label}_floor_{name}_ppm": floors[name] for name in model_params.NOISE_POINT_NAMES} | \
        {f"{label}_floor_peak_{name}_ppm": floors[f"{name}_peak"] for name in model_params.NOISE_POINT_NAMES}


def attempt_filter(params):
    """(a): among the candidates that keep the margin row and whose modulator-free moves settle
    within the row's 5 us, or no later than the built loop's, the one with the lowest per-cycle
    floor. The lowest floor of any candidate that keeps the margin is given beside it, with its
    modulator-free settle.

    The built loop's own time is allowed because the settle time counts the logic's walk of the
    word from the register write, which alone can take most of the 5 us.
    """
    params = model_params.load(params)
    base = params.filter
    bound_us = max(SETTLE_ROW_US, figures.settle_figures(params, "average")["settle_us"])
    candidates = []
    for scale, c1, c2, c3 in itertools.product(CONSTANT_SCALES, C1_SCALES, C2_SCALES, C3_SCALES):
        lpf = model_params.Filter(base.r1_ohm, base.c1_f * c1, base.c2_f * c2, base.r3_ohm, base.c3_f * c3)
        trial = dataclasses.replace(params, filter=lpf)
        constant = trim.PUMP_CONSTANT * scale
        margin = loop.pm_min(trial, constant)
        if margin["pm_deg"] < PM_ROW_DEG:
            continue
        free = figures.settle_figures(trial, "average", constant=constant)
        floors = floor_ppm(trial, constant)
        worst_floor = max(floors[name] for name in model_params.NOISE_POINT_NAMES)
        candidates.append((worst_floor, margin, floors, free, trial, constant))
    fast = [entry for entry in candidates if entry[3]["settle_us"] <= bound_us]
    if not fast:
        raise ValueError(f"no candidate keeps a margin of 50 degrees and settles without its modulator in "
                         f"{bound_us:.2f} us")
    lowest = min(candidates, key=lambda entry: entry[0])
    _, margin, floors, free, trial, constant = min(fast, key=lambda entry: entry[0])
    settle = figures.settle_figures(trial, "mash", constant=constant)
    return floor_figures("attempt_a", floors) | {
        "attempt_a_settle_us": settle["settle_us"],
        "attempt_a_settle_free_us": free["settle_us"],
        "attempt_a_settle_bound_us": bound_us,
        "attempt_a_pm_min_deg": margin["pm_deg"],
        "attempt_a_fc_min_mhz": margin["fc_min_hz"] / 1e6,
        "attempt_a_fc_max_mhz": margin["fc_max_hz"] / 1e6,
        "attempt_a_pump_constant": constant,
        "attempt_a_c1_pf": trial.filter.c1_f * 1e12,
        "attempt_a_c2_pf": trial.filter.c2_f * 1e12,
        "attempt_a_c3_pf": trial.filter.c3_f * 1e12,
        "attempt_a_candidates": float(len(candidates)),
        "attempt_a_lowest_floor_400_ppm": lowest[2]["400"],
        "attempt_a_lowest_floor_800_ppm": lowest[2]["800"],
        "attempt_a_lowest_floor_settle_free_us": lowest[3]["settle_us"],
        "attempt_a_lowest_floor_fc_max_mhz": lowest[1]["fc_max_hz"] / 1e6,
    }


def attempt_dac(params):
    """(b): settle and floor with the cancelling DAC at each gain error."""
    params = model_params.load(params)
    result = {}
    for error in DAC_GAIN_ERRORS:
        label = f"attempt_b_{int(round(error * 100))}pct"
        settle = figures.settle_figures(params, "mash", dac_gain=1 + error)
        floors = floor_ppm(params, dac_gain=1 + error)
        result.update(floor_figures(label, floors))
        result.update({f"{label}_settle_us": settle["settle_us"], f"{label}_slips": settle["slips"]})
    return result


def attempt_quarter(params):
    """(c): settle and floor with quarter-period division."""
    params = model_params.load(params)
    settle = figures.settle_figures(params, "quarter")
    floors = floor_ppm(params, source="quarter")
    return floor_figures("attempt_c", floors) | {"attempt_c_settle_us": settle["settle_us"],
                                                 "attempt_c_slips": settle["slips"]}


def combined(params):
    """(b) with exact gain and (c) together, as a bound on what the two give."""
    params = model_params.load(params)
    settle = figures.settle_figures(params, "quarter", dac_gain=1.0)
    floors = floor_ppm(params, source="quarter", dac_gain=1.0)
    return floor_figures("attempt_bc", floors) | {"attempt_bc_settle_us": settle["settle_us"],
                                                  "attempt_bc_slips": settle["slips"]}


def run_attempts(params):
    params = model_params.load(params)
    result = {}
    floors = floor_ppm(params)
    result.update(floor_figures("built", floors))
    for attempt in (attempt_filter, attempt_dac, attempt_quarter, combined):
        result.update(attempt(params))
    return result
