"""Time domain of the loop, event by event: pfd, pump charge, filter, oscillator phase and divider.

Between events the pump current is constant, so the filter follows its exact modal solution
and the oscillator phase is the integral of f(vctrl) over it, by Gauss-Legendre. The fb edge is
the VCO edge that completes the divider's count, found by Newton on that integral, plus the
divider's delay. The run is plain Python on floats, because every step touches a few numbers.
"""

import math
from dataclasses import dataclass

import numpy as np

from coiquad import mash
from model import pump as pump_curve
from model.tuning import Tuning

GAUSS_NODES, GAUSS_WEIGHTS = (tuple(float(x) for x in values) for values in np.polynomial.legendre.leggauss(4))
NEWTON_STEPS = 30
TIME_TOLERANCE_S = 1e-17


# ratio sources: each call gives the count of one divider interval, in VCO cycles

class MashRatio:
    """The bit-true MASH 1-1-1 with nint added; set_word takes effect on its next step."""

    def __init__(self, nint, frac, dither=True):
        self.modulator = mash.Mash111(nint, frac, dither)
        self.average = nint + frac / mash.MODULUS

    def set_word(self, nint, frac):
        fresh = mash.Mash111(nint, frac)
        self.modulator.nint, self.modulator.frac = fresh.nint, fresh.frac
        self.average = nint + frac / mash.MODULUS

    def __call__(self):
        return float(self.modulator.nint + self.modulator.step())


class AverageRatio:
    """The exact average ratio every interval, the loop without its modulator."""

    def __init__(self, nint, frac, dither=True):
        self.set_word(nint, frac)

    def set_word(self, nint, frac):
        self.average = nint + frac / mash.MODULUS

    def __call__(self):
        return self.average


class QuarterRatio:
    """Division in quarter periods from the quadrature phases: the modulator works on 4 N."""

    def __init__(self, nint, frac, dither=True):
        self.modulator = mash.Mash111(0, 0, dither)
        self.set_word(nint, frac)

    def set_word(self, nint, frac):
        quarters = 4 * (nint * mash.MODULUS + frac)
        self.whole = quarters >> mash.FRAC_BITS
        self.modulator.frac = quarters & (mash.MODULUS - 1)
        self.average = nint + frac / mash.MODULUS

    def __call__(self):
        return (self.whole + self.modulator.step()) / 4.0


class ReleasedRatio(MashRatio):
    """The modulator just out of reset: the synchroniser's edges give the reset ratio first."""

    def __init__(self, nint, frac, dither=False, reset_ratio=None, sync_edges=mash.SYNC_EDGES):
        super().__init__(nint, frac, dither)
        self.reset_ratio = float(nint if reset_ratio is None else reset_ratio)
        self.held_edges = sync_edges

    def __call__(self):
        if self.held_edges > 0:
            self.held_edges -= 1
            return self.reset_ratio
        return super().__call__()


RATIO_SOURCES = {"mash": MashRatio, "average": AverageRatio, "quarter": QuarterRatio}


@dataclass(frozen=True)
class Start:
    """Where a run begins: vctrl on every filter node, the first fb edge's lag behind the first
    reference edge (at t = 0), and the divider counts of the intervals that precede the
    modulator's latency (two of them; None takes them from the ratio source)."""

    vctrl_v: float
    fb_lag_s: float
    held: tuple = None


@dataclass
class Trace:
    ref_s: np.ndarray
    fb_s: np.ndarray
    lag_s: np.ndarray
    vctrl_v: np.ndarray
    freq_hz: np.ndarray
    vco_cycles: np.ndarray
    fb_edges_s: np.ndarray
    slips: int


class FilterModes:
    """Modes of the filter's three nodes (in, mid, vctrl): one at rest (charge) and two decaying."""

    def __init__(self, lpf):
        capacitance = np.array([lpf.c2_f, lpf.c1_f, lpf.c3_f])
        g1, g3 = 1 / lpf.r1_ohm, 1 / lpf.r3_ohm
        conductance = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]])
        root = np.sqrt(capacitance)
        rates, vectors = np.linalg.eigh(conductance / np.outer(root, root))
        order = np.argsort(rates)
        rates, vectors = rates[order], vectors[:, order]
        self.rates = (0.0, -float(rates[1]), -float(rates[2]))
        self.inputs = tuple(float(x) for x in vectors[0, :] / root[0])
        self.outputs = tuple(float(x) for x in vectors[2, :] / root[2])
        self.to_modes = vectors.T * root
        self.to_nodes = vectors / root[:, None]

    def rest(self, vctrl):
        return [float(x) for x in self.to_modes @ np.full(3, vctrl)]

    def nodes(self, state):
        return self.to_nodes @ np.asarray(state)


