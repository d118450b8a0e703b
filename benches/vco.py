#!/usr/bin/env python3
"""vco bench: bands chosen by the band rule, their tuning and drift, top code, v2i limit and start-up."""

import argparse
import math
import os
import re
import resource
import string
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from contextlib import nullcontext
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coiquad import bands, measure, ngspice, vco_sweep  # noqa: E402

TEMPLATE = ROOT / "benches" / "vco_tb_template.sp"
PHASES = ("p0", "p90", "p180", "p270")

# vctrl points inside the window, as fractions from vref_lo to vref_hi
CURVE_POINTS = (0.0, 0.5, 1.0)

# ends of the specified temperature range
TEMPERATURE_ENDS = (-40.0, 125.0)

# the operating point guess is solved in this band
GUESS_CODE = 32

SETTLE = 5e-9
STOP = 28e-9
MEASURED_CYCLES = 8

# The kick sets the four nodes KICK volts either side of the middle of their running swing. The
# buffers' coupling capacitors take about 20 ns to recover from a start at any other level, and
# half the operating point's core supply sits about 0.3 V above that middle (the ring is still
# there), which read 0.6% high at tt. So a short first run finds the middle: the mean of the four
# phases, in which the fundamental cancels, over its last two thirds. That run and its two resets
# load the models three times, so a deck whose middle is known from a deck nearby skips them.
KICK = 0.15
KICK_RUN_STEPS = 100


def kick_centre(step):
    """Control lines that set kick_middle from a first run of KICK_RUN_STEPS steps."""
    stop = KICK_RUN_STEPS * step
    lines = ["op", "let kick_level = v(xring.vcore) / 2", "alterparam kick_middle = $&kick_level", "reset",
             f"tran {step:.3g} {stop:.3g} 0 {step:.3g}"]
    for node in PHASES:
        lines.append(f"meas tran mean_{node} avg v({node}) from={stop / 3:.3g} to={stop:.3g}")
    present = " or ".join(f"length(mean_{node}) = 0" for node in PHASES)
    lines += [f"if ( {present} )", "  echo FAIL: no running middle from the kick run", "  quit 1", "end",
              "let kick_level = (" + " + ".join(f"mean_{node}" for node in PHASES) + ") / 4",
              "alterparam kick_middle = $&kick_level", "reset", ""]
    return "\n".join(lines)


STEPS_PER_CYCLE = 50

# Steps that divide the stop times evenly end in 'timestep too small' at the last point, so a
# stop worked out from the step is moved OFF_GRID of a step further.
BUFFERED_STEP = 15.7e-12
BARE_STEP = 5.9e-12
OFF_GRID = 0.37

# the bare ring's top deck is sized for the loaded top over this ratio
BARE_GUESS_RATIO = 0.72

# Start-up decks run in blocks of SETTLE_BLOCK_PERIODS periods of the settled band, and their judged
# window opens at the end of the first SETTLED_BLOCKS blocks in a row in which nbias averaged within
# BIAS_TOLERANCE of its operating point and the ring's core supply averaged within CORE_TOLERANCE of
# the block before. The window holds twice JUDGED_CYCLES periods of the settled band, so a ring below
# half speed there is not judged, nor is a start that has not settled by REST_LATEST or LATCHED_LATEST,
# where its deck stops. A latched ring starts with the bias at its operating point and settles in 6
# to 8 periods.
#
# From rest the window opens at REST_JUDGED_FROM at the earliest. The core supply settles well before
# the ring does there: at tt in the lowest band the rule alone opened at 105 ns, where v2i's reference
# still dips and the ring slows from 349 to 315 MHz, and the gaps read 1.86 degrees. nbias creeps for
# microseconds at ss (5% low at 257 ns, 3% at 290 ns), so a tighter nbias bound would never be met.
SETTLE_BLOCK_PERIODS = 2
SETTLED_BLOCKS = 2
BIAS_TOLERANCE = 0.1
CORE_TOLERANCE = 0.005
REST_LATEST = 500e-9
LATCHED_LATEST = 150e-9
JUDGED_CYCLES = 8
GAP_LIMIT_DEG = 1.0
REST_JUDGED_FROM = 257e-9
SETTLE_NODES = ("nbias", "xring.vcore")
STARTS = ("rest", "latch0101", "latch1010")

