#!/usr/bin/env python3
"""divider bench: mmd and retime at 800 MHz through a ratio sequence, highest counting clock, power and clock load."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coiquad import mash, measure, ngspice  # noqa: E402

PERIOD = 1.25e-9
STEPS_PER_CLOCK = 50

# Every ratio of the modulator's range once each way, then the steps across the 7/8 and 15/16
# range boundaries that a MASH 1-1-1 makes around Nint 8 and 12 to 16.
SEQUENCE = (list(range(5, 21)) + list(range(19, 4, -1))
            + [12, 16, 9, 16, 15, 16, 8, 7, 8, 5, 12, 9, 13, 20, 13])

# The modulator changes the ratio a few ns after each fb_clk rising edge.
RATIO_DELAY = 2e-9

# A ratio set after fb_clk edge k governs the interval from edge k+2 to edge k+3.
LATENCY = 2

COUNT_RATIO = 8
COUNT_LOW = 1.0e9
COUNT_HIGH = 4.0e9
COUNT_STEPS = 7
COUNT_INTERVALS = 8
COUNT_SKIP = 2

POWER_RATIO = 16
POWER_START = 40e-9
POWER_STOP = 100e-9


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


def write_deck(path, header, netlist, vdd, period, stop, ratio, changes=(), data="divider.txt"):
    lines = [
        "* divider run",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'mmd.sp'}",
        "",
        "* divider and its drivers on separate supplies, so the divider's own power can be read",
        f"Vdivider vdd 0 {vdd}",
        f"Vdrive vdd_drive 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* clock from 50 ps source edges through two kit inverters, then a 0 V sense source",
        f"Vclock clock_source 0 pulse(0 {vdd} 0.2n 50p 50p {period / 2 - 50e-12:.5e} {period:.5e})",
        *inverter("Dclock1", "clock_b", "clock_source", 1.68, 0.84),
        *inverter("Dclock2", "clock_drive", "clock_b", 3.36, 1.68),
        "Vsense clock_drive clk 0",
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
        f".tran {period / STEPS_PER_CLOCK:.4e} {stop:.5e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save fb_clk clk vsense#branch vdivider#branch",
        "run",
        f"wrdata {data} v(fb_clk) v(clk) i(vsense) i(vdivider)",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(workdir, name, *args, **kwargs):
    deck = Path(workdir) / f"{name}.sp"
    data = f"{name}.txt"
    write_deck(deck, *args, data=data, **kwargs)
    ngspice.run(deck, cwd=workdir)
    return ngspice.read_table(Path(workdir) / data, ["time", "v(fb_clk)", "v(clk)", "i(vsense)", "i(vdivider)"])


def feedback_edges(table, vdd):
    rises = measure.crossings(table["time"], table["v(fb_clk)"], vdd / 2, "rise")
    falls = measure.crossings(table["time"], table["v(fb_clk)"], vdd / 2, "fall")
    return rises, falls


def sequence_run(header, netlist, workdir, vdd):
    """Ratio errors over SEQUENCE and the shortest fb_clk high and low times, in clk cycles."""
    settle = simulate(workdir, "settle", header, netlist, vdd, PERIOD, 45e-9, COUNT_RATIO)
    rises, _ = feedback_edges(settle, vdd)
    rises = rises[rises < 40e-9]
    if rises.size < 3:
        raise BenchError(f"fb_clk rose {rises.size} times in 40 ns at ratio {COUNT_RATIO}")
    reference = rises[-1]

    # predicted edges, assuming every interval is right; a wrong one shifts later changes, which adds errors
    expected = [COUNT_RATIO] * LATENCY + SEQUENCE
    predicted = reference + PERIOD * np.concatenate(([0], np.cumsum(expected)))
    changes = [(predicted[k] + RATIO_DELAY, ratio) for k, ratio in enumerate(SEQUENCE)]
    table = simulate(workdir, "sequence", header, netlist, vdd, PERIOD, predicted[-1] + 6 * PERIOD,
                     COUNT_RATIO, changes)

    rises, falls = feedback_edges(table, vdd)
    start = np.argmin(np.abs(rises - reference))
    if abs(rises[start] - reference) > 0.1 * PERIOD:
        raise BenchError("the sequence run does not follow the settling run")
    rises = rises[start:]
    measured = np.rint(np.diff(rises) / PERIOD).astype(int)
    errors = mash.sequence_errors(measured[:len(expected)], expected)

    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise BenchError("fb_clk rising and falling edges do not alternate")
    high = (falls - rises[:-1]) / PERIOD
    low = (rises[1:] - falls) / PERIOD
    return errors, len(expected), float(high.min()), float(low.min())


def counts_at(header, netlist, workdir, vdd, frequency):
    period = 1.0 / frequency
    # the first fb_clk edge can take up to three intervals after power-up
    stop = 0.2e-9 + (COUNT_INTERVALS + COUNT_SKIP + 4) * COUNT_RATIO * period
    table = simulate(workdir, "count", header, netlist, vdd, period, stop, COUNT_RATIO)
    rises, _ = feedback_edges(table, vdd)
    intervals = np.diff(rises)[COUNT_SKIP:] / period
    return intervals.size >= COUNT_INTERVALS and bool(np.all(np.abs(intervals - COUNT_RATIO) < 0.1))


def highest_count(header, netlist, workdir, vdd):
    """Bisection over the clock frequency, a fixed number of steps; 0 if the bottom fails."""
    if not counts_at(header, netlist, workdir, vdd, COUNT_LOW):
        return 0.0
    low, high = COUNT_LOW, COUNT_HIGH
    for _ in range(COUNT_STEPS):
        middle = 0.5 * (low + high)
        if counts_at(header, netlist, workdir, vdd, middle):
            low = middle
        else:
            high = middle
    return low


def power_run(header, netlist, workdir, vdd):
    """Divider supply power and the clock charge per rising edge over vdd, at ratio 16."""
    table = simulate(workdir, "power", header, netlist, vdd, PERIOD, POWER_STOP, POWER_RATIO)
    time = table["time"]
    window = (time >= POWER_START) & (time <= POWER_STOP)
    time = time[window]
    supply = -table["i(vdivider)"][window]
    power = vdd * np.trapezoid(supply, time) / (time[-1] - time[0])

    clock = table["v(clk)"][window]
    sense = table["i(vsense)"][window]
    rising = np.gradient(clock, time) > 0
    charge = np.trapezoid(np.where(rising, sense, 0.0), time)
    edges = measure.crossings(time, clock, vdd / 2, "rise").size
    if edges < 10:
        raise BenchError(f"only {edges} clock edges in the power window")
    return power, charge / edges / vdd


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"divider: environment variable {missing} is not set", file=sys.stderr)
        return 2
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        vdd = corner_vdd(header)
        errors, checked, high, low = sequence_run(header, netlist, workdir, vdd)
        power, capacitance = power_run(header, netlist, workdir, vdd)
        fmax = highest_count(header, netlist, workdir, vdd)
    except (BenchError, ngspice.SimulationError, measure.MeasureError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1

    print(f"ratio_errors = {errors}")
    print(f"ratio_intervals = {checked}")
    print(f"fb_high_min_cycles = {high:.3f}")
    print(f"fb_low_min_cycles = {low:.3f}")
    print(f"fmax_count_mhz = {fmax / 1e6:.1f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"clk_cap_ff = {capacitance * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
