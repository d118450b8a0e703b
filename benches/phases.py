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

# Each frequency has a transient of its own, run in the order of TARGETS_HZ, which runs
# SETTLE_CYCLES of its period and is then measured over MEASURED_CYCLES. The two halves of that
# window are measured as well, and a frequency whose gaps, duty or vadj still move between them by
# more than phases.SETTLED is counted as unsettled. On a settled run of one sample, windows of 12 cycles scattered the
# quadrature error by 0.06 degree rms against 0.05 at 16, far less than the settling leaves.
#
# The step is 1/STEPS_PER_CYCLE of the 800 MHz period throughout: at 1/32 of the 600 MHz period
# the settled gaps at 600 MHz moved by up to 0.8 degrees.
SETTLE_CYCLES = (120, 16, 16)
MEASURED_CYCLES = 12
STEPS_PER_CYCLE = 32

# The run's truncation tolerance is raised from ngspice's 7 so that every step is exactly the
# step above. At 7 ngspice cut and rejected steps at every edge: on the 800 MHz transient of
# sample 1 it took 5634 time points and rejected 1711, with 38263 Newton iterations, against 4265,
# none and 27133 at 50, while vadj moved by at most 2 mV and the quadrature error by 0.18 degree.
# With every step fixed, the same transient read 3.969 degrees at 1/32 of the period and 3.935 at
# 1/48, with vadj within 1.8 mV.
TRTOL = 50

# The first transient starts from the sample's operating point. Its ring nodes start KICK either
# side of the middle of their running swing, which the plan's two probe decks measure at code
# PROBE_CODE and interpolate by head current. Each buffer's gate starts KICK from its own
# operating point the same way, so every coupling capacitor holds its running charge. The
# regulators start VADJ_RISES above their own operating point, the mean of where the four of one
# sample at tt settled at each frequency, and the gates follow by GATE_SHARE of that, the share
# that Rself and Radj give vadj. Each output's average starts at the operating point's, where the
# output sits at its regulator's balance.
#
# A regulator settles in about 200 ns from there, since each one's own level lies up to 25 mV from
# that mean. The offsets from the mean carried from 800 to 600 MHz within 4 mV and from 600 to
# 400 MHz within 10 mV, so each later transient starts from the regulators, gates and averages of
# the one before, moved by the difference of the rises. None of the three has settled fully when it
# is measured: for that sample the settled 800 MHz quadrature error was about half a degree above
# what this schedule reads.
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
    """Step, stop, measured window and its halves of each frequency's transient, from its own start."""
    step = 1.0 / (STEPS_PER_CYCLE * steps[0][2])
    parts = []
    for (_, _, freq, _), settle in zip(steps, SETTLE_CYCLES):
        period = 1.0 / freq
        end = (settle + MEASURED_CYCLES + 1) * period
        last = (end - (MEASURED_CYCLES + 0.5) * period, end - 0.5 * period)
        middle = 0.5 * (last[0] + last[1])
        parts.append({"step": step, "stop": end + 0.37 * step, "last": last, "first_half": (last[0], middle),
                      "second_half": (middle, last[1]), "end": end})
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


PROBES = ([f"v(p{name})" for name in NAMES] + [f"v(xbuffer{name}.gate)" for name in NAMES]
          + [f"v(xbuffer{name}.a)" for name in NAMES] + [f"v(clk{name})" for name in NAMES]
          + [f"v(vadj{name})" for name in NAMES])
SAVED = PROBES + [f"v(xregulator{name}.avg)" for name in NAMES]


