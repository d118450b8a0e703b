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


# Tuning decks of every bench, counted in ring periods: SETTLE_PERIODS of the expected period after
# the kicked start, then MEASURED_PERIODS timed.
SETTLE_PERIODS = 3
MEASURED_PERIODS = 5
STEPS_PER_PERIOD = 50
GUESS_MARGIN = 1.25

# A deck with nothing to go by is sized for this frequency, and run again from what it found.
FIRST_GUESS_HZ = 1e9

# Kvco/f of the chosen bands runs 0.8 to 1.5 per volt
GUESS_GAIN_PER_V = 1.1

# A deck kicked about a middle taken from its neighbours is run again about its own measured middle
# when the two differ by more than MIDDLE_TOLERANCE. At tt, code 29, vref_lo, a middle 30 mV high
# read 0.06% fast and 100 mV high 0.18%. Neighbours count as near within NEAR_CODES codes, and
# within CROSS_CODES where their difference is known at another vctrl.
MIDDLE_TOLERANCE = 0.02
NEAR_CODES = 4
CROSS_CODES = 8


def _vco():
    benches = str(Path(__file__).resolve().parent.parent / "benches")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    import vco
    return vco


def counted_window(expected, off_grid, least_settle=0.0):
    """Step, start of the saved window and stop of a tuning deck for a ring expected at `expected` Hz.

    The step leaves STEPS_PER_PERIOD steps a period for a ring up to GUESS_MARGIN faster, and
    the window holds half a period more than MEASURED_PERIODS. The window opens after
    SETTLE_PERIODS or least_settle seconds, whichever is longer. The stop is moved off_grid of a
    step further, as in the vco bench's decks.
    """
    if not (math.isfinite(expected) and expected > 0):
        raise SweepError(f"expected frequency {expected} is not a frequency")
    step = 1.0 / (STEPS_PER_PERIOD * GUESS_MARGIN * expected)
    settle = max(SETTLE_PERIODS / expected, least_settle)
    return step, settle, settle + (MEASURED_PERIODS + 0.5) / expected + off_grid * step


def counted_frequency(header, netlist, workdir, vdd, code, vctrl, expected, nodeset=None, temp=None, loaded=True,
                      least_settle=0.0, middle=None):
    """Ring frequency in Hz from a tuning deck counted in periods of the expected frequency.

    loaded False runs the bare ring (see vco.frequency). least_settle is the shortest run in
    seconds before the timed periods (see counted_window). Without an expected frequency the deck is
    sized for FIRST_GUESS_HZ. A deck whose step was over 1/STEPS_PER_PERIOD of the measured period
    is run again sized by what it measured, and one that held too few periods is run again sized by
    the periods it did hold. middle is as for counted_deck.

    The default sparse solver is kept: on these decks of about 420 transistors KLU took the same
    time points and 60% more iterations.
    """
    return counted_deck(header, netlist, workdir, vdd, code, vctrl, expected, nodeset, temp, loaded, least_settle,
                        middle)[0]


def counted_deck(header, netlist, workdir, vdd, code, vctrl, expected, nodeset=None, temp=None, loaded=True,
                 least_settle=0.0, middle=None):
    """Frequency in Hz and running middle in volts of one tuning deck (see counted_frequency).

    With a middle the ring is kicked about it in the deck's only run; without one a first run finds
    it (see vco.kick_centre). A deck whose measured middle is more than MIDDLE_TOLERANCE from the
    one it was kicked about is run again about the measured one. The log ends with ngspice's counts
    of time points and iterations.
    """
    vco = _vco()
    expected = expected or FIRST_GUESS_HZ
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    kind = "counted" if loaded else "bare"
    name = f"f_{kind}_{code}_{vctrl:.3f}" + (f"_{temp:g}C" if temp is not None else "")
    source = netlist if loaded else vco.bare_netlist(netlist, workdir)
    names = ["time"] + [f"v({node})" for node in vco.PHASES]
    for _ in range(4):
        step, settle, stop = counted_window(expected, vco.OFF_GRID, least_settle)
        deck = vco.write_deck(workdir / f"{name}.sp", header, source, vdd, code, vctrl, loaded=loaded, step=step,
                              stop=stop, save_from=settle, nodeset=nodeset, temp=temp, middle=middle,
                              counts=True)
        ngspice.run(deck, log=deck.with_suffix(".log"))
        table = ngspice.read_table(deck.with_suffix(".data"), names)
        try:
            value = vco.ring_frequency(table["time"], table["v(p0)"], least_cycles=MEASURED_PERIODS - 1)
        except measure.MeasureError:
            expected = short_deck_guess(table["time"], table["v(p0)"], expected)
            continue
        found = running_middle(table["time"], [table[column] for column in names[1:]])
        if step > 1.0 / (STEPS_PER_PERIOD * value):
            expected = value
        elif middle is not None and abs(found - middle) > MIDDLE_TOLERANCE:
            middle = found
        else:
            return value, found
    raise SweepError(f"{name}: no frequency after four decks")


