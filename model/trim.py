"""Gain trim exactly as the logic does it: two counts of fb_clk and one pump constant."""

import math
from dataclasses import dataclass
from fractions import Fraction

from coiquad import control

COUNT_CYCLES = control.COUNT_CYCLES
COUNT_RATIO = control.COUNT_RATIO
PUMP_CONSTANT = control.PUMP_CONSTANT
FIRST_CODE = control.ICP_MIN
LAST_CODE = control.ICP_MAX


@dataclass(frozen=True)
class Trim:
    code: int
    wanted: float
    clamped: bool
    count_lo: int
    count_hi: int


def count(freq_hz, reference_hz):
    """fb_clk edges over COUNT_CYCLES reference cycles at ratio COUNT_RATIO."""
    return math.floor(freq_hz * COUNT_CYCLES / (COUNT_RATIO * reference_hz))


def icp_code(count_lo, count_hi, nint, constant=None):
    """control.icp_code with the constant open, for the search over constants.

    The rounding is exact (half up), so an integer constant gives the logic's code bit for bit.
    """
    constant = PUMP_CONSTANT if constant is None else constant
    span = count_hi - count_lo
    if span <= 0:
        raise ValueError(f"counts {count_lo} at vref_lo and {count_hi} at vref_hi give no gain to trim")
    wanted = Fraction(constant) * nint / span
    code = min(max(math.floor(wanted + Fraction(1, 2)), FIRST_CODE), LAST_CODE)
    return Trim(code, float(wanted), not FIRST_CODE - 0.5 <= wanted < LAST_CODE + 0.5, count_lo, count_hi)


def band_counts(tuning, window, reference_hz):
    return count(tuning.frequency(window.vref_lo_v), reference_hz), count(tuning.frequency(window.vref_hi_v),
                                                                          reference_hz)


def band_trim(tuning, window, reference_hz, nint, constant=None):
    """The trim of one band at one integer ratio, from its frequencies at the window's ends."""
    return icp_code(*band_counts(tuning, window, reference_hz), nint, constant)
