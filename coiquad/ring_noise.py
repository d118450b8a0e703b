"""Phase noise of the free-running ring, estimated from its impulse sensitivity and simulated device noise."""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from coiquad import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
PHASES = ("p0", "p90", "p180", "p270")
SUPPLY = "xring.vcore"
NODES = len(PHASES)

# output spectrum, and the sweep of every noise run
FREQ_LOW, FREQ_HIGH, PER_DECADE = 1e3, 100e6, 10
SWEEP_HIGH = 10e9

# settling run
# The vco deck prints its stop to three digits, so both are chosen off each other's grid.
SETTLE_STEP = 24.7e-12
SETTLE_STOP = 30.3e-9
SETTLE_SAVED = 12e-9

# kicked run, in ring periods unless named otherwise
STEPS_PER_CYCLE = 200
OFF_GRID = 0.37
LEAD_IN = 0.3
REFERENCE = 2.1
AFTER_KICK = 0.55
WINDOW = 1.05
KICK_WIDTH = 10e-12
NODE_KICKS = 20
NODE_STEP = 13
SUPPLY_KICKS = 2
QUIET_EVERY = 8
NODE_CHARGE = 1e-15
SUPPLY_CHARGE = 0.25e-15
LINEARITY_TOLERANCE = 0.05

# noise runs
BIAS_POINTS = 32


class RingNoiseError(RuntimeError):
    pass


def frequencies():
    decades = math.log10(FREQ_HIGH / FREQ_LOW)
    return FREQ_LOW * 10.0 ** (np.arange(round(decades * PER_DECADE) + 1) / PER_DECADE)


# edges and impulse sensitivity

def edge_sets(time, waves):
    """Rising and falling mid-swing crossings of each ring node, p0 rising first."""
    sets = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.size == 0:
            raise measure.MeasureError("an empty waveform")
        level = 0.5 * (wave.max() + wave.min())
        sets += [measure.crossings(time, wave, level, "rise"), measure.crossings(time, wave, level, "fall")]
    return sets


def _cycle(value):
    return value - math.floor(value)


def schedule(plan, origin, period, start, gap):
    """Slot times for a plan of (target, phase, charge, repeat) entries.

    A kick (target 'node' or 'supply') lands at its phase, counted in periods from the p0 rising
    crossing at origin and taken modulo repeat, at least gap after the slot before it (or at
    start). A quiet slot (target None) follows its predecessor after gap.
    """
    times = []
    earliest = start
    for target, phase, _, repeat in plan:
        if target is None:
            time = earliest
        else:
            time = earliest + repeat * _cycle((phase - (earliest - origin) / period) / repeat) * period
        times.append(time)
        earliest = time + gap
    return times


