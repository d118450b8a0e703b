"""In-band moves as the logic makes them: slewed words and the pump code rewritten at each nint."""

import math

from coiquad import control
from model import trim

MOVE_SHARE = 10


def ratio_of(word):
    return word / control.WORD_ONE


def nint_of(word):
    return word >> control.FRAC_BITS


def split(word):
    return word >> control.FRAC_BITS, word & (control.WORD_ONE - 1)


def held_words(counts, low_hz, high_hz, reference_hz):
    """Lowest and highest word that the logic takes as held by a band with these counts, that is
    valid, and whose frequency lies strictly inside the band's measured span."""
    count_lo, count_hi = counts
    if count_hi <= count_lo:
        raise ValueError(f"counts {count_lo} and {count_hi} do not rise")
    lowest = max((count_lo << control.TARGET_SHIFT) + 1, control.word(control.NINT_MIN),
                 math.floor(low_hz / reference_hz * control.WORD_ONE) + 1)
    highest = min((count_hi << control.TARGET_SHIFT) - 1, control.word(control.NINT_MAX),
                  math.ceil(high_hz / reference_hz * control.WORD_ONE) - 1)
    band = (None, count_lo, count_hi)
    while lowest <= highest and not (control.holds(lowest, band) and control.word_valid(lowest)):
        lowest += 1
    while highest >= lowest and not (control.holds(highest, band) and control.word_valid(highest)):
        highest -= 1
    if lowest > highest:
        raise ValueError(f"no word lies inside a band of counts {count_lo} to {count_hi}")
    return lowest, highest


def tenth_up(word):
    return word + word // MOVE_SHARE


def tenth_down(word):
    return word * MOVE_SHARE // (MOVE_SHARE + 1)


def chain(lowest, highest):
    """Every word of a chain of 10% moves from the band's lowest word to its highest and back,
    each move walked by the logic's slew, the last move of each way cut at the band's end."""
    if not 0 < lowest <= highest:
        raise ValueError(f"words {lowest} to {highest} are not a span")
    visited = [lowest]
    while visited[-1] < highest:
        visited += control.slew(visited[-1], min(tenth_up(visited[-1]), highest))
    while visited[-1] > lowest:
        visited += control.slew(visited[-1], max(tenth_down(visited[-1]), lowest))
    return visited


def nint_ends(lowest, highest):
    """The last word of every nint inside the span, where the code is about to be rewritten."""
    ends = []
    for nint in range(nint_of(lowest), nint_of(highest) + 1):
        end = min(control.word(nint + 1) - 1, highest)
        if end >= lowest:
            ends.append(end)
    return ends


def schedule(start_word, target_word, counts, write_cycle, constant=None):
    """Word and code changes of one move, (cycle, nint, frac) and (cycle, icp), as the logic
    makes them after a register write in reference cycle write_cycle.

    Each slewed word goes out SLEW_CYCLES after the one before, the first SLEW_CYCLES after the
    write, and the code of the word's nint goes out in the same cycle when nint changes.
    """
    if start_word == target_word:
        raise ValueError("a move needs a target other than its start")
    if not (control.word_valid(start_word) and control.word_valid(target_word)):
        raise ValueError(f"words {start_word:#x} and {target_word:#x} are not both valid")
    words, codes = [], []
    nint = nint_of(start_word)
    for index, word in enumerate(control.slew(start_word, target_word)):
        cycle = write_cycle + (index + 1) * control.SLEW_CYCLES
        words.append((cycle, *split(word)))
        if nint_of(word) != nint:
            nint = nint_of(word)
            codes.append((cycle, trim.icp_code(*counts, nint, constant).code))
    return words, codes


def holds_any(counts, low_hz, high_hz, reference_hz):
    try:
        held_words(counts, low_hz, high_hz, reference_hz)
    except ValueError:
        return False
    return True