def simulate(params, band, icp, ratios, cycles, start, curve="measured", dac_gain=None, words=(),
             latency=mash.DIVIDER_LATENCY, codes=()):
    """Run `cycles` reference cycles and return their Trace.

    curve is "measured", "straight" (the least-squares line) or a ChargeCurve. dac_gain, when
    given, adds a charge each cycle that cancels the modulator's accumulated error, sized from
    the pump's incremental current and scaled by dac_gain (1.0 is exact). words holds
    (reference cycle, nint, frac) changes of the ratio source's word, and codes (reference cycle,
    icp) changes of the pump code, each taking effect at that reference edge (ref_s[cycle]). latency is the
    number of fb edges from a ratio's step to the interval that counts it, less one: two for the
    transistor divider, one for the loop bench's behavioural divider, which loads the lines at its
    fb edge.
    """
    tuning = Tuning(params.band(band))
    frequency = tuning.frequency
    modes = FilterModes(params.filter)
    code_changes = {}
    for change in codes:
        cycle, code = change
        if not (isinstance(cycle, int) and isinstance(code, int) and cycle >= 0 and 1 <= code <= 63):
            raise ValueError(f"pump code change {change} is not (cycle, code 1 to 63)")
        code_changes[cycle] = code
    if code_changes and curve not in ("measured", "straight"):
        raise ValueError("a given charge curve has no other pump code")

    def pump_at(code):
        if curve == "measured":
            charge = pump_curve.measured_curve(params.pump, code)
        elif curve == "straight":
            charge = pump_curve.straight_curve(params.pump, code)
        else:
            charge = curve
        dac = pump_curve.incremental_amp(params.pump, code) if dac_gain is not None else 0.0
        return charge, charge.up_amp, charge.dn_amp, dac

    charge, up_amp, dn_amp, dac_amp = pump_at(icp)

    period = 1.0 / params.reference_hz
    delay = params.divider.delay_s
    reset_s = params.pump.reset_s
    l1, l2 = modes.rates[1], modes.rates[2]
    b0, b1, b2 = modes.inputs
    c0, c1, c2 = modes.outputs
    z0, z1, z2 = modes.rest(start.vctrl_v)
    word_changes = {int(cycle): (nint, frac) for cycle, nint, frac in words}

    def vctrl_at(tau, u, z0, z1, z2):
        q1, q2 = -b1 * u / l1, -b2 * u / l2
        return (c0 * (z0 + b0 * u * tau) + c1 * ((z1 - q1) * math.exp(l1 * tau) + q1)
                + c2 * ((z2 - q2) * math.exp(l2 * tau) + q2))

    def cycles_over(tau, u, z0, z1, z2):
        half = 0.5 * tau
        total = 0.0
        for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS):
            total += weight * frequency(vctrl_at(half * (1 + node), u, z0, z1, z2))
        return half * total

    def advance(tau, u, z0, z1, z2):
        q1, q2 = -b1 * u / l1, -b2 * u / l2
        return (z0 + b0 * u * tau, (z1 - q1) * math.exp(l1 * tau) + q1, (z2 - q2) * math.exp(l2 * tau) + q2)

    def crossing(need, span, u, z0, z1, z2):
        """Time within span at which the VCO phase has grown by `need` cycles."""
        low, high = 0.0, span
        tau = min(max(need / frequency(vctrl_at(0.0, u, z0, z1, z2)), 0.0), span)
        for _ in range(NEWTON_STEPS):
            miss = cycles_over(tau, u, z0, z1, z2) - need
            if miss > 0:
                high = tau
            else:
                low = tau
            step = miss / frequency(vctrl_at(tau, u, z0, z1, z2))
            guess = tau - step
            if not low <= guess <= high:
                guess = 0.5 * (low + high)
            if abs(guess - tau) < TIME_TOLERANCE_S:
                return guess
            tau = guess
        return tau

    # start: the first VCO edge lands delay before the first fb edge
    first_vco = start.fb_lag_s - delay
    # each interval carries the average ratio of the word that made it, for the DAC's error
    if start.held is None:
        intervals = [(ratios(), ratios.average) for _ in range(latency)]
    else:
        intervals = [(float(count), float(count)) for count in start.held]
    if latency < 1 or len(intervals) != latency:
        raise ValueError(f"start.held must give {latency} counts, not {len(intervals)}")
    counting = None
    if first_vco <= 0:
        t, phase = first_vco, 0.0
        counting = intervals.pop(0)
        target = counting[0]
        pending_fb = first_vco + delay
    else:
        # UP rises at the reference edge at t = 0 and stays on until that fb edge
        if first_vco >= period:
            raise ValueError(f"the first fb edge comes {start.fb_lag_s * 1e9:.2f} ns after the reference, "
                             "more than a period")
        t = 0.0
        phase = -cycles_over(first_vco, up_amp, z0, z1, z2)
        target, pending_fb = 0.0, None
    quantisation = 0.0

    up = dn = False
    up_since = dn_since = 0.0
    reset_until = None
    current = 0.0
    next_ref = 0.0
    ref_index = 0
    slips = 0
    ref_times, ref_cycles, ref_vctrl, fb_times = [], [], [], []

    while ref_index <= cycles:
        end = next_ref
        if reset_until is not None and reset_until < end:
            end = reset_until
        if pending_fb is not None and pending_fb < end:
            end = pending_fb
        span = end - t

        # a VCO edge inside the segment completes the count
        grown = cycles_over(span, current, z0, z1, z2) if span > 0 else 0.0
        if pending_fb is None and span > 0:
            if phase + grown >= target:
                tau = crossing(target - phase, span, current, z0, z1, z2)
                z0, z1, z2 = advance(tau, current, z0, z1, z2)
                t += tau
                phase = target
                pending_fb = t + delay
                if counting is not None:
                    quantisation += counting[0] - counting[1]
                counting = intervals.pop(0)
                target += counting[0]
                continue
        phase += grown
        z0, z1, z2 = advance(span, current, z0, z1, z2)
        t = end

        # events at this instant, the reset's end first
        if reset_until is not None and t >= reset_until:
            up = dn = False
            reset_until = None
            current = 0.0
        if pending_fb is not None and t >= pending_fb:
            pending_fb = None
            fb_times.append(t)
            intervals.append((ratios(), ratios.average))
            if reset_until is not None or dn:
                slips += 1
            else:
                dn, dn_since = True, t
        if t >= next_ref:
            ref_times.append(t)
            ref_cycles.append(phase)
            ref_vctrl.append(c0 * z0 + c1 * z1 + c2 * z2)
            if ref_index in word_changes:
                ratios.set_word(*word_changes[ref_index])
            if ref_index in code_changes:
                charge, up_amp, dn_amp, dac_amp = pump_at(code_changes[ref_index])
            ref_index += 1
            next_ref = ref_index * period
            if reset_until is not None or up:
                slips += 1
            else:
                up, up_since = True, t
        if reset_until is None:
            if up and dn:
                lag = dn_since - up_since
                delivered = up_amp * lag if lag > 0 else dn_amp * lag
                wanted = charge(lag) - dac_gain * dac_amp * quantisation / (ratios.average * params.reference_hz) \
                    if dac_gain is not None else charge(lag)
                current = (wanted - delivered) / reset_s
                reset_until = t + reset_s
            elif up:
                current = up_amp
            elif dn:
                current = -dn_amp

    ref_s = np.array(ref_times)
    fb_edges = np.array(fb_times)
    vco_cycles = np.array(ref_cycles)
    # each reference edge with its nearest fb edge, as the loop bench pairs them
    fb_s = np.full(cycles, np.nan)
    if fb_edges.size:
        edges = ref_s[:cycles]
        after = np.clip(np.searchsorted(fb_edges, edges), 0, fb_edges.size - 1)
        before = np.clip(after - 1, 0, fb_edges.size - 1)
        nearest = np.where(np.abs(fb_edges[before] - edges) < np.abs(fb_edges[after] - edges),
                           fb_edges[before], fb_edges[after])
        close = np.abs(nearest - edges) < period / 2
        fb_s[close] = nearest[close]
    return Trace(ref_s=ref_s[:cycles], fb_s=fb_s, lag_s=fb_s - ref_s[:cycles], vctrl_v=np.array(ref_vctrl[:cycles]),
                 freq_hz=np.diff(vco_cycles) / period, vco_cycles=vco_cycles[:cycles], fb_edges_s=fb_edges,
                 slips=slips)