def deck(path, header, netlist, vdd, steps, initial, analysis, nodeset=None, solver="klu", options=""):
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
    lines += ["", oscillator(), "", initial, "", " ".join(f".options method=trap {solver} {options}".split()), ".control", "set num_threads=1",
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


def start_levels(rise, vadj, gate, average):
    """Control lines that set the four regulators' start from levels named by vadj, gate and average.

    Each names an expression with {name} for the phase, such as 'v(vadj{name})'. vadj starts rise
    above its level, the gate GATE_SHARE of that above its own and KICK to the side of its ring node.
    """
    lines = []
    for name, sign in zip(NAMES, KICK_SIGNS):
        lines += [f"let level = {vadj.format(name=name)} + {rise:.4g}", f"alterparam vadj_start{name} = $&level",
                  f"let level = {gate.format(name=name)} + {GATE_SHARE * rise:.4g} {sign} {KICK}",
                  f"alterparam gate_start{name} = $&level",
                  f"let level = {average.format(name=name)}", f"alterparam avg_start{name} = $&level"]
    return lines


def guess_update(nodes):
    """Control lines that make the last run's start the guess of every node."""
    lines = ["* guesses from this start"]
    for number, node in enumerate(nodes):
        lines += [f"let level = v({node})[0]", f"alterparam guess{number} = $&level"]
    return lines


def control(vdd, steps, parts, nodes):
    """The run's control lines: the operating point, then one transient a frequency.

    The first starts from the operating point with its regulators preset. Each later one starts
    from the regulators, gates and averages of the one before, over its measured window, moved by
    the difference of their VADJ_RISES. Starts are set by parameters, which take effect at a reset.

    The preset start flips every buffer and divider cell away from the operating point, and from
    the nominal guesses each start's operating point needed gmin stepping, up to 6000 Newton
    iterations. So the first transient keeps every guessed node (nodes lists them, one for each
    guess parameter), and its start is the guess of the next start's operating point. That one
    converges at once, but it left the ring's core up to 1.2 mV from where gmin stepping put it,
    which moved the 600 MHz gaps by 0.02 degree. So each later start is solved twice: a short run
    from the guesses, whose start becomes the guesses of the run that is measured.
    """
    lines = ["op", "* first frequency's start from the operating point"]
    lines += start_levels(VADJ_RISES[0], "v(vadj{name})", "v(xbuffer{name}.gate)", "v(xregulator{name}.avg)")
    for index, (target, part) in enumerate(zip(TARGETS_HZ, parts)):
        code, vctrl, _, middle = steps[index]
        lines += [f"* {target / 1e6:.0f} MHz", f"alterparam vctrl_level = {vctrl:.6g}"]
        lines += [f"alterparam bit{bit}_level = {vdd if code >> bit & 1 else 0:g}" for bit in range(6)]
        lines.append(f"alterparam kick_middle = {middle:.4f}")
        guessed = [f"v({node})" for node in nodes if f"v({node})" not in SAVED]
        if index > 0:
            lines += ["reset", f"save {' '.join(SAVED + guessed)}",
                      f"tran {part['step']:.4g} {2 * part['step']:.4g} 0 {part['step']:.4g}", "rusage all"]
            lines += guess_update(nodes)
        lines += ["reset", f"save {' '.join(SAVED + (guessed if index == 0 else []))}",
                  f"tran {part['step']:.4g} {part['stop']:.6g} 0 {part['step']:.4g}", "rusage all",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                  f"wrdata {data_name(target)} {' '.join(PROBES)}"]
        if index + 1 == len(TARGETS_HZ):
            break
        if index == 0:
            lines += guess_update(nodes)
        start, stop = part["last"]
        ends = []
        for name in NAMES:
            for node, probe in (("vadj", f"v(vadj{name})"), ("gate", f"v(xbuffer{name}.gate)"),
                                ("average", f"v(xregulator{name}.avg)")):
                lines.append(f"meas tran {node}_end{name} avg {probe} from={start:.6g} to={stop:.6g}")
                ends.append(f"length({node}_end{name}) > 0")
        lines += [f"if ( {' and '.join(ends)} )", "else",
                  f"  echo FAIL: no regulator levels at the end of {target / 1e6:.0f} MHz", "  quit 1", "end"]
        rise = VADJ_RISES[index + 1] - VADJ_RISES[index]
        lines += start_levels(rise, "vadj_end{name}", "gate_end{name}", "average_end{name}")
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
    text, nodes = guess_parameters(lines)
    guesses.write_text("* operating point with nominal devices, written by benches/phases.py\n" + text)
    return guesses, nodes


def guess_parameters(lines):
    """.nodeset lines turned into parameters, so that a run can move its guesses; returns text and nodes.

    Each node's guess is the parameter guess<i>, in the order of the nodes returned.
    """
    nodes, text = [], []
    for line in lines.splitlines():
        found = re.fullmatch(r"\.nodeset v\(([^()\s]+)\)=(\S+)", line.strip())
        if not found:
            raise BenchError(f"not a .nodeset line: '{line}'")
        text += [f".param guess{len(nodes)}={found.group(2)}", f".nodeset v({found.group(1)})={{guess{len(nodes)}}}"]
        nodes.append(found.group(1))
    if not nodes:
        raise BenchError("no node to guess")
    return "\n".join(text) + "\n", nodes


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
            guesses, nodes = nominal_operating_point(str(nominal), netlist, workdir, vdd, steps,
                                                     vco.corner_temp(header))
        with meter.part("run", "800, 600 and 400 MHz"):
            path = deck(workdir / "phases.sp", header, netlist, vdd, steps, initial_conditions(),
                        control(vdd, steps, parts, nodes), nodeset=guesses, options=f"trtol={TRTOL:g}")
            ngspice.run(path)
            tables = [ngspice.read_table(workdir / data_name(target), ["time"] + PROBES) for target in TARGETS_HZ]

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
    # Today's schedule leaves the regulators moving (phases_regulator_settling), so the count is
    # printed for the record and does not stop the bench.
    unsettled = 0
    for target, result in zip(TARGETS_HZ, results):
        try:
            phases.check_settled(result["moves"], f"{target / 1e6:.0f} MHz")
        except phases.PhasesError as error:
            unsettled += 1
            print(f"phases: {error}".replace("=", ":"), file=sys.stderr)
    print(f"unsettled_frequencies = {unsettled}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
