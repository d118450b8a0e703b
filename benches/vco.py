#!/usr/bin/env python3
"""vco bench: tuning curves of the band table, window ends, v2i limit and start-up."""

import argparse
import math
import os
import re
import string
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coiquad import measure, ngspice, vco_sweep  # noqa: E402

TEMPLATE = ROOT / "benches" / "vco_tb_template.sp"

# Band table, lowest band first, as band_code values (the number of enabled
# head-source units). Neighbouring codes are about 1.15 apart; the frequency
# spacing this gives is printed as spacing_max. The loop bench takes its bands
# from here.
BANDS = (14, 16, 18, 21, 24, 28, 32, 37)

# vctrl points inside the window, as fractions from vref_lo to vref_hi
CURVE_POINTS = (0.0, 0.5, 1.0)

SETTLE = 8e-9
LOADED_STOP = 28e-9
START_STOP = 60e-9
START_WINDOW = 30e-9

# From rest the bias reference itself needs about 75 ns at tt before nbias is up, so
# that case runs longer and is judged from 140 to 180 ns.
REST_STOP = 180e-9
REST_WINDOW = 140e-9
STEPS_PER_CYCLE = 50

# Steps that divide the stop times evenly end in 'timestep too small' at the last point.
LOADED_STEP = 15.7e-12
BARE_STEP = 5.9e-12
START_STEP = 15.7e-12

# clock-input load for the taps when the netlist holds no divider and retime
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PARENTS = [ROOT / "spice" / "mmd.sp", ROOT / "spice" / "oscillator.sp"]



class BenchError(RuntimeError):
    pass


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


def _core(loaded):
    """The oscillator as in the loop, or v2i and ring alone for the bare top code."""
    if not loaded:
        return "Xv2i vctrl nbias pbias vdd vss v2i\nXring pbias b0 b1 b2 b3 b4 b5 p0 p90 p180 p270 vdd vss ring"
    # ratio 8 on the divider, the calibration ratio
    lines = ["Xosc vctrl nbias b0 b1 b2 b3 b4 b5 vss vss vss vdd vss clk0 clk90 clk180 clk270 fb_clk vdd vss oscillator"]
    for phase in ("clk0", "clk90", "clk180", "clk270"):
        lines.append(f"Xload_{phase} {phase} vss vss vdd vdd sink_{phase} sky130_fd_sc_hd__clkbuf_16")
        lines.append(f"Cload_{phase} {phase} vss 50f")
    return "\n".join(lines)


def temperature_sweep(temp):
    """A dc sweep of the temperature from 27 C to temp in steps of at most 7 C.

    Its last point is the operating point at temp, reached by continuation where a direct
    solution fails (ff and -40 C).
    """
    steps = max(1, math.ceil(abs(temp - 27.0) / 7.0))
    increment = (temp - 27.0) / steps or 1.0
    return f"dc temp 27 {temp:g} {increment:.6g}"


def write_deck(path, header, netlist, vdd, code, vctrl, loaded=True, start="kick",
               step=8e-12, stop=LOADED_STOP, save_from=SETTLE, nodeset=None, sweep_to=None):
    """Write one transient deck; start is 'kick', 'rest', 'latch0101' or 'latch1010'.

    nodeset names a file of .nodeset lines, the starting guess of the operating point.
    sweep_to, a temperature, writes a deck that solves the operating point from 27 C to that
    temperature in steps of at most 7 C and writes every node's voltage instead.
    """
    if not 0 <= code <= 63:
        raise BenchError(f"band code {code} is outside 0 to 63")
    path = Path(path)
    present = cells(netlist)
    needed = ("bias", "v2i", "ring") + (("outbuf", "dutyreg", "tspc23", "retime") if loaded else ())
    for cell in needed:
        if cell not in present:
            raise BenchError(f"{netlist} holds no subcircuit {cell}")
    prefix = "xosc." if loaded else ""
    supply = f"{vdd}"
    initial = ""
    uic = ""
    if start == "kick":
        initial = f".ic v({prefix}p0)=0 v({prefix}p90)=0 v({prefix}p180)={vdd} v({prefix}p270)={vdd}"
    elif start == "rest":
        supply = f"pwl(0 0 1n {vdd})"
        uic = "uic"
    elif start in ("latch0101", "latch1010"):
        levels = [0 if bit == "0" else vdd for bit in start[-4:]]
        initial = ".ic " + " ".join(f"v({prefix}{node})={level}" for node, level in
                                    zip(("p0", "p90", "p180", "p270"), levels))
    else:
        raise BenchError(f"unknown start {start}")
    data = path.with_suffix(".data").name
    phases = " ".join(f"v({prefix}{node})" for node in ("p0", "p90", "p180", "p270"))
    if sweep_to is not None:
        analysis = f"{temperature_sweep(sweep_to)}\nwrdata {data} all"
    else:
        analysis = f"tran {step:.3g} {stop:.3g} {save_from:.3g} {step:.3g} {uic}\nwrdata {data} {phases}"
    fields = {
        "code": code, "vctrl": f"{vctrl:.4f}", "header": header, "netlist": netlist,
"supply": supply, "core": _core(loaded), "prefix": prefix,
        "parents": "\n".join(f".include {path}" for path in PARENTS) if loaded else "",
        "kit_cells": KIT_CELLS,
        "initial": initial, "analysis": analysis,
        "nodeset": f".include {nodeset}" if nodeset and start != "rest" else "",
    }
    for bit in range(6):
        fields[f"bit{bit}"] = f"{vdd if code >> bit & 1 else 0}"
    text = string.Template(TEMPLATE.read_text()).substitute(fields)
    path.write_text(text)
    return path