# Start decks step at 1/START_STEPS_PER_CYCLE of the settled band's period, which no start exceeds.
# Against 125 steps a period on the latched decks at tt (codes 29 and 34), the worst gap read
# 0.006 and 0.003 degrees apart at 50 steps and 0.015 and 0.002 at the former 62.5, and 0.24 and
# 0.08 at 31. A trtol of 50, which holds every step at the maximum, took 30% fewer Newton
# iterations on the lowest band's latched deck but moved its worst gap by 0.044 degrees, and by
# 0.085 on the bench's worst start at tt, so ngspice's own trtol is kept.
START_STEPS_PER_CYCLE = 50

# From rest the ring stands while the bias comes up (to about 57 ns at tt and 35 ns at ss). A first
# deck runs that part at STANDING_STEPS times the start step and stops once a ring node falls
# below STANDING_LOW after the supply ramp (RAMP_END), or at REST_JUDGED_FROM. The start deck then
# goes on from every node's voltage there.
STANDING_STEPS = 8
STANDING_LOW = 0.3
RAMP_END = 5e-9


class BenchError(RuntimeError):
    pass


class Serial:
    """An executor that runs each job at once, in the caller's thread, for a run on one core."""

    @staticmethod
    def submit(function, *args, **keywords):
        future = Future()
        try:
            future.set_result(function(*args, **keywords))
        except Exception as error:
            future.set_exception(error)
        return future

    @staticmethod
    def map(function, jobs):
        return [function(job) for job in jobs]


def corner_vdd(header):
    text = Path(header).read_text(errors="replace")
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BenchError(f"{header} sets no vdd")
    return float(found[-1])


def cells(netlist):
    text = Path(netlist).read_text(errors="replace")
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def bare_netlist(netlist, workdir):
    """A copy of the netlist without the estimated wire loads (lines of Cw_ capacitors)."""
    path = Path(workdir) / "bare_netlist.sp"
    lines = Path(netlist).read_text(errors="replace").splitlines()
    kept = [line for line in lines if not re.match(r"\s*Cw_", line, re.IGNORECASE)]
    path.write_text("\n".join(kept) + "\n")
    return path


def buffers():
    """The four output buffers with a fixed vadj, their loads and the oscillator's wire loads.

    The ring sees the buffers only through their coupling capacitors, so each output and tap is
    loaded with a capacitor equal to its real load. Real divider and retime cells on the taps
    moved the ring by less than 0.001% at tt and ff (band code 24, vref_hi).
    """
    lines = ["* buffers and their loads"]
    for phase in PHASES:
        lines.append(f"Xbuffer{phase[1:]} {phase} out{phase[1:]} tap{phase[1:]} vadj vdd vss outbuf")
    lines += ["Rvadj_high vdd vadj 100k", "Rvadj_low vadj vss 100k"]
    for phase in PHASES:
        name = phase[1:]
        lines.append(f"Cout{name} out{name} vss 57f  $ clkbuf_16 input, 7.4 fF in the kit's library, and 50 fF of clock net")
        lines.append(f"Ctap{name} tap{name} vss 20f  $ clock inputs of the first divider cell and retime")
    lines += ["", "* wire loads of the oscillator", "Cw_pbias pbias vss 15f  $ 150 um along the head-source array"]
    lines += [f"Cw_{phase} {phase} vss 3f  $ 30 um from the ring to its buffer" for phase in PHASES]
    lines += [f"Cw_tap{phase[1:]} tap{phase[1:]} vss 5f  $ 50 um to the divider or its dummy" for phase in PHASES]
    return "\n".join(lines)


def temperature_sweep(temp):
    """A dc sweep of the temperature from 27 C to temp in steps of at most 7 C.

    Its last point is the operating point at temp, reached by continuation where a direct
    solution fails (ff and -40 C).
    """
    steps = max(1, math.ceil(abs(temp - 27.0) / 7.0))
    increment = (temp - 27.0) / steps or 1.0
    return f"dc temp 27 {temp:g} {increment:.6g}"


