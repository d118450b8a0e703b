import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coiquad import mash
from coiquad.measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
THREE_EIGHTHS = 3 << 17


# reference sequence

@pytest.mark.parametrize("frac", [THREE_EIGHTHS, 1, 123457, 524288, (1 << 20) - 1])
def test_mean_equals_the_word(frac):
    cycles = 100_000
    y = mash.outputs(frac, cycles)
    # the sum of y differs from cycles * word by what the accumulators hold, under 4
    assert abs(y.sum() - cycles * frac / 2**20) < 4


def test_mean_with_dither_is_the_word_plus_half_an_lsb():
    cycles = 200_000
    y = mash.outputs(123457, cycles, dither=True)
    assert abs(y.mean() * 2**20 - (123457 + 0.5)) < 4 * 2**20 / cycles + 0.02 * 2**20 / np.sqrt(cycles)


def test_dither_changes_the_sequence():
    # one LSB takes about a hundred cycles to reach a carry of the third stage
    plain = mash.outputs(THREE_EIGHTHS, 400)
    dithered = mash.outputs(THREE_EIGHTHS, 400, dither=True)
    assert not np.array_equal(plain, dithered)


@pytest.mark.parametrize("dither", [False, True])
@pytest.mark.parametrize("frac", [1, THREE_EIGHTHS, 700001, (1 << 20) - 1])
def test_output_stays_within_minus_three_and_four(frac, dither):
    y = mash.outputs(frac, 50_000, dither)
    assert y.min() >= -3 and y.max() <= 4


def test_full_swing_is_reached():
    y = mash.outputs(700001, 50_000)
    assert y.min() == -3 and y.max() == 4


def test_three_eighths_repeats_every_16_cycles():
    y = mash.outputs(THREE_EIGHTHS, 160)
    assert np.array_equal(y[16:], y[:-16])
    assert not np.array_equal(y[8:], y[:-8])


def test_three_eighths_has_no_error_over_any_16_cycles():
    y = mash.outputs(THREE_EIGHTHS, 160)
    windows = np.convolve(y, np.ones(16, dtype=int), mode="valid")
    assert np.all(windows == 6)


def test_lock_word_ratios():
    assert mash.ratios(15, THREE_EIGHTHS, 8).tolist() == [15, 16, 15, 16, 15, 15, 15, 17]


def test_ratio_wraps_to_five_bits():
    assert mash.ratios(31, (1 << 20) - 1, 40).max() <= 31
    assert 0 in mash.ratios(31, (1 << 20) - 1, 40).tolist()


def test_synchroniser_edges_hold_the_reset_ratio():
    held = mash.expected_after_release(15, THREE_EIGHTHS, 6)
    assert held.tolist() == [8, 8, 15, 16, 15, 16]


# garbled words

@pytest.mark.parametrize("nint, frac", [(32, 0), (-1, 0), (15, 1 << 20), (15, -1)])
def test_word_out_of_range_fails(nint, frac):
    with pytest.raises(mash.WordError):
        mash.ratios(nint, frac, 4)


@pytest.mark.parametrize("nint, frac", [(15.0, 0), (15, 0.375), ("15", 0), (True, 0)])
def test_word_of_wrong_type_fails(nint, frac):
    with pytest.raises(mash.WordError):
        mash.ratios(nint, frac, 4)


def test_bad_dither_and_cycle_count_fail():
    with pytest.raises(mash.WordError):
        mash.outputs(0, 4, dither=2)
    with pytest.raises(mash.WordError):
        mash.outputs(0, -1)


# trace decoding

def trace(words, period=20e-9, vdd=1.8, delay=0.6e-9, edge=0.2e-9, points=200):
    """fb_clk and r0..r4 as a deck would write them; words[k] appears `delay` after edge k."""
    cycles = len(words) + 1
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    phase = (time % period) / period
    clock = vdd * np.clip(np.where(phase < 0.5, phase * period / edge, (1.0 - phase) * period / edge), 0, 1)
    bits = []
    for position in range(5):
        level = np.zeros_like(time)
        for k, word in enumerate(words):
            start = (k + 1) * period + delay
            if (word >> position) & 1:
                level = np.where(time >= start, vdd, level)
            else:
                level = np.where(time >= start, 0.0, level)
        bits.append(level)
    return time, clock, bits


def test_samples_read_back_the_words_in_order():
    words = [15, 16, 15, 17, 13, 18, 14, 8]
    time, clock, bits = trace(words)
    edges, found = mash.ratio_samples(time, clock, bits, 1.8, 2e-9)
    # the first sampled edge sees nothing written yet, then each word one edge late
    assert found.tolist() == [0] + words[:len(found) - 1]
    assert edges[1] - edges[0] == pytest.approx(20e-9, rel=1e-6)


