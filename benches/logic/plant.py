"""The loop around pll_ctrl, event by event: pfd, pump, filter, vforce, ring and divider."""

import json
import math
from pathlib import Path

import numpy as np

from coiquad import control, mash
from model import params as model_params
from model import pump as pump_curve
from model.transient import FilterModes
from model.tuning import Tuning

GAUSS_NODES, GAUSS_WEIGHTS = (tuple(float(x) for x in values) for values in np.polynomial.legendre.leggauss(4))
NEWTON_STEPS = 40
TIME_TOLERANCE_S = 1e-16

# vforce's on-resistance. We take the largest that its netlist states for either gate (the high
# gate's four pmos fingers at ss and -40 C), so the settling before a count is never flattered.
VFORCE_OHM = 1.3e3

# While vforce holds vctrl its fastest mode is R_on C3, far below a reference half period, so a
# held segment is integrated in pieces no longer than this.
HELD_PIECE_S = 1e-9

# fb_clk stays high for this share of the last divider interval
FB_HIGH_SHARE = 0.5
FB_FIRST_HIGH_S = 4e-9

SOURCE_FIELDS = ("generator", "command", "corner", "commit", "codes_note")
MODEL_FIELDS = ("corner", "temperature_c", "vdd", "reference_hz", "window", "filter", "pump", "divider", "bands")


class PlantError(ValueError):
    pass


# parameter sets

def _drift(value, bands):
    if not isinstance(value, dict):
        raise PlantError("drift: expected a mapping")
    for key in ("command", "commit", "temperature_c", "bands"):
        if key not in value:
            raise PlantError(f"drift.{key}: missing")
    codes = {band.code for band in bands}
    ratios = {}
    for index, entry in enumerate(value["bands"]):
        name = f"drift.bands[{index}]"
        if not isinstance(entry, dict):
            raise PlantError(f"{name}: expected a mapping")
        try:
            code = model_params._integer(entry["code"], f"{name}.code", 1, 63)
            ends = [model_params._number(entry[key], f"{name}.{key}", "positive")
                    for key in ("bottom_hz", "top_hz", "bottom_there_hz", "top_there_hz")]
        except KeyError as missing:
            raise PlantError(f"{name}.{missing.args[0]}: missing") from None
        if code not in codes:
            raise PlantError(f"{name}.code: {code} is not among the bands")
        ratios[code] = (ends[2] / ends[0], ends[3] / ends[1])
    if not ratios:
        raise PlantError("drift.bands: empty")
    return {"temperature_c": model_params._number(value["temperature_c"], "drift.temperature_c"),
            "ratios": ratios}


def load(source):
    """A parameter set of tests/cases/logic: the model's time-domain fields, where it came from, and the drift."""
    if isinstance(source, (str, Path)):
        try:
            source = json.loads(Path(source).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise PlantError(f"{source}: {error}") from error
    if not isinstance(source, dict):
        raise PlantError("parameter set: expected a mapping")
    for key in ("source", "model", "drift"):
        if key not in source:
            raise PlantError(f"{key}: missing")
    origin = source["source"]
    if not isinstance(origin, dict) or any(not isinstance(origin.get(key), str) or not origin[key]
                                           for key in SOURCE_FIELDS):
        raise PlantError(f"source: needs {', '.join(SOURCE_FIELDS)}")
    model = source["model"]
    if not isinstance(model, dict) or sorted(model) != sorted(MODEL_FIELDS):
        raise PlantError(f"model: needs exactly {', '.join(MODEL_FIELDS)}")
    try:
        parameters = model_params.load(dict(model, noise_points=[]), noise=False)
    except model_params.ParameterError as error:
        raise PlantError(str(error)) from error
    return parameters, _drift(source["drift"], parameters.bands), origin


# filter with vforce closed

class HeldFilter:
    """The filter's modes with vforce's resistance from vctrl to a held voltage."""

    def __init__(self, lpf, ohm):
        capacitance = np.array([lpf.c2_f, lpf.c1_f, lpf.c3_f])
        g1, g3, gh = 1 / lpf.r1_ohm, 1 / lpf.r3_ohm, 1 / ohm
        conductance = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3 + gh]])
        root = np.sqrt(capacitance)
        rates, vectors = np.linalg.eigh(conductance / np.outer(root, root))
        self.rates = tuple(-float(rate) for rate in rates)
        self.inputs = tuple(float(x) for x in vectors[0, :] / root[0])
        self.outputs = tuple(float(x) for x in vectors[2, :] / root[2])
        self.holds = tuple(float(x) * gh for x in vectors[2, :] / root[2])
        self.to_modes = vectors.T * root
        self.to_nodes = vectors / root[:, None]


