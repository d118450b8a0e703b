import itertools

import numpy as np
import pytest

from coiquad import control
from model import loop, moves, params, transient, trim
from model.tuning import Tuning
from test_model_params import typical

TYPICAL = params.load(typical())
WORD_10 = 10 << 20
WORD_11 = 11 << 20

# 10 to 11 walked at a step of 1/64, by hand
UP_10_11 = [10649600, 10816000, 10985000, 11156640, 11330962, 11508008, WORD_11]
DOWN_11_10 = [11354112, 11176704, 11002068, 10830161, 10660940, 10494363, WORD_10]


@pytest.fixture
def slew_of_a_64th(monkeypatch):
    monkeypatch.setattr(control, "SLEW_SHIFT", 6)
    monkeypatch.setattr(control, "SLEW_CYCLES", 8)


# one constant, one rounding

def test_model_trim_is_the_logic_trim():
    for count_lo, span, nint in itertools.product((100, 257, 358, 512), (3, 40, 171, 346, 590), range(8, 17)):
        assert trim.icp_code(count_lo, count_lo + span, nint).code == control.icp_code(count_lo, count_lo + span, nint)
    assert trim.PUMP_CONSTANT is control.PUMP_CONSTANT
    assert (trim.COUNT_CYCLES, trim.COUNT_RATIO) == (control.COUNT_CYCLES, control.COUNT_RATIO)


def test_trim_counts_are_the_logic_counts():
    for freq in np.linspace(380e6, 1250e6, 997):
        assert trim.count(freq, control.REFERENCE_HZ) == control.count(freq)


def test_a_half_rounds_up_as_in_the_logic():
    # 425 * 10 / 340 = 12.5 exactly
    assert trim.icp_code(100, 440, 10, constant=425).code == 13


# the words a band holds

def test_held_words_by_hand():
    # counts 358 and 704 hold words above 358 * 2^15 and below 704 * 2^15; 560 MHz is 11.2 * 2^20,
    # and the top valid word is 16 * 2^20
    lowest, highest = moves.held_words((358, 704), 560e6, 1100e6, 50e6)
    assert lowest == 11744052 and highest == 16 << 20
    # a band below 400 MHz starts at nint 8
    assert moves.held_words((200, 300), 300e6, 469e6, 50e6) == (8 << 20, 9830399)


@pytest.mark.parametrize("counts, low, high", [
    ((400, 400), 625e6, 625e6),
    ((600, 700), 940e6, 1100e6),
    ((100, 200), 156e6, 313e6),
])
def test_a_band_without_a_word_fails(counts, low, high):
    with pytest.raises(ValueError):
        moves.held_words(counts, low, high, 50e6)


# chains of moves

def test_chain_by_hand(slew_of_a_64th):
    assert moves.chain(WORD_10, WORD_11) == [WORD_10] + UP_10_11 + DOWN_11_10


def test_chain_cuts_the_last_move_at_the_band_end(slew_of_a_64th):
    visited = moves.chain(WORD_10, WORD_10 + 300000)
    top = visited.index(WORD_10 + 300000)
    assert max(visited) == WORD_10 + 300000 and visited[-1] == WORD_10
    assert all(b > a for a, b in zip(visited[:top], visited[1:top + 1]))
    assert all(b < a for a, b in zip(visited[top:], visited[top + 1:]))


def test_chain_refuses_an_empty_span():
    with pytest.raises(ValueError):
        moves.chain(WORD_11, WORD_10)


def test_nint_ends_by_hand():
    assert moves.nint_ends(WORD_10 - 5, WORD_11 + 7) == [WORD_10 - 1, WORD_11 - 1, WORD_11 + 7]


def test_schedule_rewrites_the_code_with_nint(slew_of_a_64th):
    counts = (358, 704)
    words, codes = moves.schedule(WORD_10, WORD_11, counts, 100, constant=425)
    assert [cycle for cycle, *_ in words] == [100 + 8 * (index + 1) for index in range(7)]
    assert [(nint << 20) + frac for _, nint, frac in words] == UP_10_11
    # nint turns 11 only at the last word: 425 * 11 / 346 = 13.51
    assert codes == [(156, 14)]
    words, codes = moves.schedule(WORD_11, WORD_10, counts, 100, constant=425)
    # nint turns 10 at the first word: 425 * 10 / 346 = 12.28
    assert codes == [(108, 12)]
    assert words[-1] == (156, 10, 0)