def kick_shifts(edges, slots, reference, settle, window):
    """Phase shift in radians of every kick slot, against the run's own unkicked edges.

    edges holds the eight edge sets (p0 rising first); slots the slot times, with True for a
    quiet slot; reference the (start, stop) of a stretch without kicks. A slot's phase is the
    mean over the eight sets of their edges from settle to settle + window after it, each set
    taken against its own place in the reference. Averaging the eight sets cancels the slow
    offsets between rising and falling edges and between the two pairs that a kick leaves
    behind. The slow drift of the period, and its offset from the reference's, is read from
    the quiet slots and interpolated across the kicks between them by a monotone cubic. That
    drift is the ring still settling from its start and the change of time step, not an
    effect of the kicks (a run of the same slots without charge drifted alike), and at
    several parts in 10^4 of a period per period it is as large as a kick's shift within a
    few slots.

    Returns the period, the time of p0's rising crossing the phases count from, every slot's
    phase in periods and its shift (NaN for quiet slots).
    """
    sets = [np.asarray(edge, dtype=float) for edge in edges]
    if len(sets) != 2 * NODES:
        raise measure.MeasureError(f"{len(sets)} edge sets, not {2 * NODES}")
    for edge in sets:
        if edge.ndim != 1 or not np.all(np.isfinite(edge)) or np.any(np.diff(edge) <= 0):
            raise measure.MeasureError("an edge set that is not a rising list of times")
    times = [float(time) for time, _ in slots]
    if not times or any(not math.isfinite(time) for time in times) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("slot times must be finite and rising")
    start, stop = reference
    if not start < stop <= times[0]:
        raise measure.MeasureError("the reference must end before the first slot")

    # reference: one period, one intercept per set
    rows, targets = [], []
    for index, edge in enumerate(sets):
        inside = edge[(edge >= start) & (edge < stop)]
        if inside.size < 2:
            raise measure.MeasureError(f"edge set {index} has {inside.size} edges in the reference")
        for count, value in enumerate(inside):
            row = np.zeros(len(sets) + 1)
            row[index], row[-1] = 1.0, count
            rows.append(row)
            targets.append(value)
    solution = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)[0]
    intercepts, period = solution[:-1], solution[-1]
    if not period > 0:
        raise measure.MeasureError("no period in the reference")
    residuals = [edge - intercepts[index] - np.round((edge - intercepts[index]) / period) * period
                 for index, edge in enumerate(sets)]

    def place(low, high):
        phases, centres = [], []
        for index, edge in enumerate(sets):
            inside = (edge >= low) & (edge < high)
            if not np.any(inside):
                raise measure.MeasureError(f"edge set {index} has no edge between {low:.4e} and {high:.4e} s")
            phases.append(residuals[index][inside].mean())
            centres.append(edge[inside].mean())
        return float(np.mean(phases)), float(np.mean(centres))

    points = [place(start, stop)]
    for index, time in enumerate(times):
        low = time + settle * period
        high = low + window * period
        if index + 1 < len(times) and high > times[index + 1] - KICK_WIDTH / 2:
            raise measure.MeasureError(f"slot {index} is too short for its window")
        points.append(place(low, high))

    # drift from the quiet slots
    rates = []
    for index, (_, quiet) in enumerate(slots):
        if quiet:
            (before, then), (after, now) = points[index], points[index + 1]
            rates.append((0.5 * (then + now), (after - before) / (now - then)))
    if len(rates) < 2:
        raise measure.MeasureError(f"{len(rates)} quiet slots, too few to read the drift from")
    rate_times, rate_values = np.array(rates).T
    if len(rates) > 2:
        drift_rate = PchipInterpolator(rate_times, rate_values, extrapolate=True)
    else:
        drift_rate = lambda moment: np.interp(moment, rate_times, rate_values)  # noqa: E731

    shifts, phases = [], []
    for index, (time, quiet) in enumerate(slots):
        (before, then), (after, now) = points[index], points[index + 1]
        phases.append(_cycle((time - intercepts[0]) / period))
        if quiet:
            shifts.append(math.nan)
            continue
        drift = float(drift_rate(0.5 * (then + now))) * (now - then)
        shifts.append(-2 * math.pi * (after - before - drift) / period)
    return {"period": float(period), "origin": float(intercepts[0]), "phase": np.array(phases),
            "shift_rad": np.array(shifts), "drift": rate_values.tolist()}


def periodic_interp(x, points, values, period=1.0):
    """Linear interpolation of samples of a function with the given period."""
    points = np.asarray(points, dtype=float) % period
    values = np.asarray(values, dtype=float)
    if points.size < 2 or points.shape != values.shape or not np.all(np.isfinite(values)):
        raise measure.MeasureError("periodic interpolation needs at least two finite samples")
    order = np.argsort(points)
    points, values = points[order], values[order]
    points = np.concatenate([points[-1:] - period, points, points[:1] + period])
    values = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.asarray(x, dtype=float) % period, points, values)


def check_linearity(phases, shifts, phase, shift, factor=2.0):
    """Shift of a kick of factor times the charge over factor times the single kicks' shift at its phase.

    Raises when the two differ by more than LINEARITY_TOLERANCE, since the ISF is then not the
    small-signal one.
    """
    expected = factor * float(periodic_interp([phase], phases, shifts)[0])
    if not (math.isfinite(shift) and expected != 0):
        raise measure.MeasureError("no shift to compare the larger kick with")
    ratio = shift / expected
    if abs(ratio - 1) > LINEARITY_TOLERANCE:
        raise RingNoiseError(f"{factor:g} times the kick moved the phase {factor * ratio:.3f} times as far")
    return ratio


# combination

