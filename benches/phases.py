#!/usr/bin/env python3
"""phases bench: quadrature and duty of the four outputs at 800, 600 and 400 MHz in one transient, one mismatch sample a run."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import vco  # noqa: E402
from coiquad import bands, measure, ngspice, phases  # noqa: E402
from coiquad.meter import Meter  # noqa: E402

NAMES = ("0", "90", "180", "270")
TARGETS_HZ = (800e6, 600e6, 400e6)

# Each frequency is measured in a transient of its own, run in the order of TARGETS_HZ, over
# MEASURED_CYCLES after START_TIME. The duty regulators settle with a time constant near 170 ns, too
# slow to wait for, so every transient starts with them at their settled levels instead. vadj
# settles where the output's mean voltage meets the regulator's balance, the avg level at which vadj
# stands still. One sample at tt settled BALANCE_DROP under the avg of its operating point, and vadj
# there moved at REGULATOR_RATE times the avg's distance from its balance.
# PROBE_RUNS short transients at each frequency find that vadj, the first by a step of NOMINAL_SLOPE
# (the output's mean voltage per volt of vadj, plus the gain's share) and the next by the secant
# through the last two. The two halves of the measured window are compared, and a frequency whose
# figures or vadj still move fails the bench.
#
# The step is 1/STEPS_PER_CYCLE of the 800 MHz period throughout: at 1/32 of the 600 MHz period
# the settled gaps at 600 MHz moved by up to 0.8 degrees.
START_TIME = 10e-9
PROBE_CYCLES = 4
PROBE_RUNS = (2, 1, 1)
MEASURED_CYCLES = 12
STEPS_PER_CYCLE = 32
NOMINAL_SLOPE = 0.67
REGULATOR_RATE = 0.028e9
BALANCE_DROP = 0.0135

# The first probe starts from the operating point. Its ring nodes start KICK either side of the
# middle of their running swing, which the plan's two probe decks measure at code PROBE_CODE and
# interpolate by head current. Each buffer's gate starts KICK from its running mean the same way,
# so every coupling capacitor holds its running charge. vadj starts VADJ_RISES above the operating
# point, the mean of where the four of one sample at tt settled at each frequency, and the gate
# follows by GATE_SHARE of that rise, the share that Rself and Radj give it. Later, each gate starts
# at that share of vadj plus the rest of its first stage's mean over the last window. Each later
# frequency starts from the settled levels of the one before, moved by the difference of the rises.
KICK = 0.05
KICK_SIGNS = "--++"
VADJ_RISES = (0.171, 0.182, 0.183)
GATE_SHARE = 0.8

# code of the two measured points of the frequency plan, and the head unit's drop in the running ring
PROBE_CODE = 32
HEAD_DROP = 0.55

# guesses that size the two measured decks; each holds up to 1.25 times its guess, and a deck
# whose step proves too coarse is run again
PROBE_GUESS_HZ = (400e6, 950e6)

CELLS = ("bias", "v2i", "ring", "outbuf", "dutyreg", "tspc23", "retime")


class BenchError(RuntimeError):
    pass


def header_text(path):
    text = Path(path).read_text(errors="replace")
    if not text.strip():
        raise BenchError(f"{path} is empty")
    return text


def last_value(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BenchError(f"the header sets no {what}")
    return found[-1]


def sample(text, seed_variable):
    """(mismatch on, seed) of the header, checked against SIGNOFF_SEED.

    A run with a seed must have the kit's mismatch switched on and that seed in its options,
    and a run without one must have it off.
    """
    switch = float(last_value(text, r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*([0-9.eE+-]+)", "MC_MM_SWITCH"))
    seed = int(last_value(text, r"^\s*\.option\b.*\bseed\s*=\s*(\d+)", "seed"))
    mismatch = switch != 0
    if seed_variable:
        if not mismatch:
            raise BenchError(f"SIGNOFF_SEED is {seed_variable} but the header has mismatch off")
        if int(seed_variable) != seed:
            raise BenchError(f"SIGNOFF_SEED is {seed_variable} but the header's seed is {seed}")
    elif mismatch:
        raise BenchError("the header has mismatch on but SIGNOFF_SEED is not set")
    return mismatch, seed


def nominal_header(header, workdir):
    """A copy of the header with the kit's mismatch switched off; the last .param wins."""
    path = Path(workdir) / "nominal_header.spice"
    path.write_text(header_text(header) + "\n.param MC_MM_SWITCH=0\n")
    return path


