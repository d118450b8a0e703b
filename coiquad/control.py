"""Numbers and integer arithmetic of the control logic, the one source for the RTL package, the model and the benches.

Every function here computes exactly what pll_ctrl computes, in the same integers, so a bench can
check the logic against it bit for bit. rtl/gen_pkg.py writes the constants into the RTL package.
"""

from fractions import Fraction

from coiquad import bands

FRAC_BITS = 20
WORD_ONE = 1 << FRAC_BITS
REFERENCE_HZ = 50e6

# user words
NINT_MIN = 8
NINT_MAX = 16

# band counts: fb_clk edges over COUNT_CYCLES reference cycles with the ratio held at COUNT_RATIO,
# so one count is REFERENCE_HZ * COUNT_RATIO / COUNT_CYCLES = 1.5625 MHz of ring frequency
COUNT_CYCLES = 256
COUNT_RATIO = 8
COUNT_HZ = REFERENCE_HZ * COUNT_RATIO / COUNT_CYCLES
COUNT_BITS = 12
MAX_BANDS = 8
FIRST_CODE = 1
LAST_CODE = 63

# A target word W is W * COUNT_CYCLES / (COUNT_RATIO * WORD_ONE) counts, so W >> TARGET_SHIFT with
# TARGET_SHIFT fraction bits.
TARGET_SHIFT = FRAC_BITS - 5