def combine(freq, gamma, white, flicker, qmax, nodes=NODES):
    """Phase noise S_phi(f) in rad^2/Hz from the ISF and the cyclostationary noise into one node.

    gamma[d] holds the effective impulse sensitivity that the noise of source d sees at each
    of the bias points, which are spread evenly over one cycle. white[d] and flicker[d] are
    its short-circuit noise current PSDs there (A^2/Hz, one row a bias point, one column a
    frequency). Following Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
    Oscillators" (IEEE Journal of Solid-State Circuits, 1998), in the sections on
    cyclostationary noise sources and on the upconversion of 1/f noise, each source enters
    through its effective ISF Gamma_d(x) alpha_d(x), where alpha_d^2 is its PSD at phase x over
    a reference level. White noise adds over the cycle through the mean square and flicker
    noise, being correlated from one cycle to the next, through the mean:

        S_phi(f) = nodes / (qmax^2 (2 pi f)^2)
                   * sum_d ( <Gamma_d^2 W_d(f)> + <Gamma_d sqrt(F_d(f))>^2 )

    with <> the mean over the cycle. The four ring nodes are alike, each with its own sources,
    so their shares add as powers (nodes = 4). A flicker PSD that falls as 1/f gives the
    1/f^3 region, and the corner is where the two parts are equal.
    """
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or not np.all(freq > 0):
        raise measure.MeasureError("frequencies must be a list of positive values")
    if not (math.isfinite(qmax) and qmax > 0):
        raise measure.MeasureError(f"qmax {qmax} C is not a charge")
    if not gamma or set(gamma) != set(white) or set(gamma) != set(flicker):
        raise measure.MeasureError("every source needs its ISF, white and flicker noise")
    scale = nodes / (qmax ** 2 * (2 * math.pi * freq) ** 2)
    white_part = np.zeros_like(freq)
    flicker_part = np.zeros_like(freq)
    for name in gamma:
        shape = np.asarray(gamma[name], dtype=float)
        level = np.asarray(white[name], dtype=float)
        flick = np.asarray(flicker[name], dtype=float)
        if shape.ndim != 1 or level.shape != (shape.size, freq.size) or flick.shape != level.shape:
            raise measure.MeasureError(f"source {name}: ISF and noise do not match the bias points and frequencies")
        if not (np.all(np.isfinite(shape)) and np.all(np.isfinite(level)) and np.all(np.isfinite(flick))):
            raise measure.MeasureError(f"source {name} holds a value that is not a number")
        if np.any(level < 0) or np.any(flick < 0):
            raise measure.MeasureError(f"source {name} has a negative noise PSD")
        white_part += np.mean(shape[:, None] ** 2 * level, axis=0)
        flicker_part += np.mean(shape[:, None] * np.sqrt(flick), axis=0) ** 2
    white_part *= scale
    flicker_part *= scale
    white_level = float(white_part[0] * freq[0] ** 2)
    flicker_level = float(flicker_part[0] * freq[0] ** 3)
    return {"psd": white_part + flicker_part, "psd_white": white_part, "psd_flicker": flicker_part,
            "white_level_rad2hz": white_level, "flicker_level_rad2hz2": flicker_level,
            "corner_hz": flicker_level / white_level if white_level > 0 else math.inf}


def effective_isf(gamma, white, flicker):
    """rms and dc of one effective ISF that stands for every source at the mean noise level.

    The white part of combine is then Gamma_rms^2 <W> and the flicker part Gamma_dc^2 <F>, with
    <W> and <F> the cycle's mean noise summed over the sources, at the lowest frequency.
    """
    mean_white = sum(np.mean(np.asarray(white[name])[:, 0]) for name in gamma)
    mean_flicker = sum(np.mean(np.asarray(flicker[name])[:, 0]) for name in gamma)
    square = sum(np.mean(np.asarray(gamma[name]) ** 2 * np.asarray(white[name])[:, 0]) for name in gamma)
    dc = sum(np.mean(np.asarray(gamma[name]) * np.sqrt(np.asarray(flicker[name])[:, 0])) ** 2 for name in gamma)
    return math.sqrt(square / mean_white), math.sqrt(dc / mean_flicker)


# netlist and noise data