def test_bit_order_is_r0_first():
    time, clock, bits = trace([1, 16, 1, 16])
    _, found = mash.ratio_samples(time, clock, bits, 1.8, 2e-9)
    assert 1 in found.tolist() and 16 in found.tolist()
    _, swapped = mash.ratio_samples(time, clock, bits[::-1], 1.8, 2e-9)
    assert 16 in swapped.tolist() and swapped.tolist() != found.tolist()


def test_sequence_errors_count_both_ways():
    assert mash.sequence_errors([15, 16, 15], [15, 16, 15]) == 0
    assert mash.sequence_errors([15, 16, 15], [15, 15, 15]) == 1
    assert mash.sequence_errors([15, 15, 15], [15, 16, 15]) == 1
    assert mash.sequence_errors([15, 16], [15, 16, 15]) == 1


def test_missing_or_garbled_trace_fails(tmp_path):
    with pytest.raises(Exception):
        mash.check_trace(tmp_path / "absent.txt", 15, THREE_EIGHTHS, 0, 0.0, 1.8)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time fb_clk r0\n0 0 0\n1e-9 1.8 0\n")
    with pytest.raises(Exception):
        mash.check_trace(garbled, 15, THREE_EIGHTHS, 0, 0.0, 1.8)
    with pytest.raises(MeasureError):
        mash.ratio_samples(*trace([15])[:2], trace([15])[2][:4], 1.8, 2e-9)
    with pytest.raises(MeasureError):
        mash.sequence_errors([], [15])


def test_command_line_fails_on_a_missing_trace(tmp_path):
    assert mash.main([str(tmp_path / "absent.txt"), "--nint", "15", "--frac", "0", "--release", "0"]) == 2


# RTL in Icarus against the reference

BENCH = """`timescale 1ns/1ps
module print_tb;
  logic clk = 1'b0, rst_n = 1'b0;
  logic [4:0] ratio;
  mash111 dut(.clk(clk), .rst_n(rst_n), .nint(5'd{nint}), .frac(20'd{frac}),
              .dither_en(1'b{dither}), .ratio(ratio));
  always #10 clk = ~clk;
  initial begin
    #35 rst_n = 1'b1;
    repeat ({cycles}) begin
      @(posedge clk);
      #1 $display("%0d", ratio);
    end
    $finish;
  end
endmodule
"""


def icarus_ratios(tmp_path, nint, frac, dither, cycles):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    bench = tmp_path / "print_tb.sv"
    bench.write_text(BENCH.format(nint=nint, frac=frac, dither=int(dither), cycles=cycles))
    binary = tmp_path / "print_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/mash111.sv"), str(bench)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    values = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    values = [value for value in values if "$finish" not in value]
    assert all(value.isdigit() for value in values), values[:5]
    return np.array([int(value) for value in values])


@pytest.mark.parametrize("nint, frac, dither", [
    (15, THREE_EIGHTHS, False),
    (15, THREE_EIGHTHS, True),
    (8, 0, False),
    (12, 700001, False),
    (9, 123457, True),
    (16, (1 << 20) - 1, True),
])
def test_rtl_matches_the_reference(tmp_path, nint, frac, dither):
    cycles = 400
    found = icarus_ratios(tmp_path, nint, frac, dither, cycles)
    assert found.size == cycles
    expected = mash.expected_after_release(nint, frac, cycles, dither)
    assert mash.sequence_errors(found, expected) == 0


# the d_cosim deck against the reference