# frequency plan

def head_current(header, netlist, workdir, vdd, window, points=15):
    """Current of one head unit against vctrl over the window, from a DC sweep.

    A copy of the ring's head unit on v2i's pbias has its drain held HEAD_DROP under vdd, as
    the running ring holds it.
    """
    low, high = window
    step = (high - low) / (points - 1)
    deck = Path(workdir) / "head_current.sp"
    data = deck.with_suffix(".data")
    deck.write_text(f"""* phases: head unit current against vctrl
.include {header}
.include {netlist}
Vground vss 0 0
Vsupply vdd vss {vdd}
Vcontrol vctrl vss {low:.5f}
Vdrain drain vss {vdd - HEAD_DROP:.4f}
Xbias vdd vss vref_lo vref_hi nbias pcp ncp bias
Xv2i vctrl nbias pbias vdd vss v2i
Xhead drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_pbias pbias vss 15f
.control
set num_threads=1
dc Vcontrol {low:.6f} {high + step / 2:.6f} {step:.6f}
let head = i(Vdrain)
set wr_singlescale
set wr_vecnames
wrdata {data.name} head
quit 0
.endc
.end
""")
    ngspice.run(deck)
    values = np.loadtxt(data, skiprows=1, ndmin=2)
    if values.shape[0] < points or values.shape[1] != 2:
        raise BenchError(f"{data.name}: {values.shape[0]} rows of {values.shape[1]} columns, not {points} of 2")
    volts, current = values[:, 0], values[:, 1]
    if not (np.all(np.isfinite(current)) and np.all(np.diff(current) > 0)):
        raise BenchError("the head current does not rise with vctrl over the window")
    return volts, current


class Plan:
    """Ring frequency against band code and vctrl, predicted from the head current.

    The ring runs at a frequency set by its head current, code times the unit current at vctrl.
    Two measured points of the loaded ring give that relation as a power law (the ring's vcore
    rises with its current). At tt it put the chosen bands' ends within 0.5% of the vco bench's
    measured ones.
    """

    def __init__(self, volts, current, measured):
        self.volts, self.unit = np.asarray(volts), np.asarray(current)
        (code_a, volts_a, freq_a), (code_b, volts_b, freq_b) = measured
        head_a, head_b = self.head(code_a, volts_a), self.head(code_b, volts_b)
        self.exponent = math.log(freq_b / freq_a) / math.log(head_b / head_a)
        self.anchor = (head_a, freq_a)

    def head(self, code, vctrl):
        return code * float(np.interp(vctrl, self.volts, self.unit))

    def __call__(self, code, vctrl):
        head_a, freq_a = self.anchor
        return freq_a * (self.head(code, vctrl) / head_a) ** self.exponent

    def vctrl_for(self, code, target):
        """vctrl at which code runs at target, by bisection on the predicted curve."""
        low, high = float(self.volts[0]), float(self.volts[-1])
        if not self(code, low) <= target <= self(code, high):
            raise BenchError(f"code {code} does not hold {target / 1e6:.0f} MHz in the window")
        for _ in range(40):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if self(code, middle) < target else (low, middle)
        return 0.5 * (low + high)


def running_middle(workdir, name):
    """Mean of the four ring nodes in a probe deck's kick run, from its log."""
    log = Path(workdir) / f"{name}.log"
    if not log.is_file():
        raise BenchError(f"no log {log}")
    means = ngspice.measures(log.read_text(errors="replace"), [f"mean_p{phase}" for phase in NAMES])
    return sum(means.values()) / len(means)