def node_devices(netlist, node=PHASES[0]):
    """(instance, model, far terminal) of the ring's devices whose channel ends on node."""
    text = Path(netlist).read_text(errors="replace")
    found = re.search(r"^\s*\.subckt\s+ring\s.*?^\s*\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise RingNoiseError(f"{netlist} holds no subcircuit ring")
    devices = []
    for line in found.group(0).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        drain, _, source = (name.lower() for name in fields[1:4])
        if node not in (drain, source):
            continue
        far = source if drain == node else drain
        if far not in ("vcore", "vss"):
            raise RingNoiseError(f"{fields[0]} joins {node} to {far}, neither the core supply nor ground")
        devices.append((fields[0].lower(), fields[5].lower(), far))
    if not devices:
        raise RingNoiseError(f"no ring device drives {node}")
    return devices


def noise_vectors(devices):
    names = []
    for instance, model, _ in devices:
        base = f"onoise.m.xring.{instance}.m{model}"
        names += [base, base + ".1overf"]
    return names


def read_noise(path, devices, count):
    """White and flicker PSD of every device, the rest of the total and |Y|^2 of the node, per frequency."""
    names = ["frequency", "onoise_spectrum", "inoise_spectrum"] + noise_vectors(devices)
    table = ngspice.read_table(path, names)
    freq = table["frequency"]
    if freq.size != count or np.any(freq <= 0):
        raise RingNoiseError(f"{path}: {freq.size} frequencies, not {count}")
    for name in names[1:]:
        if np.any(table[name] < 0):
            raise RingNoiseError(f"{path}: {name} is negative")
    white, flicker = {}, {}
    rest = table["onoise_spectrum"].copy()
    for instance, model, _ in devices:
        base = f"onoise.m.xring.{instance}.m{model}"
        total, flick = table[base], table[base + ".1overf"]
        white[instance] = np.clip(total - flick, 0, None)
        flicker[instance] = flick
        rest -= total
    if np.any(table["inoise_spectrum"] <= 0):
        raise RingNoiseError(f"{path}: the node admittance is zero")
    return {"freq": freq, "white": white, "flicker": flicker, "rest": np.clip(rest, 0, None),
            "total": table["onoise_spectrum"], "admittance2": table["onoise_spectrum"] / table["inoise_spectrum"]}


def node_capacitance(freq, admittance2):
    """Capacitance from |Y|^2 = G^2 + (2 pi f C)^2 at the two highest frequencies."""
    omega = 2 * math.pi * np.asarray(freq[-2:], dtype=float)
    square = (admittance2[-1] - admittance2[-2]) / (omega[1] ** 2 - omega[0] ** 2)
    if not square > 0:
        raise RingNoiseError("the node admittance does not rise with frequency")
    return math.sqrt(square)


# decks
# Every deck here keeps ngspice's default sparse solver. KLU breaks .noise, and in the kicked run at
# 405 MHz it took a third more Newton iterations for the same time points (as many at 795 MHz).

def _vco():
    if str(ROOT / "benches") not in sys.path:
        sys.path.insert(0, str(ROOT / "benches"))
    import vco
    return vco


def _replace(text, pattern, new, what):
    found, count = re.subn(pattern, lambda _: new, text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise RingNoiseError(f"the vco deck has no {what}")
    return found


def _add_elements(text, lines):
    return _replace(text, r"^\.options method=trap", "\n".join(lines) + "\n.options method=trap", "options line")


def settle(header, netlist, workdir, vdd, code, vctrl, nodeset=None, middle=None):
    """Run the ring from the vco bench's kicked start until its buffers have re-biased.

    middle, in volts, kicks the ring about that level at once instead of finding it with a first
    run (see vco.kick_centre).

    Returns .ic lines for every node at the end, the period and the last p0 rising crossing
    counted from the end, the run's CPU seconds, and the core supply's mean over its last four
    periods.
    """
    vco = _vco()
    deck = vco.write_deck(Path(workdir) / "settle.sp", header, netlist, vdd, code, vctrl, step=SETTLE_STEP,
                          stop=SETTLE_STOP, save_from=SETTLE_STOP - SETTLE_SAVED,
                          nodeset=nodeset, middle=middle)
    data = deck.with_suffix(".data").name
    deck.write_text(_replace(deck.read_text(), r"^wrdata \S+ v\(p0\).*$", f"wrdata {data} all", "wrdata line"))
    before = vco.cpu_seconds()
    ngspice.run(deck)
    cost = vco.cpu_seconds() - before
    table = ngspice.read_table(deck.with_suffix(".data"), ["time", "p0", SUPPLY])
    time, wave = table["time"], table["p0"]
    rises = measure.crossings(time, wave, 0.5 * (wave.max() + wave.min()), "rise")
    if rises.size < 4:
        raise RingNoiseError(f"{deck.name}: the ring does not run ({rises.size} rising edges)")
    period = float(np.mean(np.diff(rises[-4:])))
    skip = {"vdd", "vss", "control"} | {f"bit{bit}" for bit in range(6)}
    lines = ngspice.nodesets(deck.with_suffix(".data"), skip).replace(".nodeset", ".ic")
    last = time >= rises[-5]
    span, level = time[last], table[SUPPLY][last]
    core = float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(span)) / (span[-1] - span[0]))
    return lines, period, float(rises[-1] - time[-1]), cost, core


