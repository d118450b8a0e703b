"""Band choice over the ring's 64 band codes, shared by the vco bench and the logic's band search.

The rule works on the ring's frequency at the two ends of the control window, f(code, vref_lo)
(a band's bottom) and f(code, vref_hi) (its top), for codes 1 to 63. Code 0 enables no head
unit and is never a band.

1. The lowest band is the highest code whose bottom is at most 400 MHz / 1.05.
2. Each next band is the highest code above the previous one whose bottom is at most 1.18 times
   the previous band's bottom and at most its top / 1.10, both bounds tightened by 1%.
3. Bands are added until one's top reaches 800 MHz * 1.05 and there are at least two, so the
   targets near the ends of a band have a neighbour to hop to and the overlap of adjacent
   bands is always judged.
4. A target is served by the band with the most room both ways, the largest
   min(target / bottom, top / target), the lower band on a tie.

The 5% margin (MARGIN) keeps the range ends inside the outer bands. 1.18 (SPACING) is the
largest ratio of neighbouring bottoms, and 1.10 (OVERLAP) the least ratio of a top to the next
bottom, as the band_overlap row asks. The 1% (ERROR) allows for the measurement: the logic
counts fb_clk at ratio 8 over 256 reference cycles, 1 count in 256 at 400 MHz.

The rule fails, and calibration with it, when no code is low enough for the first band, when
the next code up already breaks the bounds of step 2, when code 63 ends before step 3 is met,
or when no band holds a target.

Frequency rises monotonically with the code and nearly in proportion to the head current, so
`search` predicts each code from the frequencies already known, measures it and narrows the
bracket around the limit, one deck at a time. It needs a bounded number of measurements.
"""

import math

LOW_HZ = 400e6
HIGH_HZ = 800e6
MARGIN = 1.05
SPACING = 1.18
OVERLAP = 1.10
ERROR = 0.01
LEAST_BANDS = 2
FIRST_CODE = 1
LAST_CODE = 63

# Probes after the first PREDICTED_PROBES halve the bracket, which a proportional guess on a
# curved table can close one code at a time. A search that has not closed its bracket after
# MOST_PROBES has a measurement that is not monotone.
PREDICTED_PROBES = 4
MOST_PROBES = 12


class BandError(ValueError):
    pass


class Band:
    def __init__(self, code, bottom, top):
        if not 0 < bottom < top:
            raise BandError(f"band code {code}: bottom {bottom} and top {top} do not make a band")
        self.code = code
        self.bottom = float(bottom)
        self.top = float(top)

    def room(self, target):
        """min(target / bottom, top / target); above 1 when the band holds the target."""
        return min(target / self.bottom, self.top / target)

    def __repr__(self):
        return f"Band({self.code}, {self.bottom:.6g}, {self.top:.6g})"


def _positive(value, what):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise BandError(f"{what} is {value}, not a positive frequency")
    return value


class Table:
    """Frequencies measured so far at the two window ends, asked for in batches.

    measure takes a list of (code, end) pairs, end being 'low' or 'high', and returns
    their frequencies in Hz in the same order. Pairs already known are never asked again.
    """

    def __init__(self, measure):
        self.measure = measure
        self.known = {"low": {0: 0.0}, "high": {}}
        self.asked = 0

    def fetch(self, pairs):
        wanted = []
        for code, end in pairs:
            if not FIRST_CODE <= code <= LAST_CODE:
                raise BandError(f"band code {code} is outside {FIRST_CODE} to {LAST_CODE}")
            if code not in self.known[end] and (code, end) not in wanted:
                wanted.append((code, end))
        if not wanted:
            return
        values = list(self.measure(wanted))
        if len(values) != len(wanted):
            raise BandError(f"{len(wanted)} frequencies asked for, {len(values)} returned")
        self.asked += len(wanted)
        for (code, end), value in zip(wanted, values):
            self.known[end][code] = _positive(value, f"f(code {code}, {end} end)")

    def __call__(self, code, end):
        self.fetch([(code, end)])
        return self.known[end][code]

    def predict(self, limit, below, above):
        """The code where the bottoms known on either side of the bracket reach limit, by proportion."""
        low = self.known["low"]
        f_below, f_above = low[below], low[above]
        if f_above <= f_below:
            raise BandError(f"f(code {above}) = {f_above:.6g} Hz is not above f(code {below}) = {f_below:.6g} Hz")
        share = (limit - f_below) / (f_above - f_below)
        return below + int(math.floor(share * (above - below)))


