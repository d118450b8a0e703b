#!/usr/bin/env python3
"""Closed transistor loop with the modulator in d_cosim, from preset codes to fractional lock."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coiquad import measure, netlist, ngspice  # noqa: E402

REFERENCE_HZ = 50e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ
NINT = 15
FRAC = 3 << 17
DIVIDE = NINT + FRAC / 2**20
TARGET_HZ = DIVIDE * REFERENCE_HZ

# loop design
FC_HZ = 0.85e6
R1_OHM = 16e3

# run lengths
SETTLE_CYCLES = 32
LOCK_CYCLES = 16
VCTRL_STEPS = 6

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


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
                f".ic v(xcore.xosc.p0)=0 v(xcore.xosc.p180)={self.vdd}")

    def run(self, name, text):
        deck = self.workdir / f"{name}.sp"
        deck.write_text(text)
        return ngspice.run(deck, log=self.workdir / f"{name}.log", cwd=self.workdir)


def choose_band(oscillator, table, low, high):
    """The table band that holds the target with the most room both ways."""
    best = None
    edges = {}
    for band in table:
        bottom, top = oscillator(band, low), oscillator(band, high)
        edges[band] = (bottom, top)
        room = min(math.log(TARGET_HZ / bottom), math.log(top / TARGET_HZ))
        if best is None or room > best[1]:
            best = (band, room)
    if best is None or best[1] <= 0:
        raise SystemExit(f"no band of {table} holds {TARGET_HZ / 1e6:.2f} MHz: {edges}")
    return best[0], edges[best[0]]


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


def closed_loop(bench, band, icp, vctrl, stop_us, ref_delay_ns):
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
.control
set num_threads=1
option method=trap
save v(ref) v(fb_clk) v(vctrl)
tran 20p {stop_us}u 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {data} v(ref) v(fb_clk) v(vctrl)
rusage all
quit 0
.endc
.end
"""
    log = bench.run("loop", text)
    table = ngspice.read_table(data, ["time", "v(ref)", "v(fb_clk)", "v(vctrl)"])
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop-us", type=float, default=8.0)
    parser.add_argument("--ref-delay-ns", type=float, default=23.0)
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    args = parser.parse_args()

    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set; run this bench through signoff")
    workdir.mkdir(parents=True, exist_ok=True)
    bench = Bench(workdir, header, cells, vdd)

    sys.path.insert(0, str(ROOT / "benches"))
    import vco

    # the loop's needs, measured from the blocks
    blocks = workdir / "blocks"
    low, high = vco.window(header, cells, blocks)

    def oscillator(band, vctrl):
        return vco.frequency(header, cells, blocks, vdd, band, vctrl)

    band, (bottom, top) = choose_band(oscillator, vco.BANDS, low, high)
    vctrl = vctrl_for_target(oscillator, band, low, high, bottom, top)
    kvco = vco.kvco(header, cells, blocks, vdd, band, vctrl)
    unit = pump_unit(bench)
    icp = pump_code(kvco, unit)

    # the closed loop
    table, log = closed_loop(bench, band, icp, vctrl, args.stop_us, args.ref_delay_ns)
    level = 0.5 * vdd
    reference = measure.crossings(table["time"], table["v(ref)"], level, "rise")
    feedback = measure.crossings(table["time"], table["v(fb_clk)"], level, "rise")
    times, errors = phase_errors(reference, feedback)
    lock_ppm = measure.lock_error_ppm(feedback, REFERENCE_PERIOD, LOCK_CYCLES)
    tail = errors[-SETTLE_CYCLES:]
    spent = cost(log)
    transistors = netlist.transistors(
        Path(cells).read_text() + (ROOT / "spice/mmd.sp").read_text()
        + (ROOT / "spice/oscillator.sp").read_text() + (ROOT / "spice/pll_core.sp").read_text() + bench.kit_cells.read_text(), "pll_core")

    if args.plot:
        plot(args.plot, table, times, errors,
             f"bench loop, {corner}, schematic: N = 15 3/8, band {band}, icp_code {icp}")

    figures = {
        "lock_ppm": lock_ppm,
        "band": band,
        "icp_code": icp,
        "kvco_mhz_per_v": kvco / 1e6,
        "vctrl_preset_v": vctrl,
        "pump_unit_ua": unit * 1e6,
        "vref_lo_v": low,
        "vref_hi_v": high,
        "phase_error_first_ps": errors[0] * 1e12,
        "phase_error_last_ps": errors[-1] * 1e12,
        "phase_error_spread_ps": (tail.max() - tail.min()) * 1e12,
        "vctrl_final_v": float(table["v(vctrl)"][-1]),
        "cpu_s": spent["cpu_s"],
        "timesteps": spent["timesteps"],
        "transistors": transistors,
        "cost_us_per_transistor_step": spent["cpu_s"] / (transistors * spent["timesteps"]) * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