class Modes:
    """One set of filter modes in plain floats, for the segment arithmetic."""

    def __init__(self, modes, holds=(0.0, 0.0, 0.0)):
        self.rates = tuple(float(rate) for rate in modes.rates)
        self.inputs = tuple(modes.inputs)
        self.outputs = tuple(modes.outputs)
        self.holds = tuple(holds)
        self.to_modes = tuple(tuple(float(x) for x in row) for row in np.asarray(modes.to_modes))
        self.to_nodes = tuple(tuple(float(x) for x in row) for row in np.asarray(modes.to_nodes))

    def modal(self, nodes):
        return [sum(a * b for a, b in zip(row, nodes)) for row in self.to_modes]

    def nodal(self, state):
        return [sum(a * b for a, b in zip(row, state)) for row in self.to_nodes]


# the ring in every band code

class Ring:
    """f(vctrl) for every code: the nearest measured band scaled by code, since the head current is
    binary-weighted in the code."""

    def __init__(self, bands):
        self.measured = {band.code: Tuning(band) for band in bands}
        self.nearest = {}
        for code in range(control.FIRST_CODE, control.LAST_CODE + 1):
            known = min(self.measured, key=lambda measured: (abs(measured - code), measured))
            self.nearest[code] = known

    def curve(self, code):
        """(tuning, scale) of a code; code 0 has no head current and stands."""
        if code == 0:
            return None, 0.0
        known = self.nearest[code]
        return self.measured[known], code / known


