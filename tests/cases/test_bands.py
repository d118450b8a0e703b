import math

import pytest

from coiquad import bands
from coiquad.bands import Band, BandError


def table(per_code_hz, span, codes=range(1, 64)):
    """f(code, end) in proportion to the code, the top `span` times the bottom."""
    known = {code: per_code_hz * code for code in codes}

    def measure(pairs):
        return [known[code] * (span if end == "high" else 1.0) for code, end in pairs]
    return measure


def test_rule_on_a_proportional_table():
    # 28 MHz a code at vref_lo, tops 1.7 times higher:
    # first band 13 (364 <= 380.95), then bottoms at most 1.18/1.01 of the last:
    # 425.27 -> 15 (420), 490.69 -> 17 (476), 556.12 -> 19 (532, top 904.4 >= 840)
    chosen = bands.search(table(28e6, 1.7))
    assert [band.code for band in chosen] == [13, 15, 17, 19]
    assert chosen[0].bottom == pytest.approx(364e6)
    assert chosen[-1].top == pytest.approx(1.7 * 532e6)


def test_overlap_bound_takes_over_from_the_spacing_bound():
    # tops 1.25 times the bottoms: after code 13 (top 455 MHz) the limit is
    # min(364 * 1.18, 455 / 1.10) / 1.01 = 409.5 MHz, so code 14 and not 15
    chosen = bands.search(table(28e6, 1.25))
    assert [band.code for band in chosen][:2] == [13, 14]


def test_a_wide_first_band_still_gets_a_neighbour():
    # tops 3 times the bottoms: code 13 alone reaches 1092 MHz, and code 15 (420 MHz) follows it
    chosen = bands.search(table(28e6, 3.0))
    assert [band.code for band in chosen] == [13, 15]


def test_no_code_low_enough_fails():
    with pytest.raises(BandError, match="above"):
        bands.search(table(400e6, 1.7))


def test_next_code_too_far_fails():
    # tops only 1.15 times the bottoms: the overlap bound keeps 364 MHz, below code 14's 392
    with pytest.raises(BandError, match="beyond"):
        bands.search(table(28e6, 1.15))


def test_top_code_below_the_range_fails():
    with pytest.raises(BandError, match="code 63 ends band"):
        bands.search(table(5e6, 1.5))


def test_search_needs_few_measurements():
    counted = bands.Table(table(28e6, 1.7))
    bands.search(counted)
    assert counted.asked <= 16


def test_search_rejects_a_measure_that_is_not_monotone():
    def measure(pairs):
        return [(300e6 if code % 2 else 500e6) * (1.7 if end == "high" else 1.0) for code, end in pairs]
    with pytest.raises(BandError):
        bands.search(measure)


@pytest.mark.parametrize("bad", [float("nan"), -1.0, 0.0])
def test_search_rejects_a_bad_frequency(bad):
    with pytest.raises(BandError):
        bands.search(lambda pairs: [bad for _ in pairs])


def test_search_rejects_a_short_answer():
    with pytest.raises(BandError):
        bands.search(lambda pairs: [400e6])


def test_choose_takes_the_band_with_most_room():
    chosen = [Band(1, 100.0, 200.0), Band(2, 150.0, 300.0)]
    assert bands.choose(160.0, chosen) == 0
    assert bands.choose(250.0, chosen) == 1
    assert bands.choose(math.sqrt(200.0 * 150.0), chosen) == 0
    with pytest.raises(BandError):
        bands.choose(350.0, chosen)
    with pytest.raises(BandError):
        bands.choose(150.0, [])


def test_drift_room_at_the_bottom_end():
    # warmer and 10% faster: 400 MHz sits in code 1, whose bottom moved to 418 MHz
    here = [Band(1, 380e6, 600e6), Band(2, 500e6, 850e6)]
    there = [Band(1, 418e6, 660e6), Band(2, 550e6, 935e6)]
    assert bands.drift_room_pct(here, there) == pytest.approx(100 * (400 / 418 - 1))
    assert bands.drift_room_pct(here[::-1], there[::-1]) == pytest.approx(100 * (400 / 418 - 1))


def test_drift_room_where_the_choice_changes_band():
    # code 1's top falls to 560 MHz: the worst target is sqrt(600 * 500) MHz, just below the switch
    here = [Band(1, 380e6, 600e6), Band(2, 500e6, 850e6)]
    there = [Band(1, 380e6, 560e6), Band(2, 500e6, 850e6)]
    expected = 100 * (560 / math.sqrt(600 * 500) - 1)
    assert bands.drift_room_pct(here, there) == pytest.approx(expected)
    assert bands.drift_room_pct(here[::-1], there[::-1]) == pytest.approx(expected)


def test_drift_room_needs_matching_tables():
    here = [Band(1, 380e6, 600e6), Band(2, 500e6, 850e6)]
    with pytest.raises(BandError):
        bands.drift_room_pct(here, here[:1])
    with pytest.raises(BandError):
        bands.drift_room_pct(here, [Band(3, 380e6, 600e6), Band(2, 500e6, 850e6)])
    with pytest.raises(BandError):
        bands.drift_room_pct([Band(1, 420e6, 600e6)], [Band(1, 420e6, 600e6)])


def test_band_refuses_a_top_below_its_bottom():
    with pytest.raises(BandError):
        Band(5, 500e6, 400e6)


def rule_by_scan(bottom, top):
    """The band rule worked code by code over all 63 codes, to check the search against."""
    codes = [code for code in range(1, 64) if bottom(code) <= 400e6 / 1.05]
    chosen = [max(codes)]
    while top(chosen[-1]) < 840e6 or len(chosen) < 2:
        limit = min(bottom(chosen[-1]) * 1.18, top(chosen[-1]) / 1.10) / 1.01
        chosen.append(max(code for code in range(chosen[-1] + 1, 64) if bottom(code) <= limit))
    return chosen


@pytest.mark.parametrize("bottom", [
    lambda code: 12e6 * code + 20e6,
    lambda code: 0.5e6 * code ** 2 + 150e6,
    lambda code: 70e6 * math.sqrt(code),
    lambda code: 28e6 * code,
])
def test_search_agrees_with_the_rule_code_by_code(bottom):
    asked = []

    def measure(pairs):
        asked.extend(pairs)
        return [bottom(code) * (2.2 if end == "high" else 1.0) for code, end in pairs]

    chosen = bands.search(measure)
    assert [band.code for band in chosen] == rule_by_scan(bottom, lambda code: 2.2 * bottom(code))
    assert len(asked) == len(set(asked)) <= 14


def test_search_on_a_table_like_the_ring_at_tt():
    # bottoms near the ring's at tt: 12.2 MHz a code from 380 MHz at code 29, tops 2.2 times
    asked = []

    def measure(pairs):
        asked.extend(pairs)
        return [(380e6 + 12.2e6 * (code - 29)) * (2.2 if end == "high" else 1.0) for code, end in pairs]

    assert [band.code for band in bands.search(measure)] == [29, 34]
    # code 63 and one each side of both limits, then the two tops
    assert sorted(asked) == [(29, "high"), (29, "low"), (30, "low"), (34, "high"), (34, "low"), (35, "low"),
                             (63, "low")]