def plan():
    """Slots of the kicked run: p0 kicks over one cycle with one of twice the charge, then core supply kicks.

    Each slot lasts a little over 1.6 periods, so the p0 kicks visit their phases in steps of
    NODE_STEP / NODE_KICKS of a cycle, which keeps the wait for the next phase short. The core
    supply is common to the four stages, so its ISF repeats every quarter period and its kicks
    cover one quarter. A quiet slot starts the run and follows every QUIET_EVERY kicks.
    """
    kicks = [("node", (index * NODE_STEP % NODE_KICKS) / NODE_KICKS, NODE_CHARGE, 1.0)
             for index in range(NODE_KICKS)]
    # The kick of twice the charge follows the first at once. Placed after the others, it landed 0.027 of
    # a cycle later than the first at ff, on the steep side of the peak, where the linear interpolation
    # between samples read 22% off.
    kicks.insert(1, ("node", 0.0, 2 * NODE_CHARGE, 1.0))
    kicks += [("supply", index / (NODES * SUPPLY_KICKS), SUPPLY_CHARGE, 1.0 / NODES) for index in range(SUPPLY_KICKS)]
    quiet = (None, 0.0, 0.0, 1.0)
    slots = [quiet]
    for index, kick in enumerate(kicks):
        slots.append(kick)
        if (index + 1) % QUIET_EVERY == 0:
            slots.append(quiet)
    if slots[-1][0] is not None:
        slots.append(quiet)
    return slots


def _pulse(kicks):
    points = ["0 0"]
    for time, charge in kicks:
        peak = 2 * charge / KICK_WIDTH
        points += [f"{time - KICK_WIDTH / 2:.7e} 0", f"{time:.7e} {peak:.6e}", f"{time + KICK_WIDTH / 2:.7e} 0"]
    return "pwl(" + " ".join(points) + ")"


def _printed_stop(needed):
    """The smallest stop at or after needed that reads the same at three digits."""
    stop = float(f"{needed:.3g}")
    if stop < needed:
        stop += 10.0 ** (math.floor(math.log10(needed)) - 2)
    return float(f"{stop:.3g}")


def kicked_run(header, netlist, workdir, vdd, code, vctrl, initial, period, origin, node=PHASES[0]):
    """One transient from the settled state with the kicks of plan() into node and the core supply.

    Returns the waveforms, the slots, their times and the run's CPU seconds.
    """
    vco = _vco()
    step = period / STEPS_PER_CYCLE
    slots = plan()
    # 1% on the gap covers the settling run's period being a little short
    gap = 1.01 * (AFTER_KICK + WINDOW) * period + KICK_WIDTH
    times = schedule(slots, origin, period, (LEAD_IN + REFERENCE) * period, gap)
    stop = _printed_stop(times[-1] + gap + OFF_GRID * step)
    deck = vco.write_deck(Path(workdir) / "kicked.sp", header, netlist, vdd, code, vctrl, start="latch0101",
                          step=step, stop=stop, save_from=0)
    text = _replace(deck.read_text(), r"^\.ic .*$", initial.rstrip("\n"), "initial condition")
    sources = []
    for target, into in (("node", node), ("supply", SUPPLY)):
        chosen = [(time, charge) for time, (kind, _, charge, _) in zip(times, slots) if kind == target]
        sources.append(f"Ikick_{target} vss {into} {_pulse(chosen)}")
    text = _add_elements(text, ["* charge kicks"] + sources)
    data = deck.with_suffix(".data").name
    saved = " ".join(f"v({node})" for node in PHASES + (SUPPLY,))
    text = _replace(text, r"^wrdata \S+ v\(p0\).*$", f"wrdata {data} {saved}", "wrdata line")
    deck.write_text(text)
    (Path(workdir) / "kicks.json").write_text(json.dumps({"slots": slots, "times": times, "period": period}))
    before = vco.cpu_seconds()
    ngspice.run(deck)
    cost = vco.cpu_seconds() - before
    names = ["time"] + [f"v({node})" for node in PHASES + (SUPPLY,)]
    table = ngspice.read_table(deck.with_suffix(".data"), names)
    return table, slots, times, cost