def write_deck(path, header, netlist, vdd, code, vctrl, loaded=True, start="kick", step=BUFFERED_STEP,
               stop=STOP, save_from=SETTLE, nodeset=None, sweep_to=None, temp=None, middle=None, settle=None,
               counts=False):
    """Write one transient deck; start is 'kick', 'rest', 'latch0101', 'latch1010', 'standing' or 'continue'.

    'standing' runs from rest to stop and writes every node (see STANDING_STEPS), and 'continue'
    goes on from the node voltages of the .ic file that nodeset names, with the supply up.

    loaded adds the four buffers and their loads (see `buffers`). nodeset names a file of
    .nodeset lines, the starting guess of the operating point. sweep_to, a temperature, writes
    a deck that solves the operating point from 27 C to that temperature instead, and writes
    every node's voltage. temp overrides the header's temperature. middle, in volts, kicks the
    ring about that level at once instead of finding it with a first run (see `kick_centre`).
    settle, the arguments (block, blocks, judged, bias level, first) of `settling_run`, runs a
    start until it has settled and been judged instead of to stop. counts adds ngspice's count of
    time points and iterations to the log.
    """
    if not 0 <= code <= 63:
        raise BenchError(f"band code {code} is outside 0 to 63")
    path = Path(path)
    present = cells(netlist)
    needed = ("bias", "v2i", "ring") + (("outbuf",) if loaded else ())
    for cell in needed:
        if cell not in present:
            raise BenchError(f"{netlist} holds no subcircuit {cell}")
    supply = f"{vdd}"
    initial = ""
    uic = ""
    if start == "kick":
        initial = (f".param kick_middle={0 if middle is None else middle:.4f}\n.ic " + " ".join(f"v({node})={{kick_middle{sign}{KICK}}}"
                                                          for node, sign in zip(PHASES, "--++")))
    elif start in ("rest", "standing"):
        supply = f"pwl(0 0 1n {vdd})"
        uic = "uic"
    elif start == "continue":
        if nodeset is None:
            raise BenchError("a continued start needs the file of node voltages to go on from")
        initial = f".include {nodeset}"
    elif start in ("latch0101", "latch1010"):
        levels = [0 if bit == "0" else vdd for bit in start[-4:]]
        initial = ".ic " + " ".join(f"v({node})={level}" for node, level in zip(PHASES, levels))
    else:
        raise BenchError(f"unknown start {start}")
    data = path.with_suffix(".data").name
    if start == "standing":
        stops = "\n".join(f"stop when time > {RAMP_END:.3g} when v({node}) < {STANDING_LOW:g}" for node in PHASES)
        analysis = (f"{stops}\ntran {step:.3g} {stop:.6g} 0 {step:.3g} uic\n"
                    f"wrdata {data} all")
    elif sweep_to is not None:
        analysis = f"{temperature_sweep(sweep_to)}\nwrdata {data} all"
    elif settle is not None:
        nodes = " ".join(f"v({node})" for node in PHASES + SETTLE_NODES)
        analysis = settling_run(step, *settle, uic=uic) + f"\nwrdata {data} {nodes}"
    else:
        phases = " ".join(f"v({node})" for node in PHASES)
        analysis = f"tran {step:.3g} {stop:.3g} {save_from:.3g} {step:.3g} {uic}\nwrdata {data} {phases}"
        if start == "kick" and middle is None:
            analysis = kick_centre(step) + analysis
    fields = {
        "code": code, "vctrl": f"{vctrl:.4f}", "header": header, "netlist": netlist, "supply": supply,
        "temperature": f".temp {temp:g}" if temp is not None else "",
        "buffers": buffers() if loaded else "",
        "initial": initial, "analysis": analysis + ("\nrusage all" if counts else ""),
        "nodeset": f".include {nodeset}" if nodeset and start not in ("rest", "standing", "continue") else "",
    }
    for bit in range(6):
        fields[f"bit{bit}"] = f"{vdd if code >> bit & 1 else 0}"
    path.write_text(string.Template(TEMPLATE.read_text()).substitute(fields))
    return path


def _waves(path):
    data = Path(path).with_suffix(".data")
    names = ["time"] + [f"v({node})" for node in PHASES]
    table = ngspice.read_table(data, names)
    return table["time"], [table[name] for name in names[1:]]


