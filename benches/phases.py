#!/usr/bin/env python3
"""phases bench: quadrature and duty of the four outputs at 800, 600 and 400 MHz, one mismatch sample a run."""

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
from coiquad import netlist as netlist_reader  # noqa: E402
from coiquad.meter import Meter  # noqa: E402

NAMES = ("0", "90", "180", "270")
TARGETS_HZ = (800e6, 600e6, 400e6)

# Each frequency has a transient of its own, run in the order of TARGETS_HZ, which runs
# SETTLE_CYCLES of its period and is then measured over MEASURED_CYCLES. The two halves of that
# window are measured as well, and a frequency whose gaps, duty or vadj still move between them by
# more than phases.SETTLED is counted as unsettled.
#
# The step is 1/STEPS_PER_CYCLE of the 800 MHz plan's period, but for the 800 MHz settling run below:
# at 1/32 of the 600 MHz period the settled gaps at 600 MHz moved by up to 0.8 degrees.
#
# 800 MHz runs until its regulators have settled by that bound: a first block of SETTLE_CYCLES,
# then up to MORE_BLOCKS of MORE_CYCLES, each continued from every node of the block before, or the
# bench fails. The blocks are judged by vadj alone.
#
# The first PROBE_SETTLE_CYCLES + MEASURED_CYCLES + 1 cycles of the first block run at the plan's
# step and give the sample's own period, and the rest of the run steps at SETTLE_STEPS_PER_PERIOD of
# that period, half way between two whole counts. Where a period held close to a whole count of steps,
# its edges crept across the time grid, the duty that the regulators saw beat with that creep, and
# vadj did not meet the bound: a sample at 801.3 MHz, 31.95 steps of the plan's step, swung vadj by
# about 4 mV over some 270 cycles and had not settled after 664, and at 32.5 steps of its own period
# it settled within its first block (doc/failures/phases-bench-cost.md). At half a step over a whole
# count the edges alternate between two places on the grid, which every window of an even count of
# cycles averages.
#
# The coarse step is still too coarse to time the edges: a ring at 32.0 steps a period moved its duty
# by 0.26% between the halves of the window with every vadj steady, and one settled sample read 5.23
# degrees at 32.00 steps a period against 3.90 at 1/128. So the 800 MHz figures come from a fine run of
# FINE_CYCLES after FINE_LEAD_CYCLES at 1/FINE_STEPS_PER_CYCLE of the period, started from the
# settled state, whose gaps and duties must hold still between its halves. Its regulators keep the
# coarse step's levels, 2 to 3 mV of vadj off a fine run's own (3.85 against 3.90 degrees there).
SETTLE_CYCLES = (240, 16, 16)
MORE_CYCLES = 40
MORE_BLOCKS = 8
MEASURED_CYCLES = 12
STEPS_PER_CYCLE = 32
PROBE_SETTLE_CYCLES = 12
SETTLE_STEPS_PER_PERIOD = STEPS_PER_CYCLE + 0.5
FINE_STEPS_PER_CYCLE = 128
FINE_LEAD_CYCLES = 2
FINE_CYCLES = 8
REGULATORS = {"vadj_mv_per_us": phases.SETTLED["vadj_mv_per_us"]}
EDGES = {key: phases.SETTLED[key] for key in ("gap_deg", "duty_pct")}

# The run's truncation tolerance is raised from ngspice's 7 so that every step is exactly the
# step above. At 7 ngspice cut and rejected steps at every edge: on the 800 MHz transient of
# sample 1 it took 5634 time points and rejected 1711, with 38263 Newton iterations, against 4265,
# none and 27133 at 50, while vadj moved by at most 2 mV.
TRTOL = 50

# The first transient starts from the sample's operating point. Its ring nodes start KICK either
# side of the middle of their running swing, which the plan's two probe decks measure at code
# PROBE_CODE and interpolate by head current. Each buffer's gate starts KICK from its own level the
# same way, so every coupling capacitor holds its running charge. The regulators start
# VADJ_RISES[0] above their own operating point, the mean of where the forty regulators of the ten
# samples at tt settled at 800 MHz, and the gates GATE_SHARE of that above theirs, where their means
# settled. Each output's average starts AVG_DROP below the operating point's: running, the averages
# settled 17 to 24 mV below it. The later rises keep their steps from the first, the mean moves of
# one sample's four regulators from 800 to 600 and 400 MHz.
#
# KICK puts the ring near its running swing from the first cycle, so the outputs run near their
# running duty at once. From a kick of 0.05 V the ring took some ten cycles to grow, the averages
# rose by 15 to 20 mV over them, and the regulators took 200 to 300 cycles to undo the dip that this
# left in vadj (doc/failures/phases-bench-cost.md).
#
# Each regulator then settles only its own offset from the mean, up to about 14 mV. The offsets
# carried from 800 to 600 MHz within 4 mV and from 600 to 400 MHz within 10 mV, so each later
# transient starts from the regulators, gates and averages of the one before, moved by the
# difference of the rises. 600 and 400 MHz have not settled fully when they are measured.
KICK = 0.2
KICK_SIGNS = "--++"
VADJ_RISES = (0.1755, 0.1865, 0.1875)
GATE_SHARE = 0.84
AVG_DROP = 0.021