def plan(header, netlist, workdir, vdd, pool):
    """Window, chosen bands, and (code, vctrl, predicted Hz, ring middle) for each target frequency."""
    window = vco.window(header, netlist, workdir)
    volts, current = head_current(header, netlist, workdir, vdd, window)
    guess = vco.operating_point(header, netlist, workdir, vdd, sum(window) / 2, vco.corner_temp(header))
    points = [(PROBE_CODE, window[0], PROBE_GUESS_HZ[0]), (PROBE_CODE, window[1], PROBE_GUESS_HZ[1])]
    names = [f"probe_{index}" for index in range(len(points))]
    found = list(pool.map(lambda point, name: vco.frequency(header, netlist, workdir, vdd, *point[:2], name=name,
                                                            nodeset=guess, expected=point[2]), points, names))
    middles = [running_middle(workdir, name) for name in names]
    predicted = Plan(volts, current, [(code, vctrl, freq) for (code, vctrl, _), freq in zip(points, found)])
    heads = [predicted.head(code, vctrl) for code, vctrl, _ in points]

    def table(pairs):
        return [predicted(code, window[0] if end == "low" else window[1]) for code, end in pairs]

    chosen = bands.search(table)
    steps = []
    for target in TARGETS_HZ:
        band = chosen[bands.choose(target, chosen)]
        vctrl = predicted.vctrl_for(band.code, target)
        middle = float(np.interp(predicted.head(band.code, vctrl), heads, middles))
        steps.append((band.code, vctrl, predicted(band.code, vctrl), middle))
    return window, chosen, steps, found


# transient deck

def schedule(steps):
    """Step, probe and measured transients of each frequency, times from each transient's start.

    A probe's window opens at START_TIME and closes PROBE_CYCLES rising edges later, phase by phase.
    """
    step = 1.0 / (STEPS_PER_CYCLE * steps[0][2])
    parts = []
    for (_, _, freq, _), probes in zip(steps, PROBE_RUNS):
        period = 1.0 / freq
        settle = math.ceil(START_TIME / period)
        end = (settle + MEASURED_CYCLES + 1) * period
        last = (end - (MEASURED_CYCLES + 0.5) * period, end - 0.5 * period)
        middle = 0.5 * (last[0] + last[1])
        probe = {"step": step, "open": START_TIME, "stop": START_TIME + (PROBE_CYCLES + 2) * period + 0.37 * step}
        parts.append({"step": step, "stop": end + 0.37 * step, "last": last, "first_half": (last[0], middle),
                      "second_half": (middle, last[1]), "end": end, "probes": [probe] * probes})
    return parts


def oscillator():
    lines = ["* oscillator",
             "Xbias vdd vss vref_lo vref_hi nbias pcp ncp bias",
             "Xv2i vctrl nbias pbias vdd vss v2i",
             "Xring pbias b0 b1 b2 b3 b4 b5 p0 p90 p180 p270 vdd vss ring", "",
             "* buffers and regulators"]
    for name in NAMES:
        lines.append(f"Xbuffer{name} p{name} clk{name} tap{name} vadj{name} vdd vss outbuf")
        lines.append(f"Xregulator{name} clk{name} vadj{name} nbias vdd vss dutyreg")
    lines += ["", "* divider clock load on every tap, as on phase 0"]
    for name in NAMES:
        lines.append(f"Xcell{name} tap{name} cell_q{name} vdd cell_mod{name} vss vdd vdd vss tspc23 $ first divider cell, dividing by 2")
        lines.append(f"Xregister{name} vss tap{name} register_q{name} vdd vss retime $ the divider's mod1 register")
        lines.append(f"Xretime{name} vss tap{name} retime_q{name} vdd vss retime $ retime")
    lines += ["", "* output loads"]
    lines += [f"Cout{name} clk{name} vss 57f $ clkbuf_16 input, 7.4 fF in the kit's library, and 50 fF of clock net"
              for name in NAMES]
    lines += ["", "* wire loads of the oscillator", "Cw_pbias pbias vss 15f $ 150 um along the head-source array"]
    lines += [f"Cw_p{name} p{name} vss 3f $ 30 um from the ring to its buffer" for name in NAMES]
    lines += [f"Cw_tap{name} tap{name} vss 5f $ 50 um to the divider or its dummy" for name in NAMES]
    return "\n".join(lines)


WRITTEN = ([f"v(p{name})" for name in NAMES] + [f"v(xbuffer{name}.gate)" for name in NAMES]
          + [f"v(xbuffer{name}.a)" for name in NAMES] + [f"v(clk{name})" for name in NAMES]
          + [f"v(vadj{name})" for name in NAMES])
