"""Bit-true reference of rtl/mash111.sv, with checks of ratio traces and of loop settling."""

import argparse
import sys
from pathlib import Path

import numpy as np

from coiquad import measure

FRAC_BITS = 20
MODULUS = 1 << FRAC_BITS
RATIO_MASK = 0x1F

LFSR_BITS = 23
LFSR_TAPS = (22, 17)
LFSR_SEED = 0x2A5F31

RESET_RATIO = 8

# edges of fb_clk after rst_n rises before the first modulator output
SYNC_EDGES = 2

# A ratio that settles after fb_clk edge k sets the divider interval from edge k + 2 to k + 3.
DIVIDER_LATENCY = 2

# The pipelined build of mash111 (PIPELINED = 1, as pll_ctrl uses it) gives the same ratios this many
# edges later, holding RESET_RATIO meanwhile.
PIPELINE_EDGES = 7
LEAST_INTERVALS = 6


class WordError(ValueError):
    pass


def _field(name, value, bits):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise WordError(f"{name} must be an integer, not {type(value).__name__}")
    if not 0 <= value < (1 << bits):
        raise WordError(f"{name} = {value} does not fit {bits} bits")
    return int(value)


class Mash111:
    """One modulator instance; step() is one rising edge of fb_clk after reset release."""

    def __init__(self, nint, frac, dither=False):
        self.nint = _field("nint", nint, 5)
        self.frac = _field("frac", frac, FRAC_BITS)
        if not isinstance(dither, (bool, np.bool_, int, np.integer)) or dither not in (0, 1):
            raise WordError(f"dither must be 0 or 1, not {dither!r}")
        self.dither = bool(dither)
        self.accumulators = [0, 0, 0]
        self.carry2_delayed = 0
        self.carry3_delayed = [0, 0]
        self.lfsr = LFSR_SEED

    def step(self):
        """Advance one cycle and return y in -3..+4."""
        dither_bit = (self.lfsr & 1) if self.dither else 0
        feedback = ((self.lfsr >> LFSR_TAPS[0]) ^ (self.lfsr >> LFSR_TAPS[1])) & 1
        self.lfsr = ((self.lfsr << 1) | feedback) & ((1 << LFSR_BITS) - 1)

        carries = []
        addend = self.frac + dither_bit
        for stage in range(3):
            total = self.accumulators[stage] + addend
            carries.append(total >> FRAC_BITS)
            self.accumulators[stage] = total & (MODULUS - 1)
            addend = self.accumulators[stage]

        carry1, carry2, carry3 = carries
        y = (carry1 + carry2 - self.carry2_delayed
             + carry3 - 2 * self.carry3_delayed[0] + self.carry3_delayed[1])
        self.carry2_delayed = carry2
        self.carry3_delayed = [carry3, self.carry3_delayed[0]]
        return y


def outputs(frac, cycles, dither=False):
    """The modulator's y for `cycles` edges after reset release."""
    if not isinstance(cycles, (int, np.integer)) or cycles < 0:
        raise WordError(f"cycles must be a non-negative integer, not {cycles!r}")
    modulator = Mash111(0, frac, dither)
    return np.array([modulator.step() for _ in range(cycles)], dtype=int)


def ratios(nint, frac, cycles, dither=False):
    """ratio[4:0] after each of `cycles` edges following reset release, wrapped to 5 bits as in the RTL."""
    nint = _field("nint", nint, 5)
    return (nint + outputs(frac, cycles, dither)) & RATIO_MASK


def expected_after_release(nint, frac, cycles, dither=False, reset_ratio=RESET_RATIO):
    """ratio after each edge from the first edge after rst_n rises, synchroniser edges included."""
    _field("reset_ratio", reset_ratio, 5)
    held = min(SYNC_EDGES, cycles)
    return np.concatenate([np.full(held, reset_ratio, dtype=int),
                           ratios(nint, frac, cycles - held, dither)])


# trace from a deck

def ratio_samples(time, clock, bits, vdd, setup):
    """The 5-bit ratio held just before each rising clock edge.

    bits holds the waveforms of r0..r4 in that order; each is read `setup` seconds
    before the edge and compared with vdd / 2. Entry k is what the edge before
    edge k left on the lines.
    """
    if len(bits) != 5:
        raise measure.MeasureError(f"need the five ratio lines, got {len(bits)}")
    if not vdd > 0 or not setup > 0:
        raise measure.MeasureError("vdd and setup must be positive")
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    edges = edges[edges - setup >= time[0]]
    word = np.zeros(edges.size, dtype=int)
    for position, line in enumerate(bits):
        line = np.asarray(line, dtype=float)
        if line.shape != np.shape(time) or not np.all(np.isfinite(line)):
            raise measure.MeasureError(f"r{position} does not match the time axis")
        level = np.interp(edges - setup, time, line)
        if np.any(np.abs(level - vdd / 2) < 0.25 * vdd):
            raise measure.MeasureError(f"r{position} is mid-swing at a sampling instant")
        word |= (level > vdd / 2).astype(int) << position
    return edges, word


