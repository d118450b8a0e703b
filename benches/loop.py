#!/usr/bin/env python3
"""Closed transistor loop with the modulator in d_cosim, from preset codes to fractional lock."""

import argparse
import math
import os
import re
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coiquad import mash, measure, netlist, ngspice  # noqa: E402

REFERENCE_HZ = 50e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ
NINT = 15
FRAC = 3 << 17
DIVIDE = NINT + FRAC / 2**20
TARGET_HZ = DIVIDE * REFERENCE_HZ

# loop design
FC_HZ = 0.85e6
R1_OHM = 16e3

# run lengths and presets
SETTLE_CYCLES = 32
LOCK_CYCLES = 16
SETTLE_PPM = 100
VCTRL_STEPS = 6
KVCO_STEP = 0.05
BEHAVIOURAL_PRESET = 6
SETTLE_STOP_US = 6.0
FULL_STOP_US = 3.0
LOCK_PHASE_NS = 90
LOCK_RUN_CYCLES = 11
COUNT_FROM_NS = 90
FULL_REFERENCE_DELAY_NS = 23

EVENT_STEP_NOTE = "* the step is left to the truncation error and the events, as in the cosim deck\n"
LOOP_VECTORS = ["v(ref)", "v(fb_clk)", "v(vctrl)"]
LOCK_VECTORS = ["v(ref)", "v(fb_clk)", "v(clk0)", "v(xcore.xlpf.mid)"]

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def pfd_cleared(prefix):
    """.ic lines that start both pfd flops cleared.

    The operating point can leave a flop set, and then the first reference edge is spent
    clearing it and every later feedback edge pairs with the wrong reference edge.
    """
    nodes = " ".join(f"v({prefix}xflop_{side}.a_1108_47#)=0 v({prefix}xflop_{side}.a_1283_21#)={{vdd}}"
                     for side in ("up", "dn"))
    return f".ic {nodes}"


class Bench:
    def __init__(self, workdir, header, cells, vdd):
        self.workdir = Path(workdir)
        self.header = Path(header)
        self.cells = Path(cells)
        self.vdd = vdd
        self.kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS

    def preamble(self):
        return "\n".join([
            f".include {self.header}",
            f".include {self.kit_cells}",
            f".include {self.cells}",
            f".include {ROOT / 'spice/mmd.sp'}",
            f".include {ROOT / 'spice/oscillator.sp'}",
            f".include {ROOT / 'spice/pll_core.sp'}",
        ])

    def core(self, band, icp, cp_en, ratio):
        """The pll_core instance with its codes tied, and the outputs' loads."""
        def tie(bit):
            return "vdd" if bit else "0"

        bands = " ".join(tie(band >> bit & 1) for bit in range(6))
        icps = " ".join(tie(icp >> bit & 1) for bit in range(6))
        ratios = "r0 r1 r2 r3 r4" if ratio is None else " ".join(tie(ratio >> bit & 1) for bit in range(5))
        lines = [f"xcore ref fb_clk vctrl {bands} {icps} {tie(cp_en)} 0 0 {ratios} "
                 "clk0 clk90 clk180 clk270 vdd 0 pll_core"]
        for phase in ("clk0", "clk90", "clk180", "clk270"):
            lines.append(f"xload_{phase} {phase} 0 0 vdd vdd load_{phase} sky130_fd_sc_hd__clkbuf_16")
            lines.append(f"Cload_{phase} {phase} 0 50f")
        return "\n".join(lines)

    def presets(self, vctrl):
        """Filter nodes at vctrl, and the ring pushed off its metastable point."""
        return (f".ic v(vctrl)={vctrl:.6f} v(xcore.cp_out)={vctrl:.6f} v(xcore.xlpf.mid)={vctrl:.6f}\n"
                f".ic v(xcore.xosc.p0)=0 v(xcore.xosc.p180)={self.vdd}\n" + pfd_cleared("xcore.xpfd."))

    def run(self, name, text, stop_on=None):
        deck = self.workdir / f"{name}.sp"
        deck.write_text(text)
        return ngspice.run(deck, log=self.workdir / f"{name}.log", cwd=self.workdir, stop_on=stop_on)