SAVED = WRITTEN + [f"v(xregulator{name}.avg)" for name in NAMES]


def deck(path, header, netlist, vdd, steps, initial, analysis, nodeset=None, solver="klu"):
    """The oscillator deck, with vctrl and the band code set by parameters, first frequency's by default."""
    code, vctrl = steps[0][:2]
    defaults = [f"vctrl_level={vctrl:.6g}"] + [f"bit{bit}_level={vdd if code >> bit & 1 else 0:g}" for bit in range(6)]
    lines = [f"* phases: bands {', '.join(str(step[0]) for step in steps)}", f".include {header}", f".include {netlist}",
             "", "* supplies", "Vground vss 0 0", f"Vsupply vdd vss {vdd}", "",
             "* control voltage and band code, set for each frequency",
             f".param {' '.join(defaults)}",
             "Vcontrol control vss {vctrl_level}",
             "Rcontrol control vctrl 1k", "Cw_vctrl vctrl vss 5f $ about 50 um from the loop filter"]
    for bit in range(6):
        lines.append(f"Vbit{bit} bit{bit} vss {{bit{bit}_level}}")
        lines.append(f"Rbit{bit} bit{bit} b{bit} 1k")
    if nodeset:
        initial += f"\n.include {nodeset}"
    lines += ["", oscillator(), "", initial, "", f".options method=trap {solver}".rstrip(), ".control", "set num_threads=1",
              "optran 1 1 1 50p 150n 0", analysis, "quit 0", ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def initial_conditions():
    ring = " ".join(f"v(p{name})={{kick_middle{sign}{KICK}}}" for name, sign in zip(NAMES, KICK_SIGNS))
    buffers = " ".join(f"v(xbuffer{name}.gate)={{gate_start{name}}} v(vadj{name})={{vadj_start{name}}} "
                       f"v(xregulator{name}.avg)={{avg_start{name}}}" for name in NAMES)
    defaults = " ".join(f"gate_start{name}=0.9 vadj_start{name}=0.9 avg_start{name}=0.9" for name in NAMES)
    return f".param kick_middle=0.6 {defaults}\n.ic {ring}\n.ic {buffers}"


def data_name(target):
    return f"phases_{target / 1e6:.0f}.data"


def preset(vdd, part):
    """Control lines that set the four regulators' start from the variables vadj, gate and balance."""
    lines = []
    for name, sign in zip(NAMES, KICK_SIGNS):
        lines += [f"alterparam vadj_start{name} = $vadj{name}", f"let level = $gate{name} {sign} {KICK}",
                  f"alterparam gate_start{name} = $&level",
                  f"alterparam avg_start{name} = $balance{name}"]
    return lines + ["reset", f"save {' '.join(SAVED)}", f"tran {part['step']:.4g} {part['stop']:.6g} 0 {part['step']:.4g}"]


def gate_level(vadj, first):
    """A buffer gate's running mean, which Radj and Rself set from vadj and the first stage's mean."""
    return f"{GATE_SHARE} * {vadj} + {1 - GATE_SHARE:.4g} * {first}"


def keep(name, expression):
    """Control lines that keep an expression in a variable, which outlives the transient's plot."""
    return [f"let level = {expression}", f'set {name} = "$&level"']


def check(names, what):
    lengths = " and ".join(f"length({name}) > 0" for name in names)
    return [f"if ( {lengths} )", "else", f"  echo FAIL: {what}", "  quit 1", "end"]


def probe_lines(vdd, tag, probe, first):
    """Measures of one probe and the next vadj, gate and balance of every phase.

    Each phase's output mean and its regulator's avg are averaged over its own whole cycles, and vadj
    over each half of them. A regulator balances where its vadj stands still, so its balance is the
    avg's mean plus vadj's rate over REGULATOR_RATE. The error is the output's mean less that
    balance. The first probe steps vadj by NOMINAL_SLOPE, and a later one by the secant through this
    probe and the one before, its slope held within a factor of two of NOMINAL_SLOPE.
    """
    lines, names = [], []
    for name in NAMES:
        edge = f"v(clk{name})={vdd / 2:g}"
        opened, closed = f"{tag}_open{name}", f"{tag}_close{name}"
        window = f"from=$&{opened} to=$&{closed}"
        lines += [f"meas tran {opened} when {edge} rise=1 td={probe['open']:.6g}",
                  f"meas tran {closed} when {edge} rise={PROBE_CYCLES + 1} td={probe['open']:.6g}",
                  f"let {tag}_middle{name} = ({opened} + {closed}) / 2",
                  f"meas tran {tag}_mean{name} avg v(clk{name}) {window}",
                  f"meas tran {tag}_avg{name} avg v(xregulator{name}.avg) {window}",
                  f"meas tran {tag}_early{name} avg v(vadj{name}) from=$&{opened} to=$&{tag}_middle{name}",
                  f"meas tran {tag}_late{name} avg v(vadj{name}) from=$&{tag}_middle{name} to=$&{closed}",
                  f"meas tran {tag}_first{name} avg v(xbuffer{name}.a) {window}"]
        names += [f"{tag}_{kind}{name}" for kind in ("open", "close", "mean", "avg", "early", "late", "first")]
    lines += check(names, f"no output means in probe {tag}")
    for name in NAMES:
        opened, closed = f"{tag}_open{name}", f"{tag}_close{name}"
        early, late = f"{tag}_early{name}", f"{tag}_late{name}"
        lines += [f"let vadj = ({early} + {late}) / 2",
                  f"let rate = 2 * ({late} - {early}) / ({closed} - {opened})"]
        lines += keep(f"balance{name}", f"{tag}_avg{name} + rate / {REGULATOR_RATE:g}")
        lines += [f"let error = {tag}_mean{name} - $balance{name}", f"let slope = {NOMINAL_SLOPE}"]
        if not first:
            lines += [f"let moved = vadj - $last_vadj{name}", "if ( abs(moved) > 1e-3 )",
                      f"  let slope = (error - ($last_error{name})) / moved", "end",
                      f"if ( slope < {NOMINAL_SLOPE / 2} )", f"  let slope = {NOMINAL_SLOPE / 2}", "end",
                      f"if ( slope > {NOMINAL_SLOPE * 2} )", f"  let slope = {NOMINAL_SLOPE * 2}", "end"]
        lines += keep(f"step{name}", "(0 - error) / slope")
        lines += keep(f"vadj{name}", f"vadj + ($step{name})")
        lines += keep(f"gate{name}", gate_level(f"$vadj{name}", f"{tag}_first{name}"))
        lines += keep(f"last_vadj{name}", "vadj") + keep(f"last_error{name}", "error")
        lines.append(f'echo "{tag}_step{name} = $step{name}"')
    return lines


def control(vdd, steps, parts):
    """The run's control lines: the operating point, then probes and one measured transient a frequency.

    Starts are set by parameters, which take effect at a reset, and carried from one transient to
    the next in variables.
    """
    lines = ["op", "* balance and first start from the operating point"]
    for name in NAMES:
        lines += keep(f"balance{name}", f"v(xregulator{name}.avg) - {BALANCE_DROP}")
        lines += keep(f"vadj{name}", f"v(vadj{name}) + {VADJ_RISES[0]}")
        lines += keep(f"gate{name}", f"v(xbuffer{name}.gate) + {GATE_SHARE * VADJ_RISES[0]:.4g}")
    for index, (target, part) in enumerate(zip(TARGETS_HZ, parts)):
        code, vctrl, _, middle = steps[index]
        label = f"{target / 1e6:.0f}"
        lines += [f"* {label} MHz", f"alterparam vctrl_level = {vctrl:.6g}"]
        lines += [f"alterparam bit{bit}_level = {vdd if code >> bit & 1 else 0:g}" for bit in range(6)]
        lines.append(f"alterparam kick_middle = {middle:.4f}")
        for number, probe in enumerate(part["probes"]):
            lines += [f"* probe {number + 1} at {label} MHz"] + preset(vdd, probe)
            lines += probe_lines(vdd, f"probe{label}_{number + 1}", probe, number == 0)
        lines += [f"* measured at {label} MHz"] + preset(vdd, part)
        lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                  f"wrdata {data_name(target)} {' '.join(WRITTEN)}"]
        if index + 1 == len(TARGETS_HZ):
            break
        start, stop = part["last"]
        rise = VADJ_RISES[index + 1] - VADJ_RISES[index]
        names = []
        for name in NAMES:
            lines += [f"meas tran vadj_end{name} avg v(vadj{name}) from={start:.6g} to={stop:.6g}",
                      f"meas tran first_end{name} avg v(xbuffer{name}.a) from={start:.6g} to={stop:.6g}"]
            names += [f"vadj_end{name}", f"first_end{name}"]
        lines += check(names, f"no regulator levels at the end of {label} MHz")
        for name in NAMES:
            lines += keep(f"vadj{name}", f"vadj_end{name} + {rise:.4g}")
            lines += keep(f"gate{name}", gate_level(f"$vadj{name}", f"first_end{name}"))
    return "\n".join(lines)