def noise_run(header, netlist, workdir, vdd, code, vctrl, points, devices, guess):
    """.noise of the current into p0 at each bias point, the ring nodes and core supply held there."""
    vco = _vco()
    deck = vco.write_deck(Path(workdir) / "noise.sp", header, netlist, vdd, code, vctrl, start="latch0101")
    text = _replace(deck.read_text(), r"^\.ic .*$", guess.rstrip("\n"), "initial condition")
    first = points[0]
    holds = [f"Vhold_{node} {node} vss dc {first[node]:.6f}" + (" ac 1" if node == PHASES[0] else "")
             for node in PHASES]
    holds += [f"Vhold_supply {SUPPLY} vss dc {first[SUPPLY]:.6f}", "Hcopy copy vss Vhold_p0 1"]
    text = _add_elements(text, ["* ring held at one bias point, its p0 current copied to a voltage"] + holds)
    decades = round(math.log10(SWEEP_HIGH / FREQ_LOW))
    vectors = " ".join(["onoise_spectrum", "inoise_spectrum"] + noise_vectors(devices))
    # The summary count (1) makes ngspice keep each device's own spectra.
    lines = ["set sqrnoise"]
    for index, point in enumerate(points):
        lines += [f"alter vhold_{node} dc = {point[node]:.6f}" for node in PHASES]
        lines += [f"alter vhold_supply dc = {point[SUPPLY]:.6f}",
                  f"noise v(copy) Vhold_p0 dec {PER_DECADE} {FREQ_LOW:g} {SWEEP_HIGH:g} 1",
                  "setplot noise1", f"wrdata noise_{index}.data {vectors}", "destroy all"]
    text = _replace(text, r"^tran .*\nwrdata .*$", "\n".join(lines), "transient analysis")
    deck.write_text(text)
    before = vco.cpu_seconds()
    ngspice.run(deck)
    cost = vco.cpu_seconds() - before
    count = round(decades * PER_DECADE) + 1
    return [read_noise(Path(workdir) / f"noise_{index}.data", devices, count) for index in range(len(points))], cost