def bench_settle(params, band, icp, vctrl_v, lead_s=2e-9, cycles=160, nint=15, frac=3 << 17):
    """The loop bench's settling run: fixed word, dither off, fb_clk `lead_s` behind the first
    reference edge, vctrl preset on every filter node, and the modulator just released with its
    reset ratio at nint for the interval before it and the two synchroniser edges. Its divider is
    behavioural and loads the ratio lines at its own fb edge, one edge sooner than the transistors'."""
    ratios = ReleasedRatio(nint, frac, dither=False, reset_ratio=nint)
    start = Start(vctrl_v, lead_s, held=(nint,))
    return simulate(params, band, icp, ratios, cycles, start, latency=1)


def lock_start(params, band, ratio, icp, curve="measured"):
    """Start in lock: vctrl where the band runs at the ratio, fb at the pump's lock offset."""
    tuning = Tuning(params.band(band))
    charge = pump_curve.measured_curve(params.pump, icp) if curve == "measured" else \
        pump_curve.straight_curve(params.pump, icp)
    offset = _zero_crossing(charge)
    return Start(tuning.vctrl_for(ratio * params.reference_hz), offset)


def _zero_crossing(charge):
    from scipy.optimize import brentq

    low, high = -5e-9, 5e-9
    return brentq(charge, low, high, xtol=1e-16)