def _run(path):
    ngspice.run(path, log=Path(path).with_suffix(".log"))
    return _waves(path)


def ring_frequency(time, value, least_cycles=4):
    """Mean frequency in Hz of one ring node, sliced at the middle of its swing."""
    value = np.asarray(value, dtype=float)
    if value.size == 0:
        raise measure.MeasureError("an empty waveform")
    level = 0.5 * (value.max() + value.min())
    return measure.frequency(time, value, level, least_cycles=least_cycles)


def frequency(header, netlist, workdir, vdd, code, vctrl, loaded=True, name=None, nodeset=None,
              temp=None, expected=None):
    """Ring frequency in Hz for one band code and vctrl, with the buffers as load unless loaded is False.

    The bare case (loaded False) has neither buffers nor any estimated wire load. expected, a
    frequency in Hz, sets a shorter deck and a step to match. The time step is at most 1/50 of
    the measured period; a run whose step was too coarse is repeated with a finer one, and a
    short deck that holds too few periods is repeated longer.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    kind = "loaded" if loaded else "bare"
    name = name or f"f_{kind}_{code}_{vctrl:.3f}" + (f"_{temp:g}C" if temp is not None else "")
    source = netlist if loaded else bare_netlist(netlist, workdir)
    step, stop = (BUFFERED_STEP if loaded else BARE_STEP), STOP
    if expected:
        step = min(step * 3, 1.0 / (STEPS_PER_CYCLE * 1.25 * expected))
        stop = SETTLE + MEASURED_CYCLES / expected + OFF_GRID * step
    for _ in range(3):
        deck = write_deck(workdir / f"{name}.sp", header, source, vdd, code, vctrl, loaded=loaded, step=step,
                          stop=stop, nodeset=nodeset, temp=temp)
        time, phases = _run(deck)
        try:
            value = ring_frequency(time, phases[0])
        except measure.MeasureError as error:
            if stop >= STOP:
                raise BenchError(f"{deck.name}: no oscillation ({error})") from error
            stop = max(STOP, 2 * stop - SETTLE) + OFF_GRID * step
            continue
        if step <= 1.0 / (STEPS_PER_CYCLE * value):
            return value
        step = 1.0 / (60 * value)
        stop = max(stop, SETTLE + MEASURED_CYCLES / value + OFF_GRID * step)
    raise BenchError(f"{name}: step did not converge")


def operating_point(header, netlist, workdir, vdd, vctrl, temp, name="operating_point"):
    """A file of .nodeset lines from one solved operating point of the buffered ring.

    Every buffered deck at temp starts its operating point from these voltages, which saves
    gmin stepping in each. The point is solved at 27 C and followed in temperature steps, which
    converges at ff and -40 C too. It holds the ring at its metastable point (a DC solution
    ignores .ic) in band code GUESS_CODE at vctrl. The ring nodes are left out, since each deck
    sets them.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = write_deck(workdir / f"{name}.sp", header, netlist, vdd, GUESS_CODE, vctrl, sweep_to=temp)
    ngspice.run(deck)
    skip = set(PHASES) | {"vdd", "vss", "control", "vctrl", "temp-sweep"} | {f"bit{bit}" for bit in range(6)}
    skip |= {f"b{bit}" for bit in range(6)}
    path = workdir / f"{name}.inc"
    path.write_text("* starting guess of the operating point, written by benches/vco.py\n"
                    + ngspice.nodesets(deck.with_suffix(".data"), skip))
    return path


def corner_temp(header):
    """The corner's temperature: SIGNOFF_TEMP, or else the header's .temp line."""
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    text = Path(header).read_text(errors="replace")
    found = re.findall(r"^\s*\.temp\s+([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BenchError(f"{header} sets no temperature and SIGNOFF_TEMP is not set")
    return float(found[-1])


def parse_window(text):
    """vref_lo and vref_hi from the window deck's log; a missing or garbled value raises."""
    values = {}
    for name in ("vref_lo_v", "vref_hi_v"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the window log holds {len(found)} lines of {name}, not one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} reads '{found[0]}', not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} reads '{found[0]}', not a number")
    low, high = values["vref_lo_v"], values["vref_hi_v"]
    if not 0 < low < high:
        raise BenchError(f"window {low} to {high} V is not a window")
    return low, high