def control(vectors, tran, data, options="method=trap", note=""):
    """The deck's control block: one thread, the run, its waveforms and its statistics.

    A 1 Tohm shunt on every node helps the operating point at ff and -40 C, where the
    divider's dynamic nodes float while its clock is still, and the transient operating point
    that follows failed gmin and source stepping is cut from 10 us to 150 ns.
    """
    saved = " ".join(vectors)
    return f""".control
set num_threads=1
optran 1 1 1 50p 150n 0
option {options} rshunt=1e12
save {saved}
{note}{tran}
set wr_singlescale
set wr_vecnames
wrdata {data} {saved}
rusage all
quit 0
.endc
.end
"""


def choose_band(oscillator, table, low, high):
    """The table band that holds the target with the most room both ways.

    The room rises and then falls along the table, since both band ends grow with the
    code, so the search walks from the middle band towards more room.
    """
    def room(index):
        band = table[index]
        return min(math.log(TARGET_HZ / oscillator(band, low)), math.log(oscillator(band, high) / TARGET_HZ))

    best = len(table) // 2
    for step in (1, -1):
        index = best + step
        moved = False
        while 0 <= index < len(table) and room(index) > room(best):
            best, index, moved = index, index + step, True
        if moved:
            break
    if room(best) <= 0:
        raise SystemExit(f"no band of {table} holds {TARGET_HZ / 1e6:.2f} MHz")
    band = table[best]
    return band, (oscillator(band, low), oscillator(band, high))


def vctrl_for_target(oscillator, band, low, high, bottom, top):
    """Secant search on the band's tuning curve, a fixed number of steps."""
    points = [(low, bottom), (high, top)]
    vctrl = low
    for _ in range(VCTRL_STEPS):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        vctrl = min(max(v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0), low), high)
        found = oscillator(band, vctrl)
        points.append((vctrl, found))
        if abs(found / TARGET_HZ - 1) < 2e-3:
            break
    return vctrl


def pump_code(kvco_hz_per_v, unit_amp):
    """Gain trim: the icp_code that puts the crossover near FC_HZ."""
    current = 2 * math.pi * FC_HZ * DIVIDE / (R1_OHM * kvco_hz_per_v)
    code = int(round(current / unit_amp))
    if not 1 <= code <= 63:
        raise SystemExit(f"pump code {code} is out of range for Kvco {kvco_hz_per_v / 1e6:.1f} MHz/V")
    return code


def pump_unit(bench):
    """UP unit current of the pump at code 1, out held mid-window."""
    text = f"""* pump unit
{bench.preamble()}
Vdd vdd 0 {{vdd}}
xbias vdd 0 vref_lo vref_hi nbias pcp ncp bias
xcp vdd 0 0 vdd vdd vdd 0 0 0 0 0 pcp ncp out vdd 0 cp
Vout out 0 0.85
.control
set num_threads=1
op
let unit_up = i(Vout)
print unit_up
quit 0
.endc
.end
"""
    log = bench.run("pump_unit", text)
    unit = ngspice.measures(log, ["unit_up"])["unit_up"]
    if not 0.05e-6 < unit < 5e-6:
        raise SystemExit(f"pump unit current {unit:.3e} A is not a pump unit")
    return unit


def modulator(bench):
    """Compile mash111 with the lock word and return its d_cosim fragment for this run."""
    vvp = bench.workdir / "mash_cosim.vvp"
    subprocess.run(["tclsh", str(ROOT / "benches/cosim/build.tcl"), str(vvp), str(NINT), str(FRAC), "0"],
                   check=True, stdin=subprocess.DEVNULL)
    fragment = (ROOT / "benches/cosim/mash_cosim.inc").read_text()
    if "build/cosim/mash_cosim.vvp" not in fragment:
        raise SystemExit("the cosim fragment no longer names its compiled model where this bench expects it")
    fragment = fragment.replace("build/cosim/mash_cosim.vvp", str(vvp))
    path = bench.workdir / "mash_cosim.inc"
    path.write_text(fragment)
    return path


