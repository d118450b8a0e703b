#!/usr/bin/env python3
"""divider bench: mmd and retime through every ratio at 800 MHz and up to the highest counting clock, and a start from stale registers."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coiquad import divider, measure, ngspice  # noqa: E402

PERIOD = 1.25e-9
CLOCK_START = 0.2e-9

# At 800 MHz, ten steps a clk cycle move no fb_clk edge by more than 3 ps against 25.
STEPS_PER_CLOCK = 10

# A ratio set after fb_clk edge k governs the interval from edge k+2 to edge k+3.
LATENCY = 2
RESET_RATIO = 8
TAIL_CYCLES = 2

# A settle run at 800 MHz and the reset ratio gives the clock phase of the first fb_clk edge after
# the operating point. Every sequence run starts the same way, and a counting run's clock moves to
# its own period one cycle after that edge, since a divider started from its operating point at 3
# GHz can take ten cycles more to its first edge, and a different number at each clock. The
# reference is the edge that follows, a reset interval later.
SETTLE_INTERVALS = 4

# Every ratio from 5 to 20 once, each step one a MASH 1-1-1 can make around some Nint from 8
# to 16, crossing both range boundaries in each direction. The 800 MHz run and every counting run
# step through it.
COUNT_SEQUENCE = [5, 12, 6, 11, 7, 10, 8, 9, 13, 16, 14, 20, 15, 19, 17, 18]

# The counting limit is searched on a 100 MHz grid from the 800 MHz run, the lowest counting run,
# to 3.9 GHz. The search starts from a guess made from the settle run: the limit times the lag of
# the first steady fb_clk edge behind its clock edge came to 0.81 to 0.85 at tt, ss and ff (3000,
# 2300 and 3600 MHz against lags of 284, 352 and 230 ps), so the guess is 0.83 over the lag. A
# wrong guess costs runs, not accuracy. A clock is first tried with a short run that ends after
# the first two ratios of the sequence (5 and 12), since the step from 8 to 5 has failed first at
# every corner so far, and only a clock that passes it gets the whole sequence. The guess skips
# the short run when the clock above it fails. The short run is the same deck with an earlier
# stop, so its intervals are those of the whole run.
COUNT_LOW = 0.8e9
COUNT_HIGH = 4.0e9
COUNT_FINE = 0.1e9
LIMIT_TIMES_LAG = 0.83
PROBE_RATIOS = 2

# The modulator changes the ratio 1.5 clk cycles after each fb_clk rising edge (1.9 ns at 800 MHz),
# well clear of the capture aperture that opens one clk cycle plus 0.25 ns before the next edge.
COUNT_DELAY_CYCLES = 1.5

# The reference edge must lie within this many clk cycles of its prediction. The delay from a
# clock edge to fb_clk hardly changes with the clock (284 and 277 ps at 0.8 and 3.1 GHz, tt), so an
# edge further off is a wrong count.
PHASE_TOLERANCE = 0.5

# Start from a stale ratio register: every register holds ratio 31 with cells 2 and 3 enabled, as an
# operating point solved with the divider clock still can leave it. The ratio loaded at the first
# output edge governs the interval after the next one, so the interval that follows the first fb_clk
# edge may still count the stale ratio, and every later one must count START_RATIO.
START_RATIO = 15
START_STALE = 31
START_INTERVALS = 4


class BenchError(RuntimeError):
    pass


def corner_vdd(header):
    for line in Path(header).read_text(errors="replace").splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[2])
    raise BenchError(f"{header} sets no vdd")


def fet(name, kind, drain, gate, source, width):
    model = "sky130_fd_pr__pfet_01v8" if kind == "p" else "sky130_fd_pr__nfet_01v8"
    area = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return (f"X{name} {drain} {gate} {source} {source} {model} w={width} l=0.15 "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def inverter(name, output, source, wp, wn):
    return [fet(f"{name}_p", "p", output, source, "vdd_drive", wp),
            fet(f"{name}_n", "n", output, source, "vss", wn)]


def ratio_levels(ratio, bit, vdd):
    # the source is inverted by its driver
    return 0.0 if (ratio >> bit) & 1 else vdd


def ratio_sources(vdd, ratio, changes=()):
    """One PWL source a bit, starting at ratio and moving to each (time, ratio) in changes."""
    lines = []
    for bit in range(5):
        points = [(0.0, ratio_levels(ratio, bit, vdd))]
        for time, value in changes:
            points.append((time, points[-1][1]))
            points.append((time + 100e-12, ratio_levels(value, bit, vdd)))
        text = " ".join(f"{t:.5e} {v:g}" for t, v in points)
        lines.append(f"Vratio{bit} ratio{bit}_b 0 pwl({text})")
        lines += inverter(f"Dratio{bit}", f"r{bit}", f"ratio{bit}_b", 0.84, 0.42)
    return lines


def clock_edges(period, count, switch=None):
    """Start times of the clock source's first count rising edges, at PERIOD up to edge switch and at period after it."""
    index = np.arange(count)
    if switch is None:
        return CLOCK_START + index * period
    return CLOCK_START + np.where(index < switch, index * PERIOD, switch * PERIOD + (index - switch) * period)