def phase_noise(header, netlist, workdir, vdd, band_code, vctrl, nodeset=None, middle=None):
    """S_phi(f) of the free-running ring at one band code and vctrl, with the vco bench's buffers as load.

    The estimate comes from simulated sensitivities and device noise (ngspice's devices are
    silent in transient). A settling run from the vco bench's kicked start is followed by one
    transient of small charge kicks into p0 and into the core supply, which gives the ISF,
    and by .noise at BIAS_POINTS points of one unkicked cycle. A device whose channel joins p0
    to the core supply moves its noise charge out of the supply and into p0, so it sees the
    difference of the two ISFs. The four ring nodes are alike and shifted by quarter periods,
    so p0 stands for each of them (see combine). What the listed devices leave of the node's
    noise (a few parts in 10^7, through the buffer's coupling capacitor) is added as white
    noise through the node's ISF.

    qmax is p0's swing times its capacitance, read from the .noise gain at the two highest
    frequencies and averaged over the bias points. S_phi does not depend on it, since the
    kicks give Gamma / qmax, and it only scales the ISF figures returned. middle is as for settle.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    devices = node_devices(netlist)

    # settle, then kick
    initial, period, last_rise, settle_cost, core = settle(header, netlist, workdir, vdd, band_code, vctrl,
                                                           nodeset, middle)
    table, slots, times, kicked_cost = kicked_run(header, netlist, workdir, vdd, band_code, vctrl, initial,
                                                  period, last_rise)
    time = table["time"]
    waves = [table[f"v({node})"] for node in PHASES]
    quiet = [(slot_time, kind is None) for slot_time, (kind, _, _, _) in zip(times, slots)]
    found = kick_shifts(edge_sets(time, waves), quiet, (LEAD_IN * period, (LEAD_IN + REFERENCE) * period),
                        AFTER_KICK, WINDOW)
    period = found["period"]

    # ISF samples in rad/C
    single = [index for index, (kind, _, charge, _) in enumerate(slots) if kind == "node" and charge == NODE_CHARGE]
    double = [index for index, (kind, _, charge, _) in enumerate(slots) if kind == "node" and charge > NODE_CHARGE]
    supply = [index for index, (kind, _, _, _) in enumerate(slots) if kind == "supply"]
    node_phase = found["phase"][single]
    node_gain = found["shift_rad"][single] / NODE_CHARGE
    supply_phase = found["phase"][supply]
    supply_gain = found["shift_rad"][supply] / SUPPLY_CHARGE
    linearity = check_linearity(node_phase, node_gain * NODE_CHARGE, found["phase"][double][0],
                                found["shift_rad"][double][0])

    # bias points over the first reference cycle
    bias_phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    bias_time = found["origin"] + bias_phase * period
    points = [{node: float(np.interp(moment, time, table[f"v({node})"])) for node in PHASES + (SUPPLY,)}
              for moment in bias_time]
    reference = (time >= found["origin"]) & (time < found["origin"] + period)
    swing = float(np.ptp(table["v(p0)"][reference]))
    held = {f".ic v({node})=" for node in PHASES + (SUPPLY,)}
    guess = "".join(line.replace(".ic", ".nodeset", 1) + "\n" for line in initial.splitlines()
                    if not any(line.startswith(prefix) for prefix in held))
    spectra, noise_cost = noise_run(header, netlist, workdir, vdd, band_code, vctrl, points, devices, guess)

    # combine
    freq = frequencies()
    columns = len(freq)
    if not np.allclose(spectra[0]["freq"][:columns], freq, rtol=1e-6):
        raise RingNoiseError("the noise sweep does not start on the output frequencies")
    capacitance = np.array([node_capacitance(spectrum["freq"], spectrum["admittance2"]) for spectrum in spectra])
    qmax = float(np.mean(capacitance) * swing)
    node_isf = periodic_interp(bias_phase, node_phase, node_gain) * qmax
    supply_isf = periodic_interp(bias_phase, supply_phase, supply_gain, period=1.0 / NODES) * qmax
    gamma, white, flicker = {}, {}, {}
    for instance, _, far in devices:
        gamma[instance] = node_isf - supply_isf if far == "vcore" else node_isf
        white[instance] = np.array([spectrum["white"][instance][:columns] for spectrum in spectra])
        flicker[instance] = np.array([spectrum["flicker"][instance][:columns] for spectrum in spectra])
    gamma["rest"] = node_isf
    white["rest"] = np.array([spectrum["rest"][:columns] for spectrum in spectra])
    flicker["rest"] = np.zeros_like(white["rest"])
    parts = combine(freq, gamma, white, flicker, qmax)
    isf_rms, isf_dc = effective_isf(gamma, white, flicker)
    total = np.array([spectrum["total"][:columns] for spectrum in spectra])
    megahertz = int(np.argmin(np.abs(freq - 1e6)))
    shares = {name: float(combine(freq, {name: gamma[name]}, {name: white[name]}, {name: flicker[name]},
                                  qmax)["psd"][megahertz] / parts["psd"][megahertz]) for name in gamma}

    return {
        "kind": "vco_phase", "freq_hz": freq.tolist(), "psd": parts["psd"].tolist(), "carrier_hz": 1.0 / period,
        "isf_rms": isf_rms, "isf_dc": isf_dc, "qmax_c": qmax,
        "psd_white": parts["psd_white"].tolist(), "psd_flicker": parts["psd_flicker"].tolist(),
        "white_level_rad2hz": parts["white_level_rad2hz"], "flicker_level_rad2hz2": parts["flicker_level_rad2hz2"],
        "corner_hz": parts["corner_hz"],
        "isf_phase": node_phase.tolist(), "isf_node": (node_gain * qmax).tolist(),
        "isf_supply_phase": supply_phase.tolist(), "isf_supply": (supply_gain * qmax).tolist(),
        "node_isf_rms": float(np.sqrt(np.mean(node_isf ** 2))), "node_isf_dc": float(np.mean(node_isf)),
        "supply_isf_dc": float(np.mean(supply_isf)),
        "node_capacitance_f": float(np.mean(capacitance)), "swing_v": swing, "linearity": linearity,
        "rest_share": float(np.mean(white["rest"]) / np.mean(total)),
        "source_share_1mhz": shares, "drift": found["drift"], "band": band_code, "vctrl_v": vctrl,
        "core_v": core, "cpu_s": {"settle": settle_cost, "kicked": kicked_cost, "noise": noise_cost,
                  "total": settle_cost + kicked_cost + noise_cost},
    }