def closed_loop(bench, band, icp, vctrl, stop_us, ref_delay_ns, reltol=1e-3):
    data = bench.workdir / "loop.txt"
    fragment = modulator(bench)
    step = 1 / (50 * TARGET_HZ)
    text = f"""* closed loop at N = {NINT} {FRAC >> 17}/8, band {band}, icp_code {icp}
{bench.preamble()}
.include {fragment}
Vdd vdd 0 {{vdd}}

* reference through 50 ohm with 200 ps edges
Vref ref_source 0 PULSE(0 {{vdd}} {ref_delay_ns}n 200p 200p {REFERENCE_PERIOD / 2 * 1e9 - 0.2}n {REFERENCE_PERIOD * 1e9}n)
Rref ref_source ref 50

* modulator reset, released after the first feedback edges
Vrst rst_source 0 PWL(0 0 30n 0 30.2n {{vdd}})
Rrst rst_source rst_n 50
xmash fb_clk rst_n r0 r1 r2 r3 r4 vdd 0 mash_cosim

{bench.core(band, icp, 1, None)}
{bench.presets(vctrl)}
{control(LOOP_VECTORS, f"tran 20p {stop_us}u 0 {step:.3e}", data, f"method=trap reltol={reltol}")}"""
    log = bench.run("loop", text)
    table = ngspice.read_table(data, ["time"] + LOOP_VECTORS)
    return table, log


def phase_errors(reference_edges, feedback_edges):
    """Feedback edge minus reference edge for each reference cycle that has both."""
    times, errors = [], []
    for edge in reference_edges:
        nearest = feedback_edges[np.argmin(np.abs(feedback_edges - edge))]
        if abs(nearest - edge) < REFERENCE_PERIOD / 2:
            times.append(edge)
            errors.append(nearest - edge)
    if len(errors) < SETTLE_CYCLES:
        raise SystemExit(f"only {len(errors)} reference cycles have a feedback edge")
    return np.array(times), np.array(errors)


def cost(log):
    values = {}
    for key, pattern in (("cpu_s", r"Total analysis time \(seconds\) = ([0-9.eE+-]+)"),
                         ("timesteps", r"Transient timepoints = ([0-9]+)")):
        match = re.search(pattern, log)
        if not match:
            raise SystemExit(f"the loop log has no {key}")
        values[key] = float(match.group(1))
    return values