def window(header, netlist, workdir, temp=None):
    """vref_lo and vref_hi of the bias block from an operating point, at the header's temperature or temp."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / ("window.sp" if temp is None else f"window_{temp:g}C.sp")
    deck.write_text(
        "* vco: control window from the bias ladder\n"
        f".include {header}\n.include {netlist}\n"
        + (f".temp {temp:g}\n" if temp is not None else "")
        + "Vground vss 0 0\nVsupply vdd vss {vdd}\n"
        "Xbias vdd vss vref_lo vref_hi nbias pcp ncp bias\n"
        ".control\nset num_threads=1\nop\n"
        "let vref_lo_v = v(vref_lo)\nlet vref_hi_v = v(vref_hi)\n"
        "echo \"vref_lo_v = $&vref_lo_v\"\necho \"vref_hi_v = $&vref_hi_v\"\nquit 0\n.endc\n.end\n")
    return parse_window(ngspice.run(deck))


def settling_run(step, block, blocks, judged, bias_level, first=0, uic=""):
    """Control lines of a start-up run that stops once settled and judged (see SETTLE_BLOCK_PERIODS).

    The run pauses at the end of every block, measures it, and goes on to the next block until the
    window opens, then runs the judged time more. The window opens after `first` blocks at the
    earliest, so the blocks before the last few of those are not measured. The run stops after
    `blocks` blocks if it never settles. It echoes the window's start (0 when it never opened) as
    window_opens.
    """
    nodes = " ".join(f"v({node})" for node in PHASES + SETTLE_NODES)
    stop = blocks * block + judged + OFF_GRID * step
    skipped = max(0, first - SETTLED_BLOCKS - 1)
    return "\n".join([
        f"save {nodes}",
        f"let count = {skipped}", "let steady = 0", "let opens = 0", "let core_last = -1",
        f"stop when time > {(skipped + 1) * block:.6g}",
        f"tran {step:.3g} {stop:.6g} 0 {step:.3g} {uic}".rstrip(),
        "while opens = 0",
        f"  let block_from = count * {block:.6g}",
        f"  let block_to = block_from + {block:.6g}",
        "  meas tran core_mean avg v(xring.vcore) from=$&block_from to=$&block_to",
        "  meas tran bias_mean avg v(nbias) from=$&block_from to=$&block_to",
        "  let steady = steady + 1",
        f"  if ( abs(core_mean - core_last) > {CORE_TOLERANCE:g} or abs(bias_mean - {bias_level:.6g}) > "
        f"{BIAS_TOLERANCE * bias_level:.6g} )",
        "    let steady = 0",
        "  end",
        "  let core_last = core_mean",
        "  let count = count + 1",
        f"  if ( steady >= {SETTLED_BLOCKS} and count >= {first} )",
        "    let opens = block_to",
        "    break",
        "  end",
        f"  if count >= {blocks}",
        "    break",
        "  end",
        "  delete all",
        f"  let block_next = block_to + {block:.6g}",
        "  stop when time > $&block_next",
        "  resume",
        "end",
        "delete all",
        "if opens > 0",
        f"  let judged_to = opens + {judged:.6g}",
        "  stop when time > $&judged_to",
        "  resume",
        "end",
        'echo "window_opens = $&opens"',
    ])


def block_means(time, value, block, count):
    """Means of value over the first `count` blocks of `block` seconds from time 0."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))))
    edges = np.arange(count + 1) * block
    return np.diff(np.interp(edges, time, area)) / block