# code of the two measured points of the frequency plan, and the head unit's drop in the running ring
PROBE_CODE = 32
HEAD_DROP = 0.55

# guesses that size the two measured decks; each holds up to 1.25 times its guess, and a deck
# whose step proves too coarse is run again
PROBE_GUESS_HZ = (400e6, 950e6)

CELLS = ("bias", "v2i", "ring", "outbuf", "dutyreg", "tspc23", "retime")

# The deck takes the oscillator's own netlist, so its wiring, wire loads and the order in which a
# mismatch sample draws its devices are the product's. The divider and retime on phase 0 are cut to
# the copy of their clock inputs that the other phases carry: that is all the phase sees of them,
# and the rest of the divider would cost about a third more time a step.
OSCILLATOR = "spice/oscillator.sp"
DIVIDER = ("xmmd", "xretime")


def ring_node(name):
    return f"p{name}"


def vadj_node(name):
    return f"vadj{name}"


def gate_node(name):
    return f"xbuf{name}.gate"


def first_node(name):
    return f"xbuf{name}.a"


def average_node(name):
    return f"xreg{name}.avg"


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
    unit = head_unit(Path(netlist).read_text(errors="replace"))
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
Xhead drain pbias vdd vdd {unit}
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

def window_part(step, freq, settle):
    """Step, stop, measured window and its halves of a transient that settles for settle cycles."""
    period = 1.0 / freq
    end = (settle + MEASURED_CYCLES + 1) * period
    last = (end - (MEASURED_CYCLES + 0.5) * period, end - 0.5 * period)
    middle = 0.5 * (last[0] + last[1])
    return {"step": step, "stop": end + 0.37 * step, "last": last, "first_half": (last[0], middle),
            "second_half": (middle, last[1]), "end": end}


def settle_step(period):
    """The step of the 800 MHz run once the sample's own period is known: half way between two whole counts."""
    if not period > 0:
        raise BenchError(f"no period to step the settling run by: {period}")
    return period / SETTLE_STEPS_PER_PERIOD


def schedule(steps):
    """The part of each frequency's transient, from its own start; the first frequency's first block."""
    step = 1.0 / (STEPS_PER_CYCLE * steps[0][2])
    return [window_part(step, freq, settle) for (_, _, freq, _), settle in zip(steps, SETTLE_CYCLES)]


def subckt_lines(text, name):
    """The element lines of subcircuit name in text, in order, without comments."""
    try:
        cells = netlist_reader.subcircuits(text)
    except netlist_reader.NetlistError as error:
        raise BenchError(str(error)) from error
    if name not in cells:
        raise BenchError(f"no subcircuit {name}")
    return [" ".join(words) for words in cells[name]]


