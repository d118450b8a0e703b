"""Band figures of the ring oscillator and its start-up verdict."""

import math
import sys
from pathlib import Path

import numpy as np

from coiquad import measure, ngspice


class SweepError(ValueError):
    pass


def _curve(volts, freqs):
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 2:
        raise SweepError("a tuning curve needs two or more (vctrl, f) points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise SweepError("a tuning curve holds a value that is not a number")
    if np.any(freqs <= 0):
        raise SweepError("frequencies must be positive")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if np.any(np.diff(volts) <= 0):
        raise SweepError("vctrl points must differ")
    return volts, freqs


def relative_gain(volts, freqs):
    """Kvco/f in 1/V between neighbouring points, from the slope of ln f."""
    volts, freqs = _curve(volts, freqs)
    return np.diff(np.log(freqs)) / np.diff(volts)


def band_figures(curves):
    """Figures of a band table from each band's tuning curve over the window.

    curves is a list of (volts, freqs) pairs, one for each band, whose first and
    last points are the window's ends. Frequencies may be in any unit; fmin and
    fmax come back in that unit.
    """
    if len(curves) < 2:
        raise SweepError("a band table needs two or more bands")
    ends = []
    gains = []
    for volts, freqs in curves:
        volts, freqs = _curve(volts, freqs)
        ends.append((freqs[0], freqs[-1]))
        gains.extend(relative_gain(volts, freqs))
    try:
        overlaps = measure.band_overlaps_pct(ends)
        spans = measure.band_spans(ends)
        spacings = measure.band_spacings(ends)
    except measure.MeasureError as error:
        raise SweepError(str(error)) from error
    ends = np.array(ends)
    return {
        "fmin": float(ends[:, 0].min()),
        "fmax": float(ends[:, 1].max()),
        "overlap_min_pct": float(overlaps.min()),
        "span_min": float(spans.min()),
        "spacing_max": float(spacings.max()),
        "kvco_min_per_v": float(min(gains)),
        "kvco_max_per_v": float(max(gains)),
    }


def gaps_deg(time, phases, start, least_cycles=5, least_swing=0.2):
    """Gaps in degrees between neighbouring ring nodes, one row a p0 period after start.

    phases holds the waveforms of p0, p90, p180 and p270. Each node is sliced at the middle of
    its own swing after start. A row holds, within one p0 period, the delays from p0 to the next
    p90 rise, from there to the next p180 and p270 rises and back to the next p0 rise, each over
    that period. A ring in order gives four gaps of 90; nodes out of order give a row that sums
    to more than 360. Returns None when a node swings less than least_swing or the window holds
    fewer than least_cycles periods.
    """
    if len(phases) != 4:
        raise SweepError("the gaps need the four phases")
    time = np.asarray(time, dtype=float)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise SweepError("no samples after the start of the window")
    edges = []
    for value in phases:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise SweepError("a phase and the time axis differ in length")
        if not np.all(np.isfinite(value)):
            raise SweepError("a phase holds a value that is not a number")
        part = value[window]
        if part.max() - part.min() < least_swing:
            return None
        edges.append(measure.crossings(time[window], part, 0.5 * (part.max() + part.min()), "rise"))
    rows = []
    for first, following in zip(edges[0][:-1], edges[0][1:]):
        times = [first]
        for rises in edges[1:] + [edges[0]]:
            later = rises[rises > times[-1]]
            if later.size == 0:
                break
            times.append(later[0])
        if len(times) < 5:
            break
        rows.append(np.diff(times) / (following - first) * 360.0)
    if len(rows) < least_cycles:
        return None
    return np.array(rows)


def gap_error_deg(time, phases, start, least_cycles=5):
    """Largest distance of any gap from 90 degrees over the periods after start, or None when the ring stands."""
    rows = gaps_deg(time, phases, start, least_cycles)
    if rows is None:
        return None
    return float(np.max(np.abs(rows - 90.0)))


# Tuning decks of the loop and model benches, counted in ring periods. The vco bench's decks run
# 5 ns before they time 8 periods, 12 periods in all at 800 MHz. These run SETTLE_PERIODS of the
# expected period and time MEASURED_PERIODS, with KLU as the solver.
SETTLE_PERIODS = 3
MEASURED_PERIODS = 5
STEPS_PER_PERIOD = 50
GUESS_MARGIN = 1.25


def _vco():
    benches = str(Path(__file__).resolve().parent.parent / "benches")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    import vco
    return vco


def counted_window(expected, off_grid):
    """Step, start of the saved window and stop of a tuning deck for a ring expected at `expected` Hz.

    The step leaves STEPS_PER_PERIOD steps a period for a ring up to GUESS_MARGIN faster, and
    the window holds half a period more than MEASURED_PERIODS. The stop is moved off_grid of a
    step further, as in the vco bench's decks.
    """
    if not (math.isfinite(expected) and expected > 0):
        raise SweepError(f"expected frequency {expected} is not a frequency")
    step = 1.0 / (STEPS_PER_PERIOD * GUESS_MARGIN * expected)
    settle = SETTLE_PERIODS / expected
    return step, settle, settle + (MEASURED_PERIODS + 0.5) / expected + off_grid * step


def counted_frequency(header, netlist, workdir, vdd, code, vctrl, expected, nodeset=None, temp=None):
    """Ring frequency in Hz from a tuning deck counted in periods of the expected frequency.

    Without an expected frequency the vco bench's own deck is run. A deck whose step was over
    1/STEPS_PER_PERIOD of the measured period is run again sized by what it measured, and one
    that held too few periods is run again twice as long.
    """
    vco = _vco()
    if not expected:
        return vco.frequency(header, netlist, workdir, vdd, code, vctrl, nodeset=nodeset, temp=temp)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    name = f"f_counted_{code}_{vctrl:.3f}" + (f"_{temp:g}C" if temp is not None else "")
    names = ["time"] + [f"v({node})" for node in vco.PHASES]
    for _ in range(3):
        step, settle, stop = counted_window(expected, vco.OFF_GRID)
        deck = vco.write_deck(workdir / f"{name}.sp", header, netlist, vdd, code, vctrl, step=step, stop=stop,
                              save_from=settle, nodeset=nodeset, temp=temp)
        text = deck.read_text()
        if text.count(".options method=trap\n") != 1:
            raise SweepError(f"{deck.name}: the vco deck has no options line to add the solver to")
        deck.write_text(text.replace(".options method=trap\n", ".options method=trap klu\n"))
        ngspice.run(deck, log=deck.with_suffix(".log"))
        table = ngspice.read_table(deck.with_suffix(".data"), names)
        try:
            value = vco.ring_frequency(table["time"], table["v(p0)"], least_cycles=MEASURED_PERIODS - 1)
        except measure.MeasureError:
            expected *= 0.5
            continue
        if step <= 1.0 / (STEPS_PER_PERIOD * value):
            return value
        expected = value
    raise SweepError(f"{name}: no frequency after three decks")


class CountedOscillator:
    """vco.Oscillator's measure (its cache and its guesses) on decks counted in ring periods.

    Called with (code, end) pairs, end being 'low', 'high' or a vctrl in volts, it returns their
    frequencies in Hz, so bands.search and the model bench's tuning points take it as they take
    the vco bench's.
    """

    def __init__(self, header, netlist, workdir, vdd, window, nodeset=None, temp=None):
        self.header, self.netlist, self.workdir, self.vdd = header, netlist, workdir, vdd
        self.low, self.high = window
        self.nodeset, self.temp = nodeset, temp
        self.known = {}

    def voltage(self, end):
        if end in ("low", "high"):
            return self.low if end == "low" else self.high
        return float(end)

    def expect(self, code, end):
        """The nearest code run at the same vctrl scaled by the code, else the fastest point of the code."""
        vctrl = self.voltage(end)
        near = [(abs(known - code), known, value) for (known, volts), value in self.known.items()
                if abs(volts - vctrl) < 1e-6]
        if near:
            _, known, value = min(near)
            return value * code / known
        same = [value for (known, _), value in self.known.items() if known == code]
        return max(same) if same else None

    def __call__(self, pairs):
        jobs = [(code, self.voltage(end)) for code, end in pairs]
        for (code, end), job in zip(pairs, jobs):
            if job not in self.known:
                self.known[job] = counted_frequency(self.header, self.netlist, self.workdir, self.vdd, *job,
                                                    self.expect(code, end), nodeset=self.nodeset, temp=self.temp)
        return [self.known[job] for job in jobs]
