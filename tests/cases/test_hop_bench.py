import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import hop as bench  # noqa: E402
from coiquad import control  # noqa: E402
from coiquad.measure import MeasureError  # noqa: E402

VDD = 1.8
OLD = (29, 242, 535)
NEW = (34, 281, 612)


def clock(time, edges):
    """0 to VDD pulses of half the local interval, rising at the given edges, 20 ps edges."""
    value = np.zeros_like(time)
    for start, stop in zip(edges[:-1], edges[1:]):
        high = (time >= start) & (time < start + (stop - start) / 2)
        value[high] = VDD
    return np.convolve(value, np.ones(10) / 10, mode="same")


def run(pre_hz, post_hz, setup, cycles=10, first_hz=None):
    """Table of four equal clocks, cycles at pre_hz and then 40 at post_hz, the first of them at first_hz
    if given; the change falls inside that first fast cycle."""
    first = 1 / (first_hz or post_hz)
    edges = list(0.3e-9 + np.arange(cycles + 1) / pre_hz)
    change = edges[-1] + 0.4 * first
    edges += list(edges[-1] + first + np.arange(40) / post_hz)
    time = np.arange(0, edges[-1] + 1e-9, 2e-12)
    wave = clock(time, np.array(edges))
    table = {"time": time, "v(vctrl)": np.full_like(time, setup["vctrl"])}
    table.update({f"v(clk{name})": wave for name in bench.NAMES})
    return table, change


def test_target_is_the_top_word_when_the_upper_band_serves_it():
    word = bench.target_word(OLD, NEW)
    assert word == control.word(16)
    assert control.choose(word, [OLD, NEW]) == 1


def test_target_steps_down_to_a_word_the_upper_band_serves():
    # bands topping out at 688 and 781 MHz leave 800 MHz to nobody
    old, new = (20, 200, 440), (25, 240, 500)
    word = bench.target_word(old, new)
    assert control.choose(word, [old, new]) == 1
    assert 775e6 < word / control.WORD_ONE * control.REFERENCE_HZ < 500 * control.COUNT_HZ
    assert control.choose(word + (control.WORD_ONE >> 4), [old, new]) != 1


def test_no_target_when_the_upper_band_serves_none():
    with pytest.raises(bench.BenchError):
        bench.target_word(OLD, (34, 243, 500))


def test_peak_is_scaled_by_the_pre_hop_error():
    setup = {"target_hz": 800e6, "hop_hz": 700e6, "vctrl": 0.9}
    table, change = run(707e6, 808e6, setup)
    figures = bench.judge(table, VDD, setup, change)
    assert figures["pre_hop_error_pct"] == pytest.approx(1.0, abs=0.2)
    assert figures["peak_over_target_raw_pct"] == pytest.approx(1.0, abs=0.2)
    assert figures["peak_over_target_pct"] == pytest.approx(0.0, abs=0.2)
    assert figures["settled_over_target_pct"] == pytest.approx(0.0, abs=0.2)
    assert figures["shortest_period_ps"] == pytest.approx(1e12 / 808e6, rel=2e-3)
    assert figures["bad_pulses"] == 0


def test_a_fast_ring_after_the_change_reads_above_the_target():
    setup = {"target_hz": 800e6, "hop_hz": 700e6, "vctrl": 0.9}
    table, change = run(700e6, 840e6, setup)
    figures = bench.judge(table, VDD, setup, change)
    assert figures["peak_over_target_pct"] == pytest.approx(5.0, abs=0.2)
    assert figures["settled_over_target_pct"] == pytest.approx(5.0, abs=0.2)


def test_the_cycle_that_holds_the_change_is_judged():
    setup = {"target_hz": 800e6, "hop_hz": 700e6, "vctrl": 0.9}
    table, change = run(700e6, 800e6, setup, first_hz=880e6)
    figures = bench.judge(table, VDD, setup, change)
    assert figures["peak_over_target_pct"] == pytest.approx(10.0, abs=0.2)
    assert figures["shortest_period_ps"] == pytest.approx(1e12 / 880e6, rel=2e-3)


def test_too_few_edges_before_the_change_fail():
    setup = {"target_hz": 800e6, "hop_hz": 700e6, "vctrl": 0.9}
    table, change = run(700e6, 800e6, setup, cycles=4)
    with pytest.raises(bench.BenchError):
        bench.judge(table, VDD, setup, change)


def test_garbled_waveform_fails():
    setup = {"target_hz": 800e6, "hop_hz": 700e6, "vctrl": 0.9}
    table, change = run(700e6, 800e6, setup)
    table["v(clk90)"] = table["v(clk90)"].copy()
    table["v(clk90)"][500] = np.nan
    with pytest.raises(MeasureError):
        bench.judge(table, VDD, setup, change)