# band rule of coiquad.bands in counts, scaled by 2^RULE_BITS
RULE_BITS = 10
FIRST_LIMIT = int(bands.LOW_HZ / bands.MARGIN / COUNT_HZ * (1 << RULE_BITS))
SPACING = round(bands.SPACING / (1 + bands.ERROR) * (1 << RULE_BITS))
OVERLAP = round(1 / (bands.OVERLAP * (1 + bands.ERROR)) * (1 << RULE_BITS))
TOP_COUNT = -(-int(bands.HIGH_HZ * bands.MARGIN) // int(COUNT_HZ))

# gain trim: icp_code = round(PUMP_CONSTANT * nint / (count_hi - count_lo)), clamped to 1..63
# With C1 far above C2, fc = Icp R1 Kvco / (2 pi N). The unit current is the window over Rref and the
# counts give Kvco over the same window, so the window cancels and
# PUMP_CONSTANT = 2 pi fc (Rref / R1) (COUNT_CYCLES / COUNT_RATIO) / (gain fref), with gain the pump's
# charge per unit phase over its DC current. 352 gives the most margin that python3 -m model.constant
# finds over the model bench's parameter sets at tt, ss and ff (signoff sim, schematic, circuits of
# 97684b8, pump gain 0.96 to 1.02): 55.5 degrees least, at ss, against 53.0 at the former 425.
PUMP_CONSTANT = 352
ICP_MIN = 1
ICP_MAX = 63

# slewed moves: every SLEW_CYCLES reference cycles the word moves toward its target by at most
# word >> SLEW_SHIFT, and lands exactly on it
# A 10% move takes 25 words, 4 us. A walk twice as fast peaked above 10 ns of phase error (half the pfd's
# range) at the lowest crossover with the modulator running, in the model at every corner.
# SLEW_CYCLES must stay at least 8, since each word crosses to fb_clk by a handshake.
SLEW_SHIFT = 8
SLEW_CYCLES = 8

# lock: windows of LOCK_WINDOW reference cycles
LOCK_WINDOW = 64
LOCK_WINDOWS = 4
LOCK_SLIP = 2

# start-up: reference cycles from rst_n's release before the first count, for the bias and the
# pump's bias lines. From the start of a 1 us supply ramp the pump deck's UP and DN currents come
# within 1% of their settled values in 8.7, 10.0 and 7.6 us at tt, ss and ff (make cp at each
# corner, commit 80a9aba, schematic). 1024 cycles (20.5 us) is twice the slowest, which leaves room
# for the corner crossings and mismatch that were not run.
BIAS_WAIT_CYCLES = 1024

# reference cycles that vctrl is given to settle at a window end before a count
FORCE_SETTLE_CYCLES = 32


def word(nint, frac=0):
    return (nint << FRAC_BITS) | frac


def word_valid(value):
    nint, frac = value >> FRAC_BITS, value & (WORD_ONE - 1)
    return NINT_MIN <= nint <= NINT_MAX and not (nint == NINT_MAX and frac)


def count(freq_hz):
    """fb_clk edges of one band count at ring frequency freq_hz."""
    return int(freq_hz // COUNT_HZ)


def icp_code(count_lo, count_hi, nint):
    span = count_hi - count_lo
    if span <= 0:
        raise ValueError(f"counts {count_lo} and {count_hi} give no gain to trim")
    code = (2 * PUMP_CONSTANT * nint + span) // (2 * span)
    return min(max(code, ICP_MIN), ICP_MAX)


def limit_ok(count_lo, limit):
    return count_lo << RULE_BITS <= limit


def next_limit(bottom, top):
    return min(bottom * SPACING, top * OVERLAP)


def choose_bands(count_at):
    """Chosen bands as (code, count_lo, count_hi), lowest first, from count_at(code, end) with end
    'low' or 'high'; None where the rule fails. Codes are found as the highest code whose bottom
    meets the limit, counts rising with the code."""

    def highest(limit, least):
        found = None
        for code in range(least, LAST_CODE + 1):
            if limit_ok(count_at(code, "low"), limit):
                found = code
            else:
                break
        return found

    code = highest(FIRST_LIMIT, FIRST_CODE)
    if code is None:
        return None
    chosen = [(code, count_at(code, "low"), count_at(code, "high"))]
    while chosen[-1][2] < TOP_COUNT or len(chosen) < bands.LEAST_BANDS:
        last_code, bottom, top = chosen[-1]
        if last_code == LAST_CODE or len(chosen) == MAX_BANDS:
            return None
        code = highest(next_limit(bottom, top), last_code + 1)
        if code is None:
            return None
        chosen.append((code, count_at(code, "low"), count_at(code, "high")))
    return chosen


def room(target_word, band):
    """min(target / bottom, top / target) as an exact fraction, the target in counts."""
    _, bottom, top = band
    target = Fraction(target_word, 1 << TARGET_SHIFT)
    return min(target / bottom, top / target)


def choose(target_word, chosen):
    """Index of the band with the most room both ways, the lower on a tie; None when none holds it."""
    best = None
    for index, band in enumerate(chosen):
        if best is None or room(target_word, band) > room(target_word, chosen[best]):
            best = index
    if best is None or room(target_word, chosen[best]) <= 1:
        return None
    return best


def holds(target_word, band):
    return room(target_word, band) > 1


def hop_word(target_word, old, new):
    """The word in the old band that runs at the same control voltage as target_word in the new one."""
    return target_word * (old[1] + old[2]) // (new[1] + new[2])


def slew(start_word, target_word):
    """The words a move writes, one every SLEW_CYCLES reference cycles, the target last."""
    words = []
    present = start_word
    while present != target_word:
        step = max(present >> SLEW_SHIFT, 1)
        if abs(target_word - present) <= step:
            present = target_word
        elif target_word > present:
            present += step
        else:
            present -= step
        words.append(present)
    return words


class LockDetector:
    """The lock flag of pll_ctrl, one window at a time.

    window(edges) takes the fb_clk edges counted in one window of LOCK_WINDOW reference cycles and
    returns the flag after that window. Lock is declared when LOCK_WINDOWS windows in a row are each
    within one edge and total exactly; while locked the differences are added up and the flag drops
    when the sum reaches LOCK_SLIP either way or one window is off by two or more.
    """

    def __init__(self):
        self.locked = False
        self.run = []
        self.slip = 0

    def window(self, edges):
        difference = edges - LOCK_WINDOW
        if self.locked:
            self.slip += difference
            if abs(difference) > 1 or abs(self.slip) >= LOCK_SLIP:
                self.locked = False
                self.slip = 0
                self.run = []
        elif abs(difference) > 1:
            self.run = []
        else:
            self.run = (self.run + [difference])[-LOCK_WINDOWS:]
            if len(self.run) == LOCK_WINDOWS and sum(self.run) == 0:
                self.locked = True
                self.slip = 0
        return self.locked