def nominal_operating_point(header, netlist, workdir, vdd, steps, temp):
    """.nodeset lines from the run's deck with nominal devices, solved at 27 C and followed to temp.

    With mismatch, the operating point from scratch can fail gmin and source stepping, and these
    guesses let it converge at once. The ring nodes and vadj are left out, since the run sets them.
    This deck keeps ngspice's own sparse solver: with KLU its gmin and source stepping failed at tt
    and it fell back to a transient operating point of 120 CPU s.
    """
    data = "nominal_op.data"
    path = deck(Path(workdir) / "nominal_op.sp", header, netlist, vdd, steps, "",
                f"{vco.temperature_sweep(temp)}\nset wr_singlescale\nset wr_vecnames\nwrdata {data} all",
                solver="")
    ngspice.run(path)
    skip = {"vdd", "vss", "control", "vctrl", "temp-sweep"} | {f"p{name}" for name in NAMES}
    skip |= {f"vadj{name}" for name in NAMES} | {f"bit{bit}" for bit in range(6)} | {f"b{bit}" for bit in range(6)}
    lines = ngspice.nodesets(Path(workdir) / data, skip)
    guesses = Path(workdir) / "nominal_op.inc"
    guesses.write_text("* operating point with nominal devices, written by benches/phases.py\n" + lines)
    return guesses