def sequence_errors(measured, expected):
    """Count of positions where two ratio sequences differ; a length mismatch counts too."""
    measured = np.asarray(measured, dtype=int)
    expected = np.asarray(expected, dtype=int)
    if measured.size == 0:
        raise measure.MeasureError("no ratio samples")
    common = min(measured.size, expected.size)
    return int(np.count_nonzero(measured[:common] != expected[:common])
               + abs(measured.size - expected.size))


def check_trace(path, nint, frac, dither, release, vdd, setup=2e-9, reset_ratio=RESET_RATIO):
    """Errors of a wrdata trace of v(fb_clk) and v(r0)..v(r4) against the reference, and the cycle count."""
    from coiquad import ngspice

    columns = ["time", "v(fb_clk)"] + [f"v(r{bit})" for bit in range(5)]
    table = ngspice.read_table(path, columns)
    edges, word = ratio_samples(table["time"], table["v(fb_clk)"],
                                [table[name] for name in columns[2:]], vdd, setup)
    word = word[edges - setup > release]
    # entry k is the value left by edge k-1, so the first sample after release holds the reset value
    measured = word[1:]
    if measured.size < SYNC_EDGES + 16:
        raise measure.MeasureError(f"only {measured.size} cycles after reset release")
    expected = expected_after_release(nint, frac, measured.size, dither, reset_ratio)
    if word.size == 0 or word[0] != reset_ratio:
        return sequence_errors(measured, expected) + 1, measured.size
    return sequence_errors(measured, expected), measured.size


# loop settling

def window_errors_ppm(feedback_edges, reference_period, cycles=16):
    """Frequency error of every run of `cycles` feedback periods, in ppm, with the time each run ends.

    With a word of 3/8 and dither off the modulator repeats every 16 cycles, so a 16-cycle
    window holds none of its quantisation error.
    """
    edges = np.asarray(feedback_edges, dtype=float)
    if edges.ndim != 1 or edges.size < cycles + 1:
        raise measure.MeasureError(f"need {cycles + 1} feedback edges, got {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("feedback edges are not increasing")
    if not reference_period > 0:
        raise measure.MeasureError("reference period must be positive")
    mean_period = (edges[cycles:] - edges[:-cycles]) / cycles
    return edges[cycles:], (reference_period / mean_period - 1.0) * 1e6


def settle_time(feedback_edges, reference_period, bound_ppm, cycles=16):
    """End of the first window from which every window's error stays within bound_ppm.

    Raises when the last window is still outside the bound.
    """
    if not bound_ppm > 0:
        raise measure.MeasureError("bound must be positive")
    ends, errors = window_errors_ppm(feedback_edges, reference_period, cycles)
    outside = np.nonzero(np.abs(errors) > bound_ppm)[0]
    if outside.size == 0:
        return float(ends[0])
    if outside[-1] == errors.size - 1:
        raise measure.MeasureError(f"still {errors[-1]:.1f} ppm off at the end of the run")
    return float(ends[outside[-1] + 1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare a ratio trace with the bit-true MASH 1-1-1.")
    parser.add_argument("trace", type=Path)
    parser.add_argument("--nint", type=int, required=True)
    parser.add_argument("--frac", type=int, required=True)
    parser.add_argument("--dither", type=int, default=0)
    parser.add_argument("--release", type=float, required=True, help="time rst_n crosses vdd/2, s")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--reset-ratio", type=int, default=RESET_RATIO)
    args = parser.parse_args(argv)
    try:
        errors, cycles = check_trace(args.trace, args.nint, args.frac, args.dither, args.release,
                                     args.vdd, reset_ratio=args.reset_ratio)
    except (ValueError, OSError, RuntimeError) as error:
        print(f"mash trace check failed: {error}", file=sys.stderr)
        return 2
    print(f"cycles_checked = {cycles}")
    print(f"sequence_errors = {errors}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())


def count_errors(counts, nint, frac, dither=False, reset_ratio=RESET_RATIO, least=LEAST_INTERVALS):
    """Divider counts that differ from the modulator's sequence, aligned by the reset latency.

    counts[k] is the number of oscillator edges from fb_clk edge k + DIVIDER_LATENCY to the next,
    edge 0 being the first after rst_n rises. The alignment is fixed, never searched, so a count
    that is right only at some other offset is an error.
    """
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise measure.MeasureError("no divider counts")
    if counts.size < least:
        raise measure.MeasureError(f"only {counts.size} divider intervals counted, need {least}")
    expected = expected_after_release(nint, frac, counts.size, dither, reset_ratio)
    return int(np.count_nonzero(expected != counts))