def clock_source(vdd, period, stop, switch=None):
    """The clock source, with 50 ps edges and a high time of half its cycle less one edge."""
    if switch is None:
        return [f"Vclock clock_source 0 pulse(0 {vdd} {CLOCK_START:.5e} 50p 50p {period / 2 - 50e-12:.5e} {period:.5e})"]
    count = switch + int(np.ceil((stop - CLOCK_START - switch * PERIOD) / period)) + 1
    starts = clock_edges(period, count, switch)
    cycles = np.where(np.arange(count) < switch, PERIOD, period)
    points = [(0.0, 0.0)]
    for start, cycle in zip(starts, cycles):
        points += [(start, 0.0), (start + 50e-12, vdd), (start + cycle / 2, vdd), (start + cycle / 2 + 50e-12, 0.0)]
    lines = ["Vclock clock_source 0 pwl("]
    for first in range(0, len(points), 8):
        lines.append("+ " + " ".join(f"{time:.5e} {level:g}" for time, level in points[first:first + 8]))
    lines.append("+ )")
    return lines


def control(data):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save fb_clk clk divided", "run",
            f"wrdata {data} v(fb_clk) v(clk) v(divided)", ".endc"]


def write_deck(path, header, netlist, vdd, period, stop, ratio, changes=(), data="divider.txt",
               steps=STEPS_PER_CLOCK, extra=(), switch=None):
    lines = [
        "* divider run",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'mmd.sp'}",
        "",
        "* divider and its drivers on separate supplies",
        f"Vdivider vdd 0 {vdd}",
        f"Vdrive vdd_drive 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* clock through copies of the buffer's last two stages: its output stage as load, then its tap",
        *clock_source(vdd, period, stop, switch),
        *inverter("Dclock1", "clock_b", "clock_source", 4.0, 2.0),
        *inverter("Dclock_out", "clock_out", "clock_b", 12.0, 6.0),
        *inverter("Dclock_tap", "clk", "clock_b", 4.0, 2.0),
        "Cw_clock_out clock_out vss 50f $ the buffer's own clock load",
        "Cw_clk clk vss 5f $ 50 um from the tap to the divider",
        "",
        *ratio_sources(vdd, ratio, changes),
        "",
        "Xdivider clk r0 r1 r2 r3 r4 divided vdd vss mmd",
        "Xretime divided clk fb_clk vdd vss retime",
        "",
        "* fb_clk load: PFD and logic clock inputs",
        *inverter("Lfeedback", "fb_load", "fb_clk", 2.0, 1.0),
        "Cw_fb_clk fb_clk vss 10f $ about 100 um to the PFD and the logic",
        "",
        *extra,
        "* KLU takes the same steps as the default solver at 800 MHz for about a fifth less CPU",
        ".options klu",
        f".tran {period / steps:.4e} {stop:.5e}",
        *control(data),
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(workdir, name, *args, **kwargs):
    deck = Path(workdir) / f"{name}.sp"
    data = f"{name}.txt"
    write_deck(deck, *args, data=data, **kwargs)
    ngspice.run(deck, cwd=workdir)
    return ngspice.read_table(Path(workdir) / data, ["time", "v(fb_clk)", "v(clk)", "v(divided)"])


def feedback_edges(table, vdd):
    rises = measure.crossings(table["time"], table["v(fb_clk)"], vdd / 2, "rise")
    falls = measure.crossings(table["time"], table["v(fb_clk)"], vdd / 2, "fall")
    return rises, falls