# measurement

def least_cycles(window):
    """Whole cycles that a window of predicted periods must hold.

    Mismatch moves a sample's ring up to about 4% from the nominal ring's plan, and a cycle cut
    by either end of the window is not counted, so a window may hold three cycles less than its count.
    """
    return MEASURED_CYCLES // 2 - 3 if window != "last" else MEASURED_CYCLES - 3


def measure_part(table, part, vdd, window):
    time = table["time"]
    start, stop = part[window]
    rises, falls, middles, duties = [], [], {"ring": [], "gate": [], "first": [], "out": []}, []
    out_edges = []
    for name in NAMES:
        rise, fall = phases.window_edges(time, table[f"v(clk{name})"], vdd / 2, start, stop)
        out_edges.append((rise, fall))
        rises.append(rise)
        duties.append(phases.duty(rise, fall))
    period = (rises[0][-1] - rises[0][0]) / (rises[0].size - 1)
    gaps = phases.mean_gaps_deg(rises, least_cycles=least_cycles(window))
    for name, (rise, fall) in zip(NAMES, out_edges):
        middles["out"].append(phases.pulse_phase_deg(rise, fall, period))
        for level, probe, inverted in (("ring", f"v(p{name})", False), ("gate", f"v(xbuffer{name}.gate)", False),
                                       ("first", f"v(xbuffer{name}.a)", True)):
            inside = (time >= start) & (time <= stop)
            wave = table[probe]
            middle = 0.5 * (wave[inside].max() + wave[inside].min())
            edges = phases.window_edges(time, wave, middle, start, stop)
            middles[level].append(phases.pulse_phase_deg(*edges, period, inverted=inverted))
    shares = phases.stage_shares_deg(middles, duties)
    vadj = [phases.window_mean(time, table[f"v(vadj{name})"], start, stop) for name in NAMES]
    return {"gaps": gaps, "duties": np.array(duties), "period": period, "shares": shares, "vadj": vadj}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2, 3))
    options = parser.parse_args()

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"phases: environment variable {missing} is not set", file=sys.stderr)
        return 2
    workdir.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER") or Path(header).stem
    meter = Meter("phases", corner)
    errors = (BenchError, bands.BandError, ngspice.SimulationError, measure.MeasureError, phases.PhasesError,
              vco.BenchError)
    try:
        text = header_text(header)
        mismatch, seed = sample(text, os.environ.get("SIGNOFF_SEED", ""))
        present = vco.cells(netlist)
        missing = [cell for cell in CELLS if cell not in present]
        if missing:
            raise BenchError(f"{netlist} holds no subcircuit {', '.join(missing)}")
        vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else vco.corner_vdd(header)
        nominal = nominal_header(header, workdir)

        with meter.part("plan", "bands and vctrl from the nominal ring"), ThreadPoolExecutor(options.jobs) as pool:
            window, chosen, steps, anchors = plan(str(nominal), netlist, workdir, vdd, pool)
        parts = schedule(steps)
        meter.say("bands " + ", ".join(f"{band.code} ({band.bottom / 1e6:.0f} to {band.top / 1e6:.0f} MHz)"
                                       for band in chosen))

        with meter.part("start", "nominal operating point"):
            guesses = nominal_operating_point(str(nominal), netlist, workdir, vdd, steps, vco.corner_temp(header))
        with meter.part("run", "800, 600 and 400 MHz"):
            path = deck(workdir / "phases.sp", header, netlist, vdd, steps, initial_conditions(),
                        control(vdd, steps, parts), nodeset=guesses)
            ngspice.run(path)
            tables = [ngspice.read_table(workdir / data_name(target), ["time"] + WRITTEN) for target in TARGETS_HZ]

        results = []
        for table, part in zip(tables, parts):
            result = {window: measure_part(table, part, vdd, window) for window in ("last", "first_half", "second_half")}
            spacing = 0.5 * (part["last"][1] - part["last"][0])
            result["moves"] = phases.settling_moves(result["first_half"], result["second_half"], spacing)
            results.append(result)
    except errors as error:
        print("phases: " + str(error).replace("=", ":"), file=sys.stderr)
        return 1

    print(f"mismatch = {int(mismatch)}")
    print(f"seed = {seed}")
    for target, (code, vctrl, _, _), result in zip(TARGETS_HZ, steps, results):
        label = f"{target / 1e6:.0f}"
        last = result["last"]
        print(f"band_{label} = {code}")
        print(f"vctrl_{label}_v = {vctrl:.4f}")
        print(f"freq_{label}_mhz = {1e-6 / last['period']:.2f}")
        for index, gap in enumerate(last["gaps"]):
            print(f"gap_{label}_{index}_deg = {gap:.3f}")
        for name, duty in zip(NAMES, last["duties"]):
            print(f"duty_{label}_{name}_pct = {100 * duty:.3f}")
        print(f"quad_error_{label}_deg = {phases.quadrature_error_deg(last['gaps']):.3f}")
        moves = result["moves"]
        print(f"gap_change_{label}_deg = {moves['gap_deg']:.3f}")
        print(f"duty_change_{label}_pct = {moves['duty_pct']:.3f}")
        print(f"vadj_change_{label}_mv_per_us = {moves['vadj_mv_per_us']:.2f}")
        for stage in phases.STAGES:
            print(f"stage_{stage}_{label}_deg = {np.max(np.abs(last['shares'][stage])):.3f}")
        stage, share = phases.worst_stage(last["shares"])
        meter.say(f"{label} MHz: {stage} moves the gaps most ({share:.2f} degrees)")
    print(f"quad_error_deg = {phases.quadrature_error_deg(results[0]['last']['gaps']):.3f}")
    print(f"duty_error_pct = {phases.duty_error_pct([r['last']['duties'] for r in results]):.3f}")
    print(f"cpu_s = {meter.used():.0f}")
    unsettled = []
    for target, result in zip(TARGETS_HZ, results):
        try:
            phases.check_settled(result["moves"], f"{target / 1e6:.0f} MHz")
        except phases.PhasesError as error:
            unsettled.append(str(error))
    if unsettled:
        print("phases: " + "; ".join(unsettled).replace("=", ":"), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