def agreement_pct(model_errors, measured_errors):
    """Largest difference of the per-cycle phase error, as a share of the measured peak, in percent."""
    model_errors = np.asarray(model_errors, dtype=float)
    measured_errors = np.asarray(measured_errors, dtype=float)
    if model_errors.ndim != 1 or model_errors.shape != measured_errors.shape or model_errors.size == 0:
        raise ValueError(f"phase errors of {model_errors.shape} and {measured_errors.shape} cycles do not pair")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(measured_errors))):
        raise ValueError("a phase error is not a number")
    peak = float(np.max(np.abs(measured_errors)))
    if peak == 0:
        raise ValueError("the measured response has no peak")
    return 100.0 * float(np.max(np.abs(model_errors - measured_errors))) / peak


# settling after a word change

def settle_time(trace, step_cycle, target_hz, bound_ppm):
    """Time from the step until the per-cycle average frequency last leaves the bound, and
    whether it settled; a run still outside the bound at its last cycle gives its own length."""
    errors = np.abs(trace.freq_hz[step_cycle:] / target_hz - 1) * 1e6
    start = trace.ref_s[step_cycle]
    length = trace.ref_s[-1] + (trace.ref_s[1] - trace.ref_s[0]) - start
    outside = np.nonzero(errors > bound_ppm)[0]
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == errors.size - 1:
        return float(length), False
    return float(trace.ref_s[step_cycle + last] + (trace.ref_s[1] - trace.ref_s[0]) - start), True


def edge_errors(trace, step_cycle):
    """fb edge j less reference edge j from the step on, slips unwrapped."""
    count = min(trace.fb_edges_s.size, trace.ref_s.size)
    if not 0 <= step_cycle < count:
        raise ValueError(f"the trace has {count} paired edges, none from cycle {step_cycle}")
    errors = trace.fb_edges_s[step_cycle:count] - trace.ref_s[step_cycle:count]
    if not np.all(np.isfinite(errors)):
        raise ValueError("an edge time is not a number")
    return errors


def peak_phase_error(trace, step_cycle):
    """Largest distance of fb edge j from reference edge j after the step, slips unwrapped."""
    return float(np.max(np.abs(edge_errors(trace, step_cycle))))


def edge_slips(trace, step_cycle, period):
    """Cycle slips from the step on, read from the edges as a tri-state pfd sees them: the pair
    slips whenever the unwrapped error leaves the span of one period either side of the pairing
    it holds, and the pfd then pairs the next edge."""
    pairing = 0
    slips = 0
    for error in edge_errors(trace, step_cycle):
        while error - pairing * period >= period:
            pairing += 1
            slips += 1
        while error - pairing * period <= -period:
            pairing -= 1
            slips += 1
    return slips