def plot(path, table, times, errors, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    upper.plot(table["time"] * 1e6, table["v(vctrl)"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    lower.plot(times * 1e6, errors * 1e12, ".", markersize=3)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (us)")
    upper.set_title(title, fontsize=9)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def blocks(bench, header, cells, workdir, vdd):
    """What the loop needs, measured on the blocks at this corner."""
    sys.path.insert(0, str(ROOT / "benches"))
    import vco

    measured = workdir / "blocks"
    measured.mkdir(parents=True, exist_ok=True)
    low, high = vco.window(header, cells, measured)
    guess = vco.operating_point(header, cells, measured, vdd, 0.5 * (low + high), vco.corner_temp(header))
    points = {}

    def oscillator(band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in points:
            points[key] = vco.frequency(header, cells, measured, vdd, band, vctrl, nodeset=guess)
        return points[key]

    band, (bottom, top) = choose_band(oscillator, vco.BANDS, low, high)
    vctrl = vctrl_for_target(oscillator, band, low, high, bottom, top)
    kvco = (oscillator(band, vctrl + KVCO_STEP) - oscillator(band, vctrl - KVCO_STEP)) / (2 * KVCO_STEP)
    unit = pump_unit(bench)
    tuning = sorted((v, f) for (code, v), f in points.items() if code == band)
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "unit": unit, "icp": pump_code(kvco, unit),
            "low": low, "high": high, "tuning": tuning}


def behavioural_oscillator(bench, tuning):
    """The divider and an oscillator whose tuning passes through the measured points."""
    volts = [v for v, _ in tuning]
    if len(volts) < 2 or any(b - a < 1e-4 for a, b in zip(volts, volts[1:])):
        raise SystemExit(f"tuning points are too few or too close: {tuning}")
    template = string.Template((ROOT / "benches/behavioural_oscillator.sp").read_text())
    text = template.substitute(cntl=" ".join(f"{v:.6f}" for v, _ in tuning),
                               freq=" ".join(f"{f:.6e}" for _, f in tuning))
    path = bench.workdir / "behavioural_oscillator.sp"
    path.write_text(text)
    return path


def settle_run(bench, needs, stop_us, lead_ns):
    """Transistor bias, pfd, pump, filter and vforce around the fitted oscillator and divider."""
    data = bench.workdir / "settle.txt"
    fragment = modulator(bench)
    fitted = behavioural_oscillator(bench, needs["tuning"])
    first_fb = (BEHAVIOURAL_PRESET - 0.5) / TARGET_HZ
    delay_ns = first_fb * 1e9 - lead_ns
    icps = " ".join("vdd" if needs["icp"] >> bit & 1 else "0" for bit in range(6))
    vctrl = needs["vctrl"]
    text = f"""* settling run: fitted oscillator and divider, band {needs['band']}, icp_code {needs['icp']}
.include {bench.header}
.include {bench.kit_cells}
.include {bench.cells}
.include {fragment}
.include {fitted}
Vdd vdd 0 {{vdd}}

* reference through 50 ohm with 200 ps edges
Vref ref_source 0 PULSE(0 {{vdd}} {delay_ns:.4f}n 200p 200p {REFERENCE_PERIOD / 2 * 1e9 - 0.2}n {REFERENCE_PERIOD * 1e9}n)
Rref ref_source ref 50

* modulator
Vrst rst_source 0 PWL(0 0 3n 0 3.2n {{vdd}})
Rrst rst_source rst_n 50
xmash fb_clk rst_n r0 r1 r2 r3 r4 vdd 0 mash_cosim

* transistor blocks
xbias vdd 0 vref_lo vref_hi nbias pcp ncp bias
xpfd ref fb_clk up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vdd {icps} pcp ncp cp_out vdd 0 cp
xlpf cp_out vctrl 0 lpf
xforce vctrl vref_lo vref_hi 0 0 vdd 0 vforce
xv2i vctrl nbias pbias vdd 0 v2i
Cw_pbias pbias 0 10f

* fitted oscillator and divider, with a retime-like driver into the pfd
xfitted vctrl r0 r1 r2 r3 r4 fb_fitted vdd behavioural_oscillator
xfb_drive fb_fitted 0 0 vdd vdd fb_clk sky130_fd_sc_hd__buf_2
Cw_fb_clk fb_clk 0 5f
Cw_cp_out cp_out 0 6f
Cw_vctrl vctrl 0 8f

.ic v(vctrl)={vctrl:.6f} v(cp_out)={vctrl:.6f} v(xlpf.mid)={vctrl:.6f}
{pfd_cleared("xpfd.")}
{control(LOOP_VECTORS, f"tran 1n {stop_us}u 0 1n", data, note=EVENT_STEP_NOTE)}"""
    log = bench.run("settle", text)
    table = ngspice.read_table(data, ["time"] + LOOP_VECTORS)
    level = 0.5 * bench.vdd
    reference = measure.crossings(table["time"], table["v(ref)"], level, "rise")
    feedback = measure.crossings(table["time"], table["v(fb_clk)"], level, "rise")
    times, errors = phase_errors(reference, feedback)
    spent = cost(log)
    figures = {
        "lock_ppm": measure.lock_error_ppm(feedback, REFERENCE_PERIOD, LOCK_CYCLES),
        "settle_us": mash.settle_time(feedback, REFERENCE_PERIOD, SETTLE_PPM) * 1e6,
        "settle_phase_error_first_ps": errors[0] * 1e12,
        "settle_phase_error_last_ps": errors[-1] * 1e12,
        "settle_vctrl_final_v": float(table["v(vctrl)"][-1]),
        "settle_cpu_s": spent["cpu_s"],
        "settle_timesteps": spent["timesteps"],
    }
    return figures, (table, times, errors)


# ngspice's note when gmin and source stepping have failed and it falls back to a transient
# operating point, which drops the .ic presets that the pll_core decks start from
TRANSIENT_OPERATING_POINT = r"Transient op started"


def lock_run(bench, needs, fb_early_ns):
    """Ten reference cycles on transistors alone, started in lock with fb_clk early by fb_early_ns.

    An early fb_clk must give a net DN charge, against the pump's own small UP offset.
    """
    fragment = modulator(bench)

    def deck(name, reference, stop_ns):
        data = bench.workdir / f"{name}.txt"
        text = f"""* {name}: transistors alone, band {needs['band']}, icp_code {needs['icp']}
{bench.preamble()}
.include {fragment}
Vdd vdd 0 {{vdd}}
{reference}
Vrst rst_source 0 PWL(0 0 3n 0 3.2n {{vdd}})
Rrst rst_source rst_n 50
xmash fb_clk rst_n r0 r1 r2 r3 r4 vdd 0 mash_cosim
{bench.core(needs['band'], needs['icp'], 1, None)}
{bench.presets(needs['vctrl'])}
{control(LOCK_VECTORS, f"tran 20p {stop_ns:.3f}n 0 {1 / (50 * TARGET_HZ):.3e}", data)}"""
        try:
            log = bench.run(name, text, stop_on=TRANSIENT_OPERATING_POINT)
        except ngspice.SimulationError as error:
            raise SystemExit(f"{error}: the operating point failed gmin and source stepping, and the transient "
                             "one that ngspice falls back to drops the presets") from error
        return ngspice.read_table(data, ["time"] + LOCK_VECTORS), log

    level = 0.5 * bench.vdd

    # free run with the reference held low, for the feedback phase
    free, _ = deck("lock_phase", "Vref ref 0 0", LOCK_PHASE_NS)
    edges = measure.crossings(free["time"], free["v(fb_clk)"], level, "rise")
    if edges.size < 3:
        raise SystemExit(f"the free-running divider gave {edges.size} feedback edges in {LOCK_PHASE_NS} ns")
    index = np.arange(edges.size)
    delay_ns = (np.mean(edges - index * REFERENCE_PERIOD) * 1e9) + fb_early_ns
    while delay_ns < 1.0:
        delay_ns += REFERENCE_PERIOD * 1e9
    reference = (f"Vref ref_source 0 PULSE(0 {{vdd}} {delay_ns:.4f}n 200p 200p "
                 f"{REFERENCE_PERIOD / 2 * 1e9 - 0.2}n {REFERENCE_PERIOD * 1e9}n)\nRref ref_source ref 50")
    stop_ns = delay_ns + (LOCK_RUN_CYCLES + 0.5) * REFERENCE_PERIOD * 1e9
    table, log = deck("lock_run", reference, stop_ns)

    reference_edges = measure.crossings(table["time"], table["v(ref)"], level, "rise")
    feedback = measure.crossings(table["time"], table["v(fb_clk)"], level, "rise")
    oscillator = measure.crossings(table["time"], table["v(clk0)"], level, "rise")
    counted = feedback[feedback > COUNT_FROM_NS * 1e-9]
    counts = measure.counts_between(oscillator, counted)
    start, end = reference_edges[0], reference_edges[-1]
    mid = table["v(xcore.xlpf.mid)"]
    change = float(np.interp(end, table["time"], mid) - np.interp(start, table["time"], mid))
    spent = cost(log)
    expected = -1.0 if fb_early_ns > 0 else 1.0
    figures = {
        "transistor_reference_cycles": reference_edges.size,
        "transistor_intervals_counted": counts.size,
        "transistor_count_errors": mash.count_errors(counts, NINT, FRAC),
        "transistor_c1_change_mv": change * 1e3,
        "transistor_correction_sign_ok": 1 if change * expected > 0 else 0,
        "transistor_cpu_s": spent["cpu_s"],
        "transistor_timesteps": spent["timesteps"],
    }
    return figures, spent


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "?"))
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set; run this bench through signoff")


def transistor_count(bench):
    text = (Path(bench.cells).read_text() + (ROOT / "spice/mmd.sp").read_text()
            + (ROOT / "spice/oscillator.sp").read_text() + (ROOT / "spice/pll_core.sp").read_text()
            + bench.kit_cells.read_text())
    return netlist.transistors(text, "pll_core")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true",
                        help="run the whole loop on transistors from preset to lock instead of the two runs")
    parser.add_argument("--stop-us", type=float, default=None)
    parser.add_argument("--lead-ns", type=float, default=2.0,
                        help="phase error at the start: reference ahead of fb_clk in the settling runs, "
                             "fb_clk ahead of the reference in the ten transistor cycles")
    parser.add_argument("--reltol", type=float, default=1e-3, help="transient tolerance of the --full run")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    args = parser.parse_args()

    header, cells, workdir, vdd, corner = environment()
    workdir.mkdir(parents=True, exist_ok=True)
    bench = Bench(workdir, header, cells, vdd)
    needs = blocks(bench, header, cells, workdir, vdd)
    transistors = transistor_count(bench)
    figures = {
        "band": needs["band"],
        "icp_code": needs["icp"],
        "kvco_mhz_per_v": needs["kvco"] / 1e6,
        "vctrl_preset_v": needs["vctrl"],
        "pump_unit_ua": needs["unit"] * 1e6,
        "vref_lo_v": needs["low"],
        "vref_hi_v": needs["high"],
        "transistors": transistors,
    }

    if args.full:
        stop = args.stop_us or FULL_STOP_US
        table, log = closed_loop(bench, needs["band"], needs["icp"], needs["vctrl"], stop,
                                 FULL_REFERENCE_DELAY_NS, args.reltol)
        level = 0.5 * vdd
        reference = measure.crossings(table["time"], table["v(ref)"], level, "rise")
        feedback = measure.crossings(table["time"], table["v(fb_clk)"], level, "rise")
        times, errors = phase_errors(reference, feedback)
        spent = cost(log)
        figures.update({
            "full_lock_ppm": measure.lock_error_ppm(feedback, REFERENCE_PERIOD, LOCK_CYCLES),
            "full_phase_error_first_ps": errors[0] * 1e12,
            "full_phase_error_last_ps": errors[-1] * 1e12,
            "full_cpu_s": spent["cpu_s"],
            "full_timesteps": spent["timesteps"],
            "cost_us_per_transistor_step": spent["cpu_s"] / (transistors * spent["timesteps"]) * 1e6,
        })
        # a run that ends outside the bound still reports its figures, with settled = 0
        try:
            figures["full_settle_us"] = mash.settle_time(feedback, REFERENCE_PERIOD, SETTLE_PPM) * 1e6
            figures["full_settled"] = 1
        except measure.MeasureError:
            figures["full_settled"] = 0
        trace = (table, times, errors)
        title = f"bench loop --full, {corner}, schematic\nevery block on transistors, N = 15 3/8"
    else:
        settled, trace = settle_run(bench, needs, args.stop_us or SETTLE_STOP_US, args.lead_ns)
        locked, spent = lock_run(bench, needs, args.lead_ns)
        figures.update(settled)
        figures.update(locked)
        figures["cost_us_per_transistor_step"] = spent["cpu_s"] / (transistors * spent["timesteps"]) * 1e6
        title = (f"bench loop, {corner}, settling run, schematic\n"
                 f"pfd, pump, filter and bias on transistors, fitted oscillator and divider, N = 15 3/8")

    if args.plot:
        plot(args.plot, *trace, title)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