class Plant:
    """The analog loop, advanced by the bench in time. Times are in seconds from the run's start."""

    def __init__(self, parameters, drift=None):
        self.parameters = parameters
        self.reference_period = 1.0 / parameters.reference_hz
        self.window = parameters.window
        self.rail_v = parameters.vdd
        self.delay = parameters.divider.delay_s
        self.reset_s = parameters.pump.reset_s
        self.ring = Ring(parameters.bands)
        self.drift = drift
        self.free = Modes(FilterModes(parameters.filter))
        held = HeldFilter(parameters.filter, VFORCE_OHM)
        self.held = Modes(held, held.holds)
        self.curves = {}

        # state
        self.t = 0.0
        self.nodes = [0.0, 0.0, 0.0]
        self.phase = 0.0
        self.target = None
        self.intervals = []
        self.last_ratio = mash.RESET_RATIO
        self.pending_fb = None
        self.fb_fall = None
        self.last_fb = None
        self.fb_high_s = FB_FIRST_HIGH_S
        self.up = self.dn = False
        self.up_since = self.dn_since = 0.0
        self.reset_until = None
        self.current = 0.0
        self.slips = 0

        # inputs from the logic
        self.band_code = 0
        self.icp_code = 1
        self.cp_en = False
        self.force = None
        self.force_lo = self.force_hi = False
        self.charge = self._curve(1)
        self.tuning, self.scale = None, 0.0

        # disturbances
        self.fb_stopped_until = -1.0
        self.cap_hz = None
        self.drift_from = None

        # records
        self.ref_times = []
        self.ref_phases = []
        self.fb_times = []
        self.seen_fb_times = []
        self.vctrl_at_ref = []
        self.ratio_log = []

    def take_state(self, other):
        """Carry the loop's state and records over from another plant."""
        for name in ("t", "nodes", "phase", "target", "intervals", "last_ratio", "pending_fb", "fb_fall", "last_fb",
                     "fb_high_s", "up", "dn", "up_since", "dn_since", "reset_until", "current", "slips",
                     "fb_stopped_until", "ref_times", "ref_phases", "fb_times", "seen_fb_times", "vctrl_at_ref",
                     "ratio_log"):
            setattr(self, name, getattr(other, name))
        self.band_code = -1
        self.set_inputs(other.band_code, other.icp_code, other.cp_en, other.force_lo, other.force_hi)

    # inputs

    def _curve(self, icp):
        if icp not in self.curves:
            self.curves[icp] = pump_curve.measured_curve(self.parameters.pump, max(icp, 0))
        return self.curves[icp]

    def set_inputs(self, band_code, icp_code, cp_en, force_lo, force_hi):
        if band_code != self.band_code:
            self.band_code = band_code
            self.tuning, self.scale = self.ring.curve(band_code)
        if icp_code != self.icp_code:
            self.icp_code = icp_code
            self.charge = self._curve(icp_code)
            if self.up and not self.dn and self.reset_until is None:
                self.current = self.charge.up_amp
            elif self.dn and not self.up and self.reset_until is None:
                self.current = -self.charge.dn_amp
        if force_lo and force_hi:
            raise PlantError("force_lo and force_hi both high short vref_lo to vref_hi")
        self.force_lo, self.force_hi = bool(force_lo), bool(force_hi)
        self.force = self.window.vref_lo_v if force_lo else self.window.vref_hi_v if force_hi else None
        self.cp_en = bool(cp_en)
        if not self.cp_en:
            # the pfd is held clear while the pump is off
            self.up = self.dn = False
            self.reset_until = None
            self.current = 0.0

    def start_divider(self, ratio):
        """The divider's first counts, at the ratio the logic drives out of reset."""
        self.last_ratio = ratio
        self.ratio_log.append((self.t, ratio))
        self.intervals = [ratio] * mash.DIVIDER_LATENCY
        self.target = self.phase + self.intervals.pop(0)

    def push_ratio(self, ratio):
        if ratio != self.last_ratio:
            self.ratio_log.append((self.t, ratio))
        self.last_ratio = ratio
        self.intervals.append(ratio)

    # ring

    def frequency(self, vctrl, t):
        if self.tuning is None:
            return 0.0
        value = self.scale * self.tuning.frequency(vctrl)
        if self.drift_from is not None:
            value *= self._drift_factor(vctrl, t)
        if self.cap_hz is not None and value > self.cap_hz:
            value = self.cap_hz
        return value if value > 0.0 else 0.0

    def ramp_drift(self, start_s, cycles):
        """Move every band from its calibration values to the other temperature's over `cycles` reference cycles."""
        self.drift_from = (start_s, cycles * self.reference_period)

    def _drift_factor(self, vctrl, t):
        start, length = self.drift_from
        share = min(max((t - start) / length, 0.0), 1.0)
        low, high = self.drift["ratios"][self.ring.nearest[self.band_code]]
        position = (vctrl - self.window.vref_lo_v) / (self.window.vref_hi_v - self.window.vref_lo_v)
        position = min(max(position, 0.0), 1.0)
        return 1.0 + share * (low + position * (high - low) - 1.0)

    # segments

    def _segment(self, span):
        """The segment's modal constants: each mode's start, rate and settled value."""
        modes = self.held if self.force is not None else self.free
        state = modes.modal(self.nodes)
        current = self.current
        # the pump's output stops at the rails
        if (current > 0 and self.nodes[0] >= self.rail_v) or (current < 0 and self.nodes[0] <= 0.0):
            current = 0.0
        drive = [modes.inputs[k] * current + (modes.holds[k] * self.force if self.force is not None else 0.0)
                 for k in range(3)]
        return modes, state, drive

    @staticmethod
    def _mode_at(z, rate, drive, tau):
        if rate == 0.0:
            return z + drive * tau
        settled = -drive / rate
        return (z - settled) * math.exp(rate * tau) + settled

    def _vctrl(self, modes, state, drive, tau):
        return sum(modes.outputs[k] * self._mode_at(state[k], modes.rates[k], drive[k], tau) for k in range(3))

    def _cycles(self, modes, state, drive, tau):
        half = 0.5 * tau
        total = 0.0
        for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS):
            x = half * (1.0 + node)
            total += weight * self.frequency(self._vctrl(modes, state, drive, x), self.t + x)
        return half * total

    def _crossing(self, need, span, modes, state, drive):
        low, high = 0.0, span
        rate = self.frequency(self._vctrl(modes, state, drive, 0.0), self.t)
        tau = min(max(need / rate, 0.0), span) if rate > 0 else 0.5 * span
        for _ in range(NEWTON_STEPS):
            miss = self._cycles(modes, state, drive, tau) - need
            if miss > 0:
                high = tau
            else:
                low = tau
            slope = self.frequency(self._vctrl(modes, state, drive, tau), self.t + tau)
            guess = tau - miss / slope if slope > 0 else 0.5 * (low + high)
            if not low <= guess <= high:
                guess = 0.5 * (low + high)
            if abs(guess - tau) < TIME_TOLERANCE_S:
                return guess
            tau = guess
        return tau

    def _move(self, modes, state, drive, tau):
        state = [self._mode_at(state[k], modes.rates[k], drive[k], tau) for k in range(3)]
        self.nodes = modes.nodal(state)
        self.t += tau

    def advance(self, limit):
        """Run to the earlier of `limit` and the next fb edge; return that time and whether it is the fb edge."""
        while True:
            end = limit
            if self.reset_until is not None and self.reset_until < end:
                end = self.reset_until
            if self.pending_fb is not None and self.pending_fb <= end:
                end = self.pending_fb
            if self.force is not None and end - self.t > HELD_PIECE_S:
                end = self.t + HELD_PIECE_S
            span = end - self.t
            if span > 0:
                modes, state, drive = self._segment(span)
                grown = self._cycles(modes, state, drive, span)
                if self.pending_fb is None and self.target is not None and self.phase + grown >= self.target:
                    tau = self._crossing(self.target - self.phase, span, modes, state, drive)
                    self._move(modes, state, drive, tau)
                    self.phase = self.target
                    self.pending_fb = self.t + self.delay
                    self.target += self.intervals.pop(0) if self.intervals else self.last_ratio
                    continue
                self.phase += grown
                self._move(modes, state, drive, span)
            self.t = end
            if self.reset_until is not None and self.t >= self.reset_until:
                self.up = self.dn = False
                self.reset_until = None
                self.current = 0.0
            if self.pending_fb is not None and self.t >= self.pending_fb:
                return self.t, True
            if self.t >= limit:
                return self.t, False

    # edges

    def _compare(self):
        if self.reset_until is None and self.up and self.dn:
            lag = self.dn_since - self.up_since
            delivered = self.charge.up_amp * lag if lag > 0 else self.charge.dn_amp * lag
            self.current = (self.charge(lag) - delivered) / self.reset_s
            self.reset_until = self.t + self.reset_s
        elif self.reset_until is None and self.up:
            self.current = self.charge.up_amp
        elif self.reset_until is None and self.dn:
            self.current = -self.charge.dn_amp

    def ref_rise(self):
        self.ref_times.append(self.t)
        self.ref_phases.append(self.phase)
        self.vctrl_at_ref.append(self.nodes[2])
        if not self.cp_en:
            return
        if self.reset_until is not None or self.up:
            self.slips += 1
        else:
            self.up, self.up_since = True, self.t
        self._compare()

    def fb_rise(self):
        """The fb edge at self.t; returns whether the logic sees it (False while fb_clk is stopped)."""
        self.pending_fb = None
        if self.last_fb is not None:
            self.fb_high_s = FB_HIGH_SHARE * (self.t - self.last_fb)
        self.last_fb = self.t
        self.fb_times.append(self.t)
        if self.t < self.fb_stopped_until:
            self.intervals.append(self.last_ratio)
            return False
        self.seen_fb_times.append(self.t)
        self.fb_fall = self.t + self.fb_high_s
        if self.cp_en:
            if self.reset_until is not None or self.dn:
                self.slips += 1
            else:
                self.dn, self.dn_since = True, self.t
            self._compare()
        return True

    # readings

    def vctrl(self):
        return self.nodes[2]

    def ring_hz(self):
        return self.frequency(self.nodes[2], self.t)

    def preset(self, vctrl):
        self.nodes = [vctrl, vctrl, vctrl]