def settle_edge(header, netlist, workdir, vdd, steps=STEPS_PER_CLOCK):
    """Time of the divider's first fb_clk edge at 800 MHz in a short run held at the reset ratio."""
    stop = CLOCK_START + SETTLE_INTERVALS * RESET_RATIO * PERIOD
    settle = simulate(workdir, "settle", header, netlist, vdd, PERIOD, stop, RESET_RATIO, steps=steps)
    rises, _ = feedback_edges(settle, vdd)
    return divider.first_steady_edge(rises, PERIOD, RESET_RATIO)


def sequence_run(header, netlist, workdir, vdd, period, sequence, ratio_delay, phase, name="sequence",
                 measure_lead=False, steps=STEPS_PER_CLOCK, counted=None):
    """Which intervals of the sequence were wrong, with the fb_clk high and low times in clk cycles.

    The run holds the reset ratio from its start and then steps through the sequence. phase is
    the clock phase of the settle run's first edge at 800 MHz. The clock moves to period one cycle
    after that edge, and the ratio changes are placed after the predicted fb_clk edges from the
    next one on, which is the reference. The intervals are counted from the reference edge that
    the run itself gave. With counted, the run stops after that many ratios of the sequence.

    Returns the wrong intervals, the expected ones, the high and low times and, with measure_lead,
    the time from each rising edge of the divider's own output, where the ratio register loads, to
    the fb_clk edge that follows it.
    """
    expected = [RESET_RATIO] * LATENCY + list(sequence)
    settled, lag = phase
    switch = None if period == PERIOD else settled + 1
    first = settled + RESET_RATIO
    indices = first + np.concatenate(([0], np.cumsum(expected)))
    predicted = clock_edges(period, indices[-1] + 1, switch)[indices] + lag
    reference = predicted[0]
    changes = [(predicted[k] + ratio_delay, ratio) for k, ratio in enumerate(sequence)]
    if counted is not None:
        expected = expected[:LATENCY + counted]
    stop = predicted[len(expected)] + TAIL_CYCLES * period

    table = simulate(workdir, name, header, netlist, vdd, period, stop, RESET_RATIO, changes, steps=steps,
                     switch=switch)
    rises, falls = feedback_edges(table, vdd)
    rises = divider.edges_from(rises, reference, period, PHASE_TOLERANCE)
    wrong = divider.interval_errors(divider.intervals_cycles(rises, period), expected)
    high, low = divider.pulse_widths(rises, falls, period)
    if not measure_lead:
        return wrong, expected, high, low
    loads = measure.crossings(table["time"], table["v(divided)"], vdd / 2, "rise")
    return wrong, expected, high, low, divider.leads(loads, rises)


def counts_at(header, netlist, workdir, vdd, frequency, sequence, failures, phase, steps=STEPS_PER_CLOCK,
              counted=None):
    """True when every interval of the sequence, or of its first counted ratios, is right with clk at frequency.

    The first ratio whose interval is wrong is kept in failures, keyed by frequency.
    """
    period = 1.0 / frequency
    wrong, expected, _, _ = sequence_run(header, netlist, workdir, vdd, period, sequence, COUNT_DELAY_CYCLES * period,
                                         phase, name="count", steps=steps, counted=counted)
    if np.any(wrong):
        failures[frequency] = expected[int(np.argmax(wrong))]
        return False
    return True


def stale_registers(vdd, ratio):
    """.ic line that loads the ratio register with ratio and enables cells 2 and 3.

    Each register stores the complement of its bit, so a set bit is a low q and a high z.
    """
    nodes = {}
    for bit in range(5):
        level = vdd if (ratio >> bit) & 1 else 0.0
        nodes[f"xdivider.xratio{bit}.z"] = level
        nodes[f"xdivider.pb{bit}"] = vdd - level
    for register in ("xenable2", "xenable3"):
        nodes[f"xdivider.{register}.z"] = vdd
    nodes.update({"xdivider.en2_b": 0.0, "xdivider.en3_b": 0.0})
    return ".ic " + " ".join(f"v({name})={value:g}" for name, value in nodes.items())