def test_cosim_deck_matches_the_reference(tmp_path):
    for tool in ("ngspice", "iverilog", "tclsh"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    header = tmp_path / "tt.spice"
    header.write_text(subprocess.run([sys.executable, str(ROOT / "benches/header.py"), "tt"],
                                     check=True, capture_output=True, text=True).stdout)
    subprocess.run(["tclsh", str(ROOT / "benches/cosim/build.tcl"), "build/cosim/mash_cosim.vvp",
                    "15", str(THREE_EIGHTHS), "0"], cwd=ROOT, check=True)
    trace_file = ROOT / "build/cosim/mash_cosim_tb.txt"
    trace_file.unlink(missing_ok=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header))
    result = subprocess.run(["ngspice", "-b", "benches/cosim/mash_cosim_tb.sp"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:]
    errors, cycles = mash.check_trace(trace_file, 15, THREE_EIGHTHS, 0, 35e-9, 1.8, reset_ratio=15)
    assert cycles >= 40
    assert errors == 0


# settling of the 16-cycle frequency error

def edges_from_periods(periods, start=5e-9):
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_window_error_of_a_fast_clock_is_positive():
    edges = edges_from_periods(np.full(40, 20e-9 / (1 + 50e-6)))
    _, errors = mash.window_errors_ppm(edges, 20e-9)
    assert errors == pytest.approx(50.0, abs=1e-6)


def test_window_error_ignores_a_16_cycle_pattern():
    ratios = mash.ratios(15, THREE_EIGHTHS, 64)
    edges = edges_from_periods(ratios / (50e6 * 15.375))
    _, errors = mash.window_errors_ppm(edges, 20e-9)
    assert np.max(np.abs(errors)) < 1e-6


def test_settle_time_of_a_decaying_error():
    periods = np.full(200, 20e-9)
    periods[:50] = 20e-9 / (1 + 1000e-6)
    periods[50:60] = 20e-9 / (1 + 48e-6)
    edges = edges_from_periods(periods)
    # the window ending at edge 65 holds one 1000 ppm period and ten of 48 ppm: 92.5 ppm
    assert mash.settle_time(edges, 20e-9, 100) == pytest.approx(edges[65])
    # from edge 73 on a window holds at most three 48 ppm periods: 9 ppm
    assert mash.settle_time(edges, 20e-9, 10) == pytest.approx(edges[73])


def test_settle_time_picks_the_last_excursion_in_either_order():
    periods = np.full(200, 20e-9)
    early, late = periods.copy(), periods.copy()
    early[10], late[10] = 20e-9 * (1 - 0.01), 20e-9 * (1 - 0.001)
    early[100], late[100] = 20e-9 * (1 - 0.001), 20e-9 * (1 - 0.01)
    first = mash.settle_time(edges_from_periods(early), 20e-9, 10)
    second = mash.settle_time(edges_from_periods(late), 20e-9, 10)
    assert first == pytest.approx(second, rel=1e-6)
    assert first == pytest.approx(edges_from_periods(early)[117], rel=1e-9)


def test_settle_time_fails_when_the_run_ends_off_frequency():
    edges = edges_from_periods(np.full(60, 20e-9 * (1 - 500e-6)))
    with pytest.raises(MeasureError):
        mash.settle_time(edges, 20e-9, 100)


def test_settle_time_fails_on_garbled_edges():
    with pytest.raises(MeasureError):
        mash.settle_time(np.arange(10) * 20e-9, 20e-9, 100)
    with pytest.raises(MeasureError):
        mash.settle_time(np.arange(40)[::-1] * 20e-9, 20e-9, 100)
    with pytest.raises(MeasureError):
        mash.settle_time(np.arange(40) * 20e-9, 0.0, 100)


# Divider intervals from fb_clk edge 2 after release at 3/8 with the reset ratio held at 15, worked
# by hand: two held intervals, then y = 0 1 0 1 0 0 0 2 from the three carry streams.
COUNTED = [15, 15, 15, 16, 15, 16, 15, 15, 15, 17]


def test_count_errors_accepts_the_sequence_after_the_reset_latency():
    assert mash.count_errors(COUNTED, 15, THREE_EIGHTHS, reset_ratio=15) == 0


def test_count_errors_sees_one_wrong_interval():
    for position in (0, 5, 9):
        counts = list(COUNTED)
        counts[position] += 1
        assert mash.count_errors(counts, 15, THREE_EIGHTHS, reset_ratio=15) == 1


def test_count_errors_does_not_search_for_an_alignment():
    later = mash.expected_after_release(15, THREE_EIGHTHS, 12, reset_ratio=15)[2:]
    assert mash.count_errors(later, 15, THREE_EIGHTHS, reset_ratio=15) > 0
    assert mash.count_errors(COUNTED[1:] + [13], 15, THREE_EIGHTHS, reset_ratio=15) > 0


def test_count_errors_sees_a_plain_integer_divider():
    assert mash.count_errors(np.full(10, 15), 15, THREE_EIGHTHS, reset_ratio=15) > 0


def test_count_errors_needs_six_intervals():
    assert mash.count_errors(COUNTED[:6], 15, THREE_EIGHTHS, reset_ratio=15) == 0
    with pytest.raises(MeasureError):
        mash.count_errors(COUNTED[:5], 15, THREE_EIGHTHS, reset_ratio=15)
    with pytest.raises(MeasureError):
        mash.count_errors(np.array([]), 15, THREE_EIGHTHS)