def running_middle(time, phases):
    """Time average of the mean of the four phases, in which the fundamental cancels, in volts."""
    time = np.asarray(time, dtype=float)
    if len(phases) != 4:
        raise SweepError("the running middle needs the four phases")
    mean = np.mean([np.asarray(value, dtype=float) for value in phases], axis=0)
    if time.size < 2 or mean.shape != time.shape or not np.all(np.isfinite(mean)) or time[-1] <= time[0]:
        raise SweepError("no running middle from a garbled or empty window")
    return float(np.sum(0.5 * (mean[1:] + mean[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def short_deck_guess(time, value, expected):
    """The next deck's frequency after one that held too few periods: what it held, else half."""
    try:
        return _vco().ring_frequency(time, value, least_cycles=1)
    except measure.MeasureError:
        return 0.5 * expected


def expected_frequency(known, code, vctrl, guide=None):
    """A frequency in Hz to size the deck of (code, vctrl) by, or None.

    known maps (code, vctrl) to the frequencies measured so far, and guide is the same point
    measured on the same ring elsewhere (another temperature), or None. In order:

    1. the same code at vctrl on either side, interpolated in ln f;
    2. the nearest code at the same vctrl, in proportion to the code;
    3. the guide;
    4. the same code at its nearest vctrl, scaled down at GUESS_GAIN_PER_V below it and taken
       as it is above it, where v2i may already limit.
    """
    def same(first, second):
        return abs(first - second) < 1e-6

    own = sorted((volts, value) for (known_code, volts), value in known.items() if known_code == code)
    below = [(volts, value) for volts, value in own if volts < vctrl and not same(volts, vctrl)]
    above = [(volts, value) for volts, value in own if volts > vctrl and not same(volts, vctrl)]
    if below and above:
        (v0, f0), (v1, f1) = below[-1], above[0]
        return f0 * (f1 / f0) ** ((vctrl - v0) / (v1 - v0))
    near = [(abs(known_code - code), known_code, value) for (known_code, volts), value in known.items()
            if same(volts, vctrl)]
    if near:
        _, known_code, value = min(near)
        return value * code / known_code
    if guide:
        return guide
    if not own:
        return None
    volts, value = min(own, key=lambda point: abs(point[0] - vctrl))
    return value * math.exp(GUESS_GAIN_PER_V * min(vctrl - volts, 0.0))


def expected_middle(middles, code, vctrl, guide=None):
    """A running middle in volts to kick the deck of (code, vctrl) about, or None to find it in the deck.

    middles maps (code, vctrl) to the middles measured so far, and guide is (middle, shift): the
    same point's middle on the same ring at another temperature and the mean shift from there to
    here over the points measured at both (0 when there are none). In order:

    1. the same code at vctrl on either side, interpolated;
    2. the codes nearest to code, within NEAR_CODES, at the same vctrl: interpolated or carried on
       along a line through the two nearest, or the one's own middle;
    3. a code within CROSS_CODES at vctrl, moved by what code and that code differ by at another
       vctrl where both are known;
    4. the guide with its shift.
    """
    def same(first, second):
        return abs(first - second) < 1e-6

    own = sorted((volts, value) for (known_code, volts), value in middles.items() if known_code == code)
    below = [(volts, value) for volts, value in own if volts < vctrl and not same(volts, vctrl)]
    above = [(volts, value) for volts, value in own if volts > vctrl and not same(volts, vctrl)]
    exact = [value for volts, value in own if same(volts, vctrl)]
    if exact:
        return exact[0]
    if below and above:
        (v0, m0), (v1, m1) = below[-1], above[0]
        return m0 + (m1 - m0) * (vctrl - v0) / (v1 - v0)
    near = sorted((abs(known_code - code), known_code, value) for (known_code, volts), value in middles.items()
                  if same(volts, vctrl) and abs(known_code - code) <= NEAR_CODES)
    if len(near) >= 2:
        (_, c0, m0), (_, c1, m1) = near[:2]
        return m0 + (m1 - m0) * (code - c0) / (c1 - c0)
    if near:
        return near[0][2]
    crossing = []
    for (other, volts), value in middles.items():
        if same(volts, vctrl) and 0 < abs(other - code) <= CROSS_CODES:
            for own_volts, own_value in own:
                there = middles.get((other, own_volts))
                if there is not None:
                    crossing.append((abs(other - code), abs(own_volts - vctrl), value + own_value - there))
    if crossing:
        return min(crossing)[2]
    if guide is not None:
        return guide[0] + guide[1]
    return None


class CountedOscillator:
    """Ring frequencies at one temperature and window on decks counted in ring periods, kept once run.

    Called with (code, end) pairs, end being 'low', 'high' or a vctrl in volts, it returns their
    frequencies in Hz, running the new ones on the pool (one after another without one). It is
    the measure that bands.search and the model bench's tuning points take, so every bench
    chooses its bands alike. guide is another CountedOscillator of the same ring at another
    temperature, whose window ends size the decks here.
    """

    def __init__(self, header, netlist, workdir, vdd, window, nodeset=None, temp=None, pool=None, guide=None):
        self.header, self.netlist, self.workdir, self.vdd = header, netlist, workdir, vdd
        self.low, self.high = window
        self.nodeset, self.temp, self.pool, self.guide = nodeset, temp, pool, guide
        self.known = {}
        self.middles = {}
        self.found = 0

    def voltage(self, end):
        if end in ("low", "high"):
            return self.low if end == "low" else self.high
        return float(end)

    def expect(self, code, end):
        guide = None
        if self.guide is not None and end in ("low", "high"):
            guide = self.guide.known.get((code, self.guide.voltage(end)))
        return expected_frequency(self.known, code, self.voltage(end), guide)

    def middle(self, code, end):
        """The middle to kick (code, end) about, from this ring's decks or its guide's (see expected_middle)."""
        guide = None
        if self.guide is not None and end in ("low", "high"):
            there = self.guide.middles.get((code, self.guide.voltage(end)))
            if there is not None:
                shifts = []
                for (known_code, volts), value in self.guide.middles.items():
                    for side in ("low", "high"):
                        here = self.middles.get((known_code, self.voltage(side)))
                        if abs(volts - self.guide.voltage(side)) < 1e-6 and here is not None:
                            shifts.append(here - value)
                guide = (there, float(np.mean(shifts)) if shifts else 0.0)
        return expected_middle(self.middles, code, self.voltage(end), guide)

    def run(self, job, expected, middle=None):
        value, found = counted_deck(self.header, self.netlist, self.workdir, self.vdd, *job, expected,
                                    nodeset=self.nodeset, temp=self.temp, middle=middle)
        self.middles[job] = found
        if middle is None:
            self.found += 1
        return value

    def __call__(self, pairs):
        jobs = [(code, self.voltage(end)) for code, end in pairs]
        if self.pool is None:
            for (code, end), job in zip(pairs, jobs):
                if job not in self.known:
                    self.known[job] = self.run(job, self.expect(code, end), self.middle(code, end))
            return [self.known[job] for job in jobs]

        # on a pool every deck of the batch is sized from what was known before it
        guesses = {}
        for (code, end), job in zip(pairs, jobs):
            if job not in self.known and job not in guesses:
                guesses[job] = (self.expect(code, end), self.middle(code, end))
        fresh = list(guesses)
        found = self.pool.map(lambda job: self.run(job, *guesses[job]), fresh)
        self.known.update(zip(fresh, found))
        return [self.known[job] for job in jobs]