@pytest.mark.parametrize("start, target", [(WORD_10, WORD_10), (7 << 20, WORD_10), (WORD_10, (16 << 20) + 1)])
def test_schedule_refuses_bad_words(start, target):
    with pytest.raises(ValueError):
        moves.schedule(start, target, (358, 704), 0, constant=425)


def test_margin_cases_hold_the_code_of_their_nint():
    found = 0
    for band, nint, vctrl, model, setting in loop.operating_loops(TYPICAL):
        tuning = Tuning(TYPICAL.band(band))
        counts = trim.band_counts(tuning, TYPICAL.window, TYPICAL.reference_hz)
        assert setting.code == control.icp_code(*counts, nint)
        assert nint == min(int(model.ratio), 16)
        if model.ratio == pytest.approx(9 - 2**-20, abs=1e-9) and nint == 8:
            found += 1
    # the last word of nint 8 is a case in every band that holds 9
    holding = [band for band in TYPICAL.bands
               if Tuning(band).frequency(TYPICAL.window.vref_lo_v) < 9 * 50e6 < Tuning(band).frequency(
                   TYPICAL.window.vref_hi_v)]
    assert found == len(holding) > 0


# pump code changes in the time domain

def charge_steps(change):
    """vctrl per reference edge with the code held at 10, and with it changed at cycle 30."""
    tuning = Tuning(TYPICAL.band(33))
    start = transient.Start(tuning.vctrl_for(720e6), 0.0)
    runs = [transient.simulate(TYPICAL, 33, 10, transient.AverageRatio(15, 0), 40, start, codes=codes)
            for codes in ((), ((30, change),))]
    return runs[1].vctrl_v - runs[0].vctrl_v


def test_a_code_change_takes_effect_at_its_cycle():
    twice, thrice = charge_steps(20), charge_steps(30)
    assert np.all(twice[:31] == 0)
    assert abs(twice[31]) > 1e-4
    # the pulse of cycle 30 carries 20 and 30 codes' charge against 10, so the steps are 1 and 2 times its own
    assert thrice[31] == pytest.approx(2 * twice[31], rel=0.03)


@pytest.mark.parametrize("codes", [((5, 0),), ((5, 64),), ((5.0, 12),), ((5, 12.5),), ((-1, 12),)])
def test_bad_code_changes_fail(codes):
    tuning = Tuning(TYPICAL.band(33))
    with pytest.raises(ValueError):
        transient.simulate(TYPICAL, 33, 10, transient.AverageRatio(15, 0), 20,
                           transient.Start(tuning.vctrl_for(750e6), 0.0), codes=codes)


# peak phase error and slips

def edge_trace(errors_ns, period=20e-9):
    ref = np.arange(len(errors_ns)) * period
    fb = ref + np.asarray(errors_ns) * 1e-9
    return transient.Trace(ref_s=ref, fb_s=None, lag_s=None, vctrl_v=None, freq_hz=None, vco_cycles=None,
                           fb_edges_s=fb, slips=0)


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_and_slips_of_a_known_slip(sign):
    # the error passes one period at 26 ns, so the pfd pairs the next edge; from there on it sees
    # 10, -5 and -18 ns and does not slip back
    trace = edge_trace([sign * value for value in (1, 5, 12, 19, 26, 30, 15, 2)])
    assert transient.peak_phase_error(trace, 0) == pytest.approx(30e-9)
    assert transient.edge_slips(trace, 0, 20e-9) == 1
    assert transient.peak_phase_error(trace, 6) == pytest.approx(15e-9)
    assert transient.edge_slips(trace, 6, 20e-9) == 0


def test_slips_both_ways_count_twice():
    # up at 21 ns, back at -3 ns (-23 against the new pairing)
    trace = edge_trace([0, 12, 21, 8, -3, -10])
    assert transient.edge_slips(trace, 0, 20e-9) == 2


def test_edge_slips_agree_with_the_pfd_count():
    tuning = Tuning(TYPICAL.band(33))
    run = transient.simulate(TYPICAL, 33, 18, transient.AverageRatio(15, 0), 300,
                             transient.Start(tuning.vctrl_for(600e6), 0.0))
    assert run.slips > 2
    assert transient.edge_slips(run, 0, 20e-9) == run.slips


@pytest.mark.parametrize("errors, step", [([1, 2, np.nan], 0), ([1, 2, 3], 3), ([], 0)])
def test_garbled_edges_fail(errors, step):
    with pytest.raises(ValueError):
        transient.edge_slips(edge_trace(errors), step, 20e-9)