def _waves(path):
    data = Path(path).with_suffix(".data")
    with open(data) as stream:
        prefix = "xosc." if "xosc." in stream.readline() else ""
    names = ["time"] + [f"v({prefix}{node})" for node in ("p0", "p90", "p180", "p270")]
    table = ngspice.read_table(data, names)
    return table["time"], [table[name] for name in names[1:]]


def _run(path):
    ngspice.run(path, log=Path(path).with_suffix(".log"))
    return _waves(path)


def _node_frequency(time, value):
    level = 0.5 * (value.max() + value.min())
    return measure.frequency(time, value, level, least_cycles=4)


def frequency(header, netlist, workdir, vdd, code, vctrl, loaded=True, name=None, nodeset=None):
    """Ring frequency in Hz for one band code and vctrl, loaded as in the loop unless loaded is False.

    The time step is at most 1/50 of the measured period; a run whose step was too
    coarse is repeated with a finer one.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    kind = "loaded" if loaded else "bare"
    name = name or f"f_{kind}_{code}_{vctrl:.3f}"
    source = netlist if loaded else bare_netlist(netlist, workdir)
    step = LOADED_STEP if loaded else BARE_STEP
    for _ in range(3):
        deck = write_deck(workdir / f"{name}.sp", header, source, vdd, code, vctrl,
                          loaded=loaded, step=step, nodeset=nodeset if loaded else None)
        time, phases = _run(deck)
        try:
            value = _node_frequency(time, phases[0])
        except measure.MeasureError as error:
            raise BenchError(f"{deck.name}: no oscillation ({error})") from error
        if step <= 1.0 / (STEPS_PER_CYCLE * value):
            return value
        step = 1.0 / (60 * value)
    raise BenchError(f"{name}: step did not converge")


def operating_point(header, netlist, workdir, vdd, vctrl, temp):
    """A file of .nodeset lines from one solved operating point of the loaded oscillator.

    Every loaded deck of this corner starts its operating point from these voltages. Without
    them each deck spends about 15 s at tt and 30 s at ff in gmin stepping, and at ff and
    -40 C some fail gmin and source stepping and start from a transient that has not
    settled. Here the operating point is solved at 27 C and followed in temperature steps to
    the corner's, which converges at ff and -40 C too. It holds the ring at its metastable
    point (a DC solution ignores .ic) and the duty regulators at balance, in the middle band
    at vctrl. The ring nodes are left out, since each deck sets them.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    code = BANDS[len(BANDS) // 2]
    deck = write_deck(workdir / "operating_point.sp", header, netlist, vdd, code, vctrl, sweep_to=temp)
    ngspice.run(deck)
    skip = {f"xosc.{node}" for node in ("p0", "p90", "p180", "p270")}
    skip |= {"vdd", "vss", "control", "vctrl"} | {f"bit{bit}" for bit in range(6)} | {f"b{bit}" for bit in range(6)}
    path = workdir / "nodeset.inc"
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


def window(header, netlist, workdir):
    """vref_lo and vref_hi of the bias block at this corner, from an operating point."""
    workdir = Path(workdir)
    deck = workdir / "window.sp"
    deck.write_text(
        "* vco: control window from the bias ladder\n"
        f".include {header}\n.include {netlist}\n"
        "Vground vss 0 0\nVsupply vdd vss {vdd}\n"
        "Xbias vdd vss vref_lo vref_hi nbias pcp ncp bias\n"
        ".control\nset num_threads=1\nop\n"
        "print v(vref_lo) v(vref_hi)\n"
        "let vref_lo_v = v(vref_lo)\nlet vref_hi_v = v(vref_hi)\n"
        "echo \"vref_lo_v = $&vref_lo_v\"\necho \"vref_hi_v = $&vref_hi_v\"\nquit 0\n.endc\n.end\n")
    text = ngspice.run(deck)
    values = ngspice.measures(text, ["vref_lo_v", "vref_hi_v"])
    low, high = values["vref_lo_v"], values["vref_hi_v"]
    if not 0 < low < high:
        raise BenchError(f"window {low} to {high} V is not a window")
    return low, high


def starts(header, netlist, workdir, vdd, code, vctrl, start, nodeset=None):
    """True when the ring oscillates in quadrature 30 to 60 ns after a latched start, or 140 to 180 ns after power-up.

    The gap measurement needs several whole periods after its reference edge, which
    the lowest band at ff and tt does not fit into 20 ns, so the latched cases run to 60 ns.
    """
    Path(workdir).mkdir(parents=True, exist_ok=True)
    rest = start == "rest"
    deck = write_deck(Path(workdir) / f"start_{start}_{code}.sp", header, netlist, vdd, code, vctrl,
                      start=start, step=START_STEP, stop=REST_STOP if rest else START_STOP, save_from=0,
                      nodeset=nodeset)
    time, phases = _run(deck)
    return vco_sweep.in_quadrature(time, phases, REST_WINDOW if rest else START_WINDOW, least_cycles=4)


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the tuning curves to this PNG")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2))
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

    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else corner_vdd(header)
        low, high = window(header, netlist, workdir)
        volts = [low + share * (high - low) for share in CURVE_POINTS]

        guess = operating_point(header, netlist, workdir, vdd, 0.5 * (low + high), corner_temp(header))

        jobs = [(code, v) for code in BANDS for v in volts]
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            found = list(pool.map(lambda job: frequency(header, netlist, workdir, vdd, *job, nodeset=guess), jobs))
            bare = pool.submit(frequency, header, netlist, workdir, vdd, 63, high, False)
            limit = pool.submit(frequency, header, netlist, workdir, vdd, BANDS[-1], vdd, True,
                                "f_limit", guess)
            cases = [(code, v, start) for code, v in ((BANDS[0], low), (BANDS[-1], high))
                     for start in ("rest", "latch0101", "latch1010")]
            started = list(pool.map(lambda case: starts(header, netlist, workdir, vdd, *case, nodeset=guess),
                                    cases))
            f_bare, f_limit = bare.result(), limit.result()
    except (BenchError, ngspice.SimulationError, measure.MeasureError, vco_sweep.SweepError) as error:
        print("vco: " + str(error).replace("=", ":"), file=sys.stderr)
        return 1

    curves = {}
    for (code, v), value in zip(jobs, found):
        curves.setdefault(code, ([], []))
        curves[code][0].append(v)
        curves[code][1].append(value)
    for code, (vs, fs) in curves.items():
        print(f"band code {code}: " + ", ".join(f"{f / 1e6:.0f}" for f in fs) + " MHz", file=sys.stderr)
    for (code, v, start), ok in zip(cases, started):
        print(f"start {start} code {code}: {'oscillates in quadrature' if ok else 'FAILS'}", file=sys.stderr)

    try:
        figures = vco_sweep.band_figures([curves[code] for code in BANDS])
    except vco_sweep.SweepError as error:
        print("vco: " + str(error).replace("=", ":"), file=sys.stderr)
        return 1

    print(f"fmin_mhz = {figures['fmin'] / 1e6:.2f}")
    print(f"fmax_mhz = {figures['fmax'] / 1e6:.2f}")
    print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
    print(f"span_min = {figures['span_min']:.4f}")
    print(f"spacing_max = {figures['spacing_max']:.4f}")
    print(f"kvco_min_per_v = {figures['kvco_min_per_v']:.4f}")
    print(f"kvco_max_per_v = {figures['kvco_max_per_v']:.4f}")
    print(f"vref_lo_v = {low:.4f}")
    print(f"vref_hi_v = {high:.4f}")
    print(f"f_top_bare_mhz = {f_bare / 1e6:.2f}")
    print(f"f_vlimit_mhz = {f_limit / 1e6:.2f}")
    print(f"start_failures = {sum(1 for ok in started if not ok)}")

    if options.plot:
        plot(curves, options.plot, f"bench vco, {corner}, schematic: tuning curves of the band table")
    return 0


if __name__ == "__main__":
    sys.exit(main())