def highest_code(table, limit, least=FIRST_CODE):
    """The highest code whose bottom is at most limit, or None when code least is already above it.

    Keeps a bracket: `below` is the highest code known at or under the limit (code 0, with no
    current, is at 0 Hz) and `above` the lowest known over it, or code 63 when that one is under.
    """
    table.fetch([(LAST_CODE, "low")])
    if table(LAST_CODE, "low") <= limit:
        return LAST_CODE
    low = table.known["low"]
    below = max(code for code, value in low.items() if value <= limit)
    above = min(code for code, value in low.items() if value > limit)
    probes_left = MOST_PROBES
    while above > below + 1:
        if probes_left == 0:
            raise BandError(f"no bracket around {limit / 1e6:.2f} MHz after {MOST_PROBES} probes")
        probes_left -= 1
        if MOST_PROBES - probes_left > PREDICTED_PROBES:
            guess = (below + above) // 2
        else:
            guess = min(max(table.predict(limit, below, above), below + 1), above - 1)
        if table(guess, "low") <= limit:
            below = guess
        else:
            above = guess
    return below if below >= least else None


def search(measure, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """The bands of the rule, lowest first, as Band objects; measure is as for Table."""
    table = measure if isinstance(measure, Table) else Table(measure)
    code = highest_code(table, low_hz / MARGIN)
    if code is None:
        raise BandError(f"code {FIRST_CODE} runs at {table(FIRST_CODE, 'low') / 1e6:.2f} MHz at vref_lo, "
                        f"above {low_hz / MARGIN / 1e6:.2f} MHz")
    chosen = [Band(code, table(code, "low"), table(code, "high"))]
    while chosen[-1].top < high_hz * MARGIN or len(chosen) < LEAST_BANDS:
        last = chosen[-1]
        if last.code == LAST_CODE:
            raise BandError(f"code {LAST_CODE} ends band {len(chosen)} at {last.top / 1e6:.2f} MHz, "
                            f"short of {high_hz * MARGIN / 1e6:.2f} MHz or of a second band")
        limit = min(last.bottom * SPACING, last.top / OVERLAP) / (1 + ERROR)
        code = highest_code(table, limit, least=last.code + 1)
        if code is None:
            raise BandError(f"code {last.code + 1} starts at {table(last.code + 1, 'low') / 1e6:.2f} MHz, "
                            f"beyond {limit / 1e6:.2f} MHz from band code {last.code}")
        chosen.append(Band(code, table(code, "low"), table(code, "high")))
    return chosen


def choose(target, bands):
    """Index of the band that holds target with the most room both ways (the lower on a tie)."""
    if not bands:
        raise BandError("no bands to choose from")
    rooms = [band.room(target) for band in bands]
    best = max(range(len(bands)), key=lambda index: (rooms[index], -index))
    if rooms[best] <= 1.0:
        raise BandError(f"no band holds {target / 1e6:.2f} MHz")
    return best


def drift_room_pct(here, there, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Least room, in percent, that targets from low_hz to high_hz keep at another temperature.

    here holds the bands as measured at calibration and there the same codes measured at the
    other temperature, in the same order. Each target takes its band by `choose` on here, and
    its room there is 100 * (min(target / bottom, top / target) - 1), negative when the target
    has left the band. The least room over the targets lies at low_hz, at high_hz or where the
    choice changes band, which is at a geometric mean of one band's bottom and another's top.
    """
    if len(here) != len(there) or not here:
        raise BandError("the two tables must hold the same bands")
    for near, far in zip(here, there):
        if near.code != far.code:
            raise BandError(f"band codes {near.code} and {far.code} differ between the tables")
    targets = {low_hz, high_hz}
    for lower in here:
        for upper in here:
            point = math.sqrt(lower.top * upper.bottom)
            if low_hz < point < high_hz:
                targets.add(point)
    worst = math.inf
    for target in sorted(targets):
        rooms = [band.room(target) for band in here]
        best = max(rooms)
        if best <= 1.0:
            raise BandError(f"no band holds {target / 1e6:.2f} MHz at calibration")
        for index, room in enumerate(rooms):
            if room >= best * (1 - 1e-9):
                worst = min(worst, there[index].room(target))
    return 100.0 * (worst - 1.0)