def head_unit(text):
    """Model and sizes of the ring's head unit in text: the first device gated by the ring's first port."""
    header = re.search(r"^\.subckt\s+ring\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise BenchError("no subcircuit ring")
    for line in subckt_lines(text, "ring"):
        words = line.split()
        if words[0][0] in "xX" and len(words) > 6 and words[2].lower() == header.group(1).lower():
            return " ".join(words[5:])
    raise BenchError("the ring has no device gated by its first port")


def oscillator(text):
    """The body of the oscillator subcircuit in text at the top level, with phase 0's divider cut, and the bias block."""
    body = subckt_lines(text, "oscillator")
    names = [line.split()[0].lower() for line in body]
    copies = [line for line, name in zip(body, names) if name.startswith("xdummy_") and name.endswith("90")]
    if not copies or not all(name in names for name in DIVIDER):
        raise BenchError("the oscillator has no divider on phase 0 or no copy of its clock inputs on phase 90")
    lines = ["* the oscillator's own netlist, phase 0's divider cut to the copy of its clock inputs"]
    for line, name in zip(body, names):
        if name == DIVIDER[0]:
            lines += [re.sub(r"(?<=[a-z_])90\b", "0", copy) for copy in copies]
        elif name not in DIVIDER and "fb_clk" not in line.split()[1:]:
            lines.append(line)
    lines += ["", "* bias", "Xbias vdd vss vref_lo vref_hi nbias pcp ncp bias", "", "* output loads"]
    lines += [f"Cout{name} clk{name} vss 57f $ clkbuf_16 input, 7.4 fF in the kit's library, and 50 fF of clock net"
              for name in NAMES]
    return "\n".join(lines)


PROBES = ([f"v({ring_node(name)})" for name in NAMES] + [f"v({gate_node(name)})" for name in NAMES]
          + [f"v({first_node(name)})" for name in NAMES] + [f"v(clk{name})" for name in NAMES]
          + [f"v({vadj_node(name)})" for name in NAMES])
SAVED = PROBES + [f"v({average_node(name)})" for name in NAMES]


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
    lines += ["", oscillator((ROOT / OSCILLATOR).read_text()), "", initial, "", " ".join(f".options method=trap {solver} {options}".split()), ".control", "set num_threads=1",
              "optran 1 1 1 50p 150n 0", analysis, "quit 0", ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def initial_conditions(kick=KICK):
    ring = " ".join(f"v({ring_node(name)})={{kick_middle{sign}{kick}}}" for name, sign in zip(NAMES, KICK_SIGNS))
    buffers = " ".join(f"v({gate_node(name)})={{gate_start{name}}} v({vadj_node(name)})={{vadj_start{name}}} "
                       f"v({average_node(name)})={{avg_start{name}}}" for name in NAMES)
    defaults = " ".join(f"gate_start{name}=0.9 vadj_start{name}=0.9 avg_start{name}=0.9" for name in NAMES)
    return f".param kick_middle=0.6 {defaults}\n.ic {ring}\n.ic {buffers}"


def data_name(target):
    return f"phases_{target / 1e6:.0f}.data"


def start_levels(rise, levels):
    """Control lines that set the four regulators' start from levels[name], a (vadj, gate, average) of expressions.

    vadj starts rise above its level, the gate GATE_SHARE of that above its own and KICK to the side
    of its ring node, and the average at its level.
    """
    lines = []
    for name, sign in zip(NAMES, KICK_SIGNS):
        vadj, gate, average = levels[name]
        lines += [f"let level = {vadj} + {rise:.4g}", f"alterparam vadj_start{name} = $&level",
                  f"let level = {gate} + {GATE_SHARE * rise:.4g} {sign} {KICK}",
                  f"alterparam gate_start{name} = $&level",
                  f"let level = {average}", f"alterparam avg_start{name} = $&level"]
    return lines


def settings(vdd, step):
    """Control lines that set vctrl, the band code and the ring's kick for one frequency."""
    code, vctrl, _, middle = step
    lines = [f"alterparam vctrl_level = {vctrl:.6g}"]
    lines += [f"alterparam bit{bit}_level = {vdd if code >> bit & 1 else 0:g}" for bit in range(6)]
    return lines + [f"alterparam kick_middle = {middle:.4f}"]


def snapshot_nodes(nodes):
    """Every node that a continued run starts from: the guessed ones, the ring's and the regulators'."""
    return list(nodes) + [ring_node(name) for name in NAMES] + [vadj_node(name) for name in NAMES]


def point_lines(label, nodes, index):
    """Control lines that print every node at one time point of the last run, as 'label node volts'."""
    lines = [f"let point = {index}"]
    for node in nodes:
        lines += [f"let level = v({node})[point]", f'echo "{label} {node} $&level"']
    return lines


def read_points(text, label, nodes):
    """{node: volts} from the lines that point_lines printed in a log; a missing or garbled node fails."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"{label} (\S+) (\S+)", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"{label} of {match.group(1)} is not a number: '{match.group(2)}'") from error
    missing = [node for node in nodes if node not in found]
    if missing:
        raise BenchError(f"the {label} lacks {len(missing)} nodes, {', '.join(missing[:3])} among them")
    if not all(math.isfinite(found[node]) for node in nodes):
        raise BenchError(f"a node of the {label} is not finite")
    return {node: found[node] for node in nodes}


def held(points):
    """.ic lines that start a run from every node of a snapshot."""
    return "\n".join(f".ic v({node})={value:.6g}" for node, value in points.items())


def transient(step, stop, data, saved=()):
    return [f"save {' '.join(SAVED + list(saved))}", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", "rusage all",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata {data} {' '.join(SAVED)}"]


def block_name(block):
    return f"phases_800_{block}"


def first_control(vdd, step, part, nodes):
    """Control lines of the first frequency's first block, from the operating point with presets.

    They print every guessed node at the start, which the later frequencies' starts take as their
    guesses, and every node at the end, from which the next block or the fine run continues.
    """
    lines = ["op", "* start from the operating point"]
    lines += start_levels(VADJ_RISES[0], {name: (f"v({vadj_node(name)})", f"v({gate_node(name)})",
                                                 f"v({average_node(name)}) - {AVG_DROP}") for name in NAMES})
    lines += settings(vdd, step)
    guessed = [f"v({node})" for node in snapshot_nodes(nodes) if f"v({node})" not in SAVED]
    lines += ["reset"] + transient(part["step"], part["stop"], f"{block_name(1)}.data", guessed)
    lines += point_lines("start", nodes, 0)
    lines += point_lines("snapshot", snapshot_nodes(nodes), "length(time) - 1")
    return "\n".join(lines)


def continued_control(part, nodes, block):
    """Control lines of a further block of the first frequency, from the snapshot that the deck holds."""
    guessed = [f"v({node})" for node in snapshot_nodes(nodes) if f"v({node})" not in SAVED]
    lines = transient(part["step"], part["stop"], f"{block_name(block)}.data", guessed)
    return "\n".join(lines + point_lines("snapshot", snapshot_nodes(nodes), "length(time) - 1"))


def fine_part(freq):
    """Step, stop, measured window and its halves of the fine run at freq."""
    period = 1.0 / freq
    start, middle = FINE_LEAD_CYCLES * period, (FINE_LEAD_CYCLES + FINE_CYCLES // 2) * period
    stop = (FINE_LEAD_CYCLES + FINE_CYCLES) * period
    return {"step": period / FINE_STEPS_PER_CYCLE, "stop": stop + 0.5 * period, "last": (start, stop),
            "first_half": (start, middle), "second_half": (middle, stop)}


def fine_run(header, netlist, workdir, vdd, step, snapshot):
    """The first frequency's fine run from the snapshot; returns its table and part."""
    part = fine_part(step[2])
    data = f"{block_name('fine')}.data"
    path = deck(Path(workdir) / f"{block_name('fine')}.sp", header, netlist, vdd, [step], held(snapshot),
                "\n".join(transient(part["step"], part["stop"], data)), options=f"trtol={TRTOL:g}")
    ngspice.run(path)
    return ngspice.read_table(Path(workdir) / data, ["time"] + SAVED), part


def guess_update(nodes):
    """Control lines that make the last run's start the guess of every node."""
    lines = ["* guesses from this start"]
    for number, node in enumerate(nodes):
        lines += [f"let level = v({node})[0]", f"alterparam guess{number} = $&level"]
    return lines


def later_control(vdd, steps, parts, nodes, levels):
    """Control lines of the later frequencies, one transient each.

    The first starts from levels, the regulators, gates and averages of the settled first frequency,
    and each later one from those of the one before over its measured window, moved by the
    difference of their VADJ_RISES. Starts are set by parameters, which take effect at a reset.

    The preset start flips every buffer and divider cell away from the operating point, and from
    the nominal guesses each start's operating point needed gmin stepping, up to 6000 Newton
    iterations. The guesses are therefore the first frequency's preset start, which the deck's
    nodesets hold. That one converges at once, but it left the ring's core up to 1.2 mV from where
    gmin stepping put it, which moved the 600 MHz gaps by 0.02 degree. So each start is solved
    twice: a short run from the guesses, whose start becomes the guesses of the run that is measured.
    """
    lines = [f"* first start from the settled {TARGETS_HZ[0] / 1e6:.0f} MHz"]
    lines += start_levels(VADJ_RISES[1] - VADJ_RISES[0], levels)
    guessed = [f"v({node})" for node in nodes if f"v({node})" not in SAVED]
    for index, (target, step, part) in enumerate(zip(TARGETS_HZ[1:], steps, parts), start=1):
        lines += [f"* {target / 1e6:.0f} MHz"] + settings(vdd, step)
        lines += ["reset", f"save {' '.join(SAVED + guessed)}",
                  f"tran {part['step']:.4g} {2 * part['step']:.4g} 0 {part['step']:.4g}", "rusage all"]
        lines += guess_update(nodes)
        lines += ["reset"] + transient(part["step"], part["stop"], data_name(target))
        if index + 1 == len(TARGETS_HZ):
            break
        start, stop = part["last"]
        ends = []
        for name in NAMES:
            for node, probe in (("vadj", f"v({vadj_node(name)})"), ("gate", f"v({gate_node(name)})"),
                                ("average", f"v({average_node(name)})")):
                lines.append(f"meas tran {node}_end{name} avg {probe} from={start:.6g} to={stop:.6g}")
                ends.append(f"length({node}_end{name}) > 0")
        lines += [f"if ( {' and '.join(ends)} )", "else",
                  f"  echo FAIL: no regulator levels at the end of {target / 1e6:.0f} MHz", "  quit 1", "end"]
        rise = VADJ_RISES[index + 1] - VADJ_RISES[index]
        lines += start_levels(rise, {name: (f"vadj_end{name}", f"gate_end{name}", f"average_end{name}")
                                     for name in NAMES})
    return "\n".join(lines)


def window_levels(table, window):
    """(vadj, gate, average) of every phase over a window, as numbers for start_levels."""
    levels = {}
    for name in NAMES:
        levels[name] = tuple(f"{phases.window_mean(table['time'], table[f'v({node})'], *window):.6g}"
                             for node in (vadj_node(name), gate_node(name), average_node(name)))
    return levels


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
    skip = {"vdd", "vss", "control", "vctrl", "temp-sweep"} | {ring_node(name) for name in NAMES}
    skip |= {vadj_node(name) for name in NAMES} | {f"bit{bit}" for bit in range(6)} | {f"b{bit}" for bit in range(6)}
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

def least_cycles(cycles):
    """Whole cycles that a window of cycles predicted periods must hold.

    Mismatch moves a sample's ring up to about 4% from the nominal ring's plan, and a cycle cut
    by either end of the window is not counted, so a window may hold three cycles less than its count.
    """
    return cycles - 3


def measure_part(table, part, vdd, window, cycles=None):
    """Gaps, duties, period, stage shares and vadj over one window of a part."""
    if cycles is None:
        cycles = MEASURED_CYCLES if window == "last" else MEASURED_CYCLES // 2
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
    gaps = phases.mean_gaps_deg(rises, least_cycles=least_cycles(cycles))
    for name, (rise, fall) in zip(NAMES, out_edges):
        middles["out"].append(phases.pulse_phase_deg(rise, fall, period))
        for level, probe, inverted in (("ring", f"v({ring_node(name)})", False), ("gate", f"v({gate_node(name)})", False),
                                       ("first", f"v({first_node(name)})", True)):
            inside = (time >= start) & (time <= stop)
            wave = table[probe]
            middle = 0.5 * (wave[inside].max() + wave[inside].min())
            edges = phases.window_edges(time, wave, middle, start, stop)
            middles[level].append(phases.pulse_phase_deg(*edges, period, inverted=inverted))
    shares = phases.stage_shares_deg(middles, duties)
    vadj = [phases.window_mean(time, table[f"v({vadj_node(name)})"], start, stop) for name in NAMES]
    return {"gaps": gaps, "duties": np.array(duties), "period": period, "shares": shares, "vadj": vadj}


def measured(table, part, vdd):
    """A part's measured window and its halves, and the moves between the halves."""
    result = {window: measure_part(table, part, vdd, window) for window in ("last", "first_half", "second_half")}
    spacing = 0.5 * (part["last"][1] - part["last"][0])
    result["moves"] = phases.settling_moves(result["first_half"], result["second_half"], spacing)
    return result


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

        label = f"{TARGETS_HZ[0] / 1e6:.0f} MHz"
        with meter.part("settle", f"{label} until its regulators settle"):
            probe = window_part(parts[0]["step"], steps[0][2], PROBE_SETTLE_CYCLES)
            path = deck(workdir / f"{block_name(1)}.sp", header, netlist, vdd, steps[:1], initial_conditions(),
                        first_control(vdd, steps[0], probe, nodes), nodeset=guesses, options=f"trtol={TRTOL:g}")
            log = ngspice.run(path)
            start_points = read_points(log, "start", nodes)
            table = ngspice.read_table(workdir / f"{block_name(1)}.data", ["time"] + SAVED)
            step = settle_step(measure_part(table, probe, vdd, "last")["period"])
            meter.say(f"{label}: the sample's period is {SETTLE_STEPS_PER_PERIOD:g} steps of {step * 1e12:.3f} ps")
            snapshot = read_points(log, "snapshot", snapshot_nodes(nodes))
            part = window_part(step, steps[0][2], SETTLE_CYCLES[0] - (PROBE_SETTLE_CYCLES + MEASURED_CYCLES + 1))
            block = 2
            path = deck(workdir / f"{block_name(block)}.sp", header, netlist, vdd, steps[:1], held(snapshot),
                        continued_control(part, nodes, block), options=f"trtol={TRTOL:g}")
            log = ngspice.run(path)
            cycles = SETTLE_CYCLES[0]
            while True:
                snapshot = read_points(log, "snapshot", snapshot_nodes(nodes))
                table = ngspice.read_table(workdir / f"{block_name(block)}.data", ["time"] + SAVED)
                first = measured(table, part, vdd)
                try:
                    phases.check_settled(first["moves"], f"{label} after {cycles} cycles", bounds=REGULATORS)
                    break
                except phases.PhasesError:
                    if block > MORE_BLOCKS + 1:
                        raise
                block += 1
                cycles += MORE_CYCLES + MEASURED_CYCLES + 1
                part = window_part(part["step"], steps[0][2], MORE_CYCLES)
                path = deck(workdir / f"{block_name(block)}.sp", header, netlist, vdd, steps[:1], held(snapshot),
                            continued_control(part, nodes, block), options=f"trtol={TRTOL:g}")
                log = ngspice.run(path)
            meter.say(f"{label} settled after {cycles} cycles in {block} blocks")
            settle_ps = step * 1e12

        with meter.part("fine", f"{label} settled, at 1/{FINE_STEPS_PER_CYCLE} of the period"):
            fine_table, fine = fine_run(header, netlist, workdir, vdd, steps[0], snapshot)
            first["coarse"] = first["last"]
            first["last"] = measure_part(fine_table, fine, vdd, "last", cycles=FINE_CYCLES)
            halves = [measure_part(fine_table, fine, vdd, half, cycles=FINE_CYCLES // 2)
                      for half in ("first_half", "second_half")]
            steady = phases.settling_moves(*halves, 0.5 * (fine["last"][1] - fine["last"][0]))
            phases.check_settled(steady, f"{label} on the fine step", bounds=EDGES)
            first["moves"].update(gap_deg=steady["gap_deg"], duty_pct=steady["duty_pct"])

        with meter.part("later", " and ".join(f"{target / 1e6:.0f}" for target in TARGETS_HZ[1:]) + " MHz"):
            start_guesses = workdir / "start_guesses.inc"
            guess_text, _ = guess_parameters("\n".join(f".nodeset v({node})={value:.6g}" for node, value in start_points.items()))
            start_guesses.write_text(f"* the {label} run's preset start, written by benches/phases.py\n" + guess_text)
            levels = window_levels(table, part["last"])
            path = deck(workdir / "phases_later.sp", header, netlist, vdd, steps[1:], initial_conditions(),
                        later_control(vdd, steps[1:], parts[1:], nodes, levels), nodeset=start_guesses,
                        options=f"trtol={TRTOL:g}")
            ngspice.run(path)
            results = [first] + [measured(ngspice.read_table(workdir / data_name(target), ["time"] + SAVED), later, vdd)
                                 for target, later in zip(TARGETS_HZ[1:], parts[1:])]
    except errors as error:
        print("phases: " + str(error).replace("=", ":"), file=sys.stderr)
        return 1

    print(f"mismatch = {int(mismatch)}")
    print(f"seed = {seed}")
    print(f"settle_cycles_800 = {cycles}")
    print(f"settle_step_800_ps = {settle_ps:.4f}")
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
    settled = results[0]["last"]
    print(f"quad_error_800_coarse_deg = {phases.quadrature_error_deg(results[0]['coarse']['gaps']):.3f}")
    print(f"quad_error_settled_deg = {phases.quadrature_error_deg(settled['gaps']):.3f}")
    print(f"duty_error_settled_pct = {phases.duty_error_pct(settled['duties']):.3f}")
    print(f"quad_error_deg = {phases.quadrature_error_deg(settled['gaps']):.3f}")
    print(f"duty_error_pct = {phases.duty_error_pct([r['last']['duties'] for r in results]):.3f}")
    print(f"cpu_s = {meter.used():.0f}")
    # 800 MHz has passed the bound above; 600 and 400 MHz still leave the regulators moving
    # (phases_regulator_settling), so the count is printed for the record and does not stop the bench.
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