# figures

def cycle_frequencies(ref_times, ref_phases):
    """Ring frequency averaged over each reference cycle, in Hz."""
    return [(ref_phases[k + 1] - ref_phases[k]) / (ref_times[k + 1] - ref_times[k])
            for k in range(len(ref_times) - 1)]


def peak_over_target_pct(frequencies, target_hz):
    """Largest per-cycle frequency above the target, in percent (negative when it never reaches it)."""
    if not frequencies:
        raise PlantError("no reference cycles to judge")
    if not target_hz > 0:
        raise PlantError(f"target {target_hz} Hz is not a frequency")
    return 100.0 * (max(frequencies) / target_hz - 1.0)


def peak_phase_error(ref_times, fb_times, start_s, end_s):
    """Largest |fb edge j - reference edge j| from start_s to end_s, slips unwrapped.

    The first fb edge after start_s is paired with its nearest reference edge, and every later fb
    edge with the reference edge as many cycles on, so a slipped cycle shows as a period of error.
    """
    refs = [t for t in ref_times if t <= end_s]
    fbs = [t for t in fb_times if start_s <= t <= end_s]
    if not fbs or not refs:
        raise PlantError("no edges to pair")
    first = min(range(len(refs)), key=lambda k: abs(refs[k] - fbs[0]))
    worst = 0.0
    for j, edge in enumerate(fbs):
        if first + j >= len(refs):
            break
        worst = max(worst, abs(edge - refs[first + j]))
    return worst


def edges_between(times, start_s, end_s):
    """Edges at or after start_s and before end_s."""
    return sum(1 for t in times if start_s <= t < end_s)


def cycles_until(flags, start):
    """Reference cycles from `start` to the first cycle whose flag is set, None when none is."""
    for index in range(start, len(flags)):
        if flags[index]:
            return index - start
    return None