def start_run(header, netlist, workdir, vdd, steps=STEPS_PER_CLOCK):
    """Clk cycles to the first fb_clk edge, and wrong intervals after the first, from a stale ratio register."""
    # room for a first edge a cycle late and a stale interval after it
    stop = CLOCK_START + (2 * (START_STALE + 1) + (START_INTERVALS - 1) * START_RATIO + TAIL_CYCLES) * PERIOD
    table = simulate(workdir, "start", header, netlist, vdd, PERIOD, stop, START_RATIO, steps=steps,
                     extra=[stale_registers(vdd, START_STALE)])
    rises, _ = feedback_edges(table, vdd)
    intervals = divider.intervals_cycles(rises, PERIOD)
    wrong = divider.interval_errors(intervals[1:], [START_RATIO] * (START_INTERVALS - 1))
    return (rises[0] - CLOCK_START) / PERIOD, int(np.count_nonzero(wrong))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratios", help="comma-separated ratios for the counting limit (default: 5 to 20)")
    parser.add_argument("--count-only", action="store_true",
                        help="skip the 800 MHz figures and the start run, and count at 800 MHz like any other clock")
    parser.add_argument("--no-count", action="store_true", help="skip the counting limit")
    parser.add_argument("--steps-per-clock", type=int, default=STEPS_PER_CLOCK, help="time steps a clk cycle")
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"divider: environment variable {missing} is not set", file=sys.stderr)
        return 2
    workdir.mkdir(parents=True, exist_ok=True)
    count_sequence = COUNT_SEQUENCE
    if args.ratios:
        count_sequence = [int(word) for word in args.ratios.split(",")]

    if args.steps_per_clock < 10:
        print("divider: fewer than 10 steps a clk cycle", file=sys.stderr)
        return 2
    steps = args.steps_per_clock

    failures = {}
    try:
        vdd = corner_vdd(header)
        phase = divider.clock_phase(settle_edge(header, netlist, workdir, vdd, steps), CLOCK_START, PERIOD)
        if not args.count_only:
            # the 800 MHz run is the lowest counting run as well
            wrong, _, high, low, lead = sequence_run(header, netlist, workdir, vdd, PERIOD, count_sequence,
                                                     COUNT_DELAY_CYCLES * PERIOD, phase, measure_lead=True,
                                                     steps=steps)
            if np.any(wrong):
                failures[COUNT_LOW] = ([RESET_RATIO] * LATENCY + count_sequence)[int(np.argmax(wrong))]
            start_first, start_wrong = start_run(header, netlist, workdir, vdd, steps)

        def counted(frequency, ratios=None):
            try:
                return counts_at(header, netlist, workdir, vdd, frequency, count_sequence, failures, phase, steps,
                                 ratios)
            except (BenchError, measure.MeasureError) as error:
                # Above the bottom frequency a divider that stops or glitches simply does not count.
                if frequency == COUNT_LOW:
                    raise
                print(f"divider: {frequency / 1e6:.1f} MHz: {error}", file=sys.stderr)
                failures[frequency] = 0
                return False

        def passes(frequency):
            if frequency == COUNT_LOW and not args.count_only:
                return not np.any(wrong)
            return counted(frequency)

        def probe(frequency):
            return counted(frequency, PROBE_RATIOS)

        if not args.no_count:
            guess = LIMIT_TIMES_LAG / phase[1] if phase[1] > 0 else COUNT_HIGH
            fmax = divider.highest_passing(passes, COUNT_LOW, COUNT_HIGH, COUNT_FINE, guess, probe)
    except (BenchError, ngspice.SimulationError, measure.MeasureError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1

    if not args.count_only:
        print(f"ratio_errors = {int(np.count_nonzero(wrong))}")
        print(f"ratio_intervals = {wrong.size}")
        print(f"fb_high_min_cycles = {high.min():.3f}")
        print(f"fb_low_min_cycles = {low.min():.3f}")
        print(f"load_lead_min_ps = {lead.min() * 1e12:.0f}")
        print(f"load_lead_max_ps = {lead.max() * 1e12:.0f}")
        print(f"start_first_edge_cycles = {start_first:.2f}")
        print(f"start_wrong_intervals = {start_wrong}")
    if not args.no_count:
        print(f"fmax_count_mhz = {fmax / 1e6:.1f}")
        above = [frequency for frequency in failures if frequency > fmax]
        if above:
            print(f"fmax_first_wrong_ratio = {failures[min(above)]}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
