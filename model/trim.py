"""Gain trim exactly as the logic does it: two counts of fb_clk and one design constant."""

import math
from dataclasses import dataclass

COUNT_CYCLES = 256
COUNT_RATIO = 8
FIRST_CODE = 1
LAST_CODE = 63

# Crossover of the trimmed loop, with C1 far above C2 and the zero well below it:
# fc = Icp R1 Kvco / (2 pi N), Icp = gain * unit * icp_code, unit = (vref_hi - vref_lo) / Rref,
# and the logic's Kvco = (count_hi - count_lo) * COUNT_RATIO * fref / (COUNT_CYCLES * (vref_hi - vref_lo)).
# The window cancels, so icp_code = PUMP_CONSTANT * N / (count_hi - count_lo) with
# PUMP_CONSTANT = 2 pi fc (Rref / R1) (COUNT_CYCLES / COUNT_RATIO) / (gain fref), which is 403 for
# fc 0.85 MHz at tt (Rref / R1 = 0.694 V / (0.4 uA * 16 kohm), gain 0.92). We use 425, the value
# that loop.most_margin_constant finds over parameter sets spanning the corners' spreads (pump gain
# 0.69 to 0.92, R +-20%, C +-10%, Kvco/f 0.87 to 1.33 /V, as the model tests build them): a least
# margin of 53.6 degrees against 53.0 at 403, with fc at tt about 5% higher.
# Those gains were the source-switched pump's. The current-steered pump's gain is 0.97 to 1.03, so
# this constant now puts fc 10 to 15% above 0.85 MHz; it has not been chosen again for that pump.
PUMP_CONSTANT = 425.0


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


def icp_code(count_lo, count_hi, nint, constant=PUMP_CONSTANT):
    span = count_hi - count_lo
    if span <= 0:
        raise ValueError(f"counts {count_lo} at vref_lo and {count_hi} at vref_hi give no gain to trim")
    wanted = constant * nint / span
    code = min(max(int(math.floor(wanted + 0.5)), FIRST_CODE), LAST_CODE)
    return Trim(code, wanted, not FIRST_CODE - 0.5 <= wanted < LAST_CODE + 0.5, count_lo, count_hi)


def band_trim(tuning, window, reference_hz, nint, constant=PUMP_CONSTANT):
    """The trim of one band at one integer ratio, from its frequencies at the window's ends."""
    return icp_code(count(tuning.frequency(window.vref_lo_v), reference_hz),
                    count(tuning.frequency(window.vref_hi_v), reference_hz), nint, constant)