def settled_from(time, bias, core, bias_level, block, first=0):
    """Start of the judged window by the rule of SETTLE_BLOCK_PERIODS, or None when the run never settled.

    time, bias (nbias) and core (the ring's core supply) are the run's saved points from time 0,
    and bias_level is nbias at the operating point. Only whole blocks inside the run count, and the
    window opens after `first` blocks at the earliest.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not 0.0 <= time[0] < 0.01 * block or not np.all(np.diff(time) > 0):
        raise measure.MeasureError("the settling needs the run's points from its start in order")
    for wave in (bias, core):
        if np.shape(wave) != time.shape or not np.all(np.isfinite(wave)):
            raise measure.MeasureError("a settling wave is garbled or differs in length from the time axis")
    if not (math.isfinite(bias_level) and bias_level > 0 and block > 0):
        raise measure.MeasureError("the settling needs a positive bias level and block")
    count = int(time[-1] / block * (1 + 1e-9))
    biases = block_means(time, bias, block, count)
    cores = block_means(time, core, block, count)
    steady = 0
    for index in range(1, count):
        if (abs(cores[index] - cores[index - 1]) <= CORE_TOLERANCE
                and abs(biases[index] - bias_level) <= BIAS_TOLERANCE * bias_level):
            steady += 1
        else:
            steady = 0
        if steady >= SETTLED_BLOCKS and index + 1 >= first:
            return (index + 1) * block
    return None


def bias_level(nodeset):
    """nbias at the operating point, from the .nodeset file of `operating_point`."""
    if nodeset is None:
        raise BenchError("a start is judged against nbias at the operating point, and no nodeset was given")
    found = re.findall(r"^\.nodeset\s+v\(nbias\)\s*=\s*(\S+)", Path(nodeset).read_text(errors="replace"),
                       re.MULTILINE | re.IGNORECASE)
    try:
        level = float(found[-1])
    except (IndexError, ValueError):
        raise BenchError(f"{nodeset} holds no readable nbias") from None
    if not (math.isfinite(level) and level > 0):
        raise BenchError(f"{nodeset} sets nbias to {level}")
    return level


def start_gaps(header, netlist, workdir, vdd, code, vctrl, start, expected, nodeset=None):
    """The largest gap error in degrees once a start has settled, the frequency there, and the window's start.

    The gap error is None when the start never settled or fewer than JUDGED_CYCLES periods fall in
    the judged window, and the frequency is None when the ring stands. expected is the band's
    settled frequency.
    """
    Path(workdir).mkdir(parents=True, exist_ok=True)
    level = bias_level(nodeset)
    step = 1.0 / (START_STEPS_PER_CYCLE * expected)
    block = SETTLE_BLOCK_PERIODS / expected
    name = f"start_{start}_{code}"
    handover = 0.0
    if start == "rest":
        handover, nodeset = standing(header, netlist, workdir, vdd, code, vctrl, name, STANDING_STEPS * step)
    latest = (REST_LATEST if start == "rest" else LATCHED_LATEST) - handover
    first = math.ceil((REST_JUDGED_FROM - handover) / block) if start == "rest" else 0
    settle = (block, math.ceil(latest / block), 2 * JUDGED_CYCLES / expected, level, first)
    deck = write_deck(Path(workdir) / f"{name}.sp", header, netlist, vdd, code, vctrl,
                      start="continue" if start == "rest" else start, step=step, nodeset=nodeset, settle=settle,
                      counts=True)
    table = _run_settling(deck)
    opens = settled_from(table["time"], table["v(nbias)"], table["v(xring.vcore)"], level, block, first)
    if opens is None:
        return None, None, None
    window = table["time"] >= opens
    phases = [table[f"v({node})"] for node in PHASES]
    error = vco_sweep.gap_error_deg(table["time"], phases, opens, least_cycles=JUDGED_CYCLES)
    try:
        running = ring_frequency(table["time"][window], phases[0][window], least_cycles=2)
    except measure.MeasureError:
        running = None
    return error, running, handover + opens


def standing(header, netlist, workdir, vdd, code, vctrl, name, step):
    """Run a start from rest while the ring stands; return the time it stopped and a file of .ic lines there."""
    deck = write_deck(Path(workdir) / f"{name}_standing.sp", header, netlist, vdd, code, vctrl, start="standing",
                      step=step, stop=REST_JUDGED_FROM, counts=True)
    ngspice.run(deck, log=deck.with_suffix(".log"))
    data = deck.with_suffix(".data")
    handover = ngspice.read_table(data, ["time"])["time"][-1]
    if not 0 < handover <= REST_JUDGED_FROM * (1 + 1e-6):
        raise BenchError(f"{deck.name} stopped at {handover} s")
    skip = {"vdd", "vss", "control"} | {f"bit{bit}" for bit in range(6)}
    path = deck.with_suffix(".inc")
    path.write_text(f"* node voltages at {handover:.6g} s from rest, written by benches/vco.py\n"
                    + ngspice.nodesets(data, skip).replace(".nodeset ", ".ic "))
    return handover, path


def _run_settling(path):
    ngspice.run(path, log=Path(path).with_suffix(".log"))
    data = Path(path).with_suffix(".data")
    return ngspice.read_table(data, ["time"] + [f"v({node})" for node in PHASES + SETTLE_NODES])


class Oscillator(vco_sweep.CountedOscillator):
    """Buffered-ring frequencies at one temperature and window, kept once run.

    It is vco_sweep.CountedOscillator with this bench's order of arguments, so the loop and model
    benches choose their bands as this bench does:

        oscillator = Oscillator(header, netlist, workdir, vdd, (low, high), nodeset=guess)
        chosen = bands.search(oscillator)
        band = chosen[bands.choose(target_hz, chosen)]
    """

    def __init__(self, header, netlist, workdir, vdd, window, pool=None, nodeset=None, temp=None, guide=None):
        super().__init__(header, netlist, workdir, vdd, window, nodeset=nodeset, temp=temp, pool=pool, guide=guide)


def drift(chosen, there):
    """drift_room_pct of the chosen bands against the same codes run at another temperature."""
    codes = [band.code for band in chosen]
    tops = there([(code, "high") for code in codes])
    bottoms = there([(code, "low") for code in codes])
    return bands.drift_room_pct(chosen, [bands.Band(code, bottom, top)
                                         for code, bottom, top in zip(codes, bottoms, tops)])


def plot(curves, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for code, (volts, freqs) in curves.items():
        axes.plot(volts, np.asarray(freqs) / 1e6, marker="o", markersize=3, label=f"code {code}")
    axes.axhspan(400, 800, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f (MHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def other_temperatures(temp):
    """The ends of the temperature range other than temp: the far end, or both from inside the range."""
    ends = [end for end in TEMPERATURE_ENDS if abs(end - temp) > 1.0]
    if len(ends) == 2 and abs(temp - 27.0) > 1.0:
        raise BenchError(f"{temp:g} C is neither an end of the range nor 27 C")
    return ends


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the tuning curves to this PNG")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2, 3))
    options = parser.parse_args()

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"vco: environment variable {missing} is not set", file=sys.stderr)
        return 2
    workdir.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER") or Path(header).stem
    errors = (BenchError, bands.BandError, ngspice.SimulationError, measure.MeasureError, vco_sweep.SweepError)

    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else corner_vdd(header)
        temp = corner_temp(header)
        low, high = window(header, netlist, workdir)
        with (ThreadPoolExecutor(max_workers=options.jobs) if options.jobs > 1 else nullcontext(Serial())) as pool:
            # on one core each deck runs in turn, sized from every deck before it
            shared = pool if options.jobs > 1 else None
            guess = operating_point(header, netlist, workdir, vdd, 0.5 * (low + high), temp)
            here = Oscillator(header, netlist, workdir, vdd, (low, high), shared, nodeset=guess)

            # Top code, then the rule. Three periods of the top code are not enough for the kick to
            # die out (1525 against 1513 MHz at tt, and the bare ring 1.3% high), so these two
            # decks run at least SETTLE before they are timed.
            f_top_loaded, top_middle = vco_sweep.counted_deck(header, netlist, workdir, vdd, 63, high, None,
                                                              nodeset=guess, least_settle=SETTLE)
            here.known[(63, high)] = f_top_loaded
            here.middles[(63, high)] = top_middle
            bare = pool.submit(vco_sweep.counted_frequency, header, netlist, workdir, vdd, 63, high,
                               f_top_loaded / BARE_GUESS_RATIO, loaded=False, least_settle=SETTLE)
            table = bands.Table(here)
            chosen = bands.search(table)
            volts = [low + share * (high - low) for share in CURVE_POINTS]
            middle = here([(band.code, volts[1]) for band in chosen])

            # v2i limit in the highest band
            limit = pool.submit(here, [(chosen[-1].code, vdd)])
            spent = [("window, tuning, top and limit", cpu_seconds())]

            # drift to the other ends of the temperature range
            rooms = []
            for other in other_temperatures(temp):
                far_window = window(header, netlist, workdir, temp=other)
                far_guess = operating_point(header, netlist, workdir, vdd, sum(far_window) / 2, other,
                                            name=f"operating_point_{other:g}C")
                there = Oscillator(header, netlist, workdir, vdd, far_window, shared, nodeset=far_guess, temp=other,
                                   guide=here)
                rooms.append(drift(chosen, there))
            spent.append(("drift", cpu_seconds()))

            # starts in the lowest and highest chosen band
            cases = [(chosen[0].code, low, start, chosen[0].bottom) for start in STARTS]
            cases += [(chosen[-1].code, high, start, chosen[-1].top) for start in STARTS]
            gaps = list(pool.map(lambda case: start_gaps(header, netlist, workdir, vdd, *case, nodeset=guess),
                                 cases))
            f_bare, f_limit = bare.result(), limit.result()[0]
            spent.append(("starts", cpu_seconds()))
    except errors as error:
        print("vco: " + str(error).replace("=", ":"), file=sys.stderr)
        return 1

    curves = {band.code: (volts, [band.bottom, value, band.top]) for band, value in zip(chosen, middle)}
    for code, (_, freqs) in curves.items():
        print(f"band code {code}: " + ", ".join(f"{f / 1e6:.1f}" for f in freqs) + " MHz", file=sys.stderr)
    for (code, _, start, _), (error, running, opens) in zip(cases, gaps):
        if opens is None:
            verdict = "not settled"
        elif error is not None:
            verdict = f"worst gap {error:.2f} degrees from 90, judged from {opens * 1e9:.0f} ns"
        elif running is not None:
            verdict = f"runs at {running / 1e6:.1f} MHz at the end, too slow for {JUDGED_CYCLES} periods there"
        else:
            verdict = "stands"
        print(f"start {start} code {code}: {verdict}", file=sys.stderr)
    # parts overlap when the decks run on a pool
    print("CPU s: " + ", ".join(f"{name} {now - before:.0f}"
                                for (name, now), before in zip(spent, [0.0] + [now for _, now in spent])),
          file=sys.stderr)
    print(f"band rule: {table.asked} simulations at the window ends", file=sys.stderr)
    print(f"oscillator decks: {len(here.known)} here, {here.found} of them finding their own middle",
          file=sys.stderr)

    try:
        figures = vco_sweep.band_figures([curves[band.code] for band in chosen])
    except vco_sweep.SweepError as error:
        print("vco: " + str(error).replace("=", ":"), file=sys.stderr)
        return 1

    print(f"band_count = {len(chosen)}")
    for index, band in enumerate(chosen):
        print(f"band_code_{index} = {band.code}")
    print(f"fmin_mhz = {figures['fmin'] / 1e6:.2f}")
    print(f"fmax_mhz = {figures['fmax'] / 1e6:.2f}")
    print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
    print(f"span_min = {figures['span_min']:.4f}")
    print(f"spacing_max = {figures['spacing_max']:.4f}")
    print(f"kvco_min_per_v = {figures['kvco_min_per_v']:.4f}")
    print(f"kvco_max_per_v = {figures['kvco_max_per_v']:.4f}")
    print(f"vref_lo_v = {low:.4f}")
    print(f"vref_hi_v = {high:.4f}")
    print(f"f_top_loaded_mhz = {f_top_loaded / 1e6:.2f}")
    print(f"f_top_bare_mhz = {f_bare / 1e6:.2f}")
    print(f"top_loaded_over_bare = {f_top_loaded / f_bare:.4f}")
    print(f"f_vlimit_mhz = {f_limit / 1e6:.2f}")
    print(f"drift_room_min_pct = {min(rooms):.2f}")
    judged = [error for error, _, _ in gaps if error is not None]
    if judged:
        print(f"start_gap_error_max_deg = {max(judged):.3f}")
    print(f"start_unjudged = {len(gaps) - len(judged)}")
    print(f"start_failures = {sum(1 for error, _, _ in gaps if error is None or error > GAP_LIMIT_DEG)}")
    print(f"bench_cpu_s = {cpu_seconds():.0f}")

    if options.plot:
        plot(curves, options.plot, f"bench vco, {corner}, schematic: tuning curves of the chosen bands")
    return 0


if __name__ == "__main__":
    sys.exit(main())
