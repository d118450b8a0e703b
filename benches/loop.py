#!/usr/bin/env python3
"""Closed transistor loop with the modulator in d_cosim, from preset codes to fractional lock."""

import argparse
import json
import os
import re
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coiquad import bands, mash, measure, netlist, ngspice, pump, vco_sweep  # noqa: E402
from coiquad.meter import Meter  # noqa: E402
from model import params as model_params, transient, trim  # noqa: E402

REFERENCE_HZ = 50e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ
NINT = 15
FRAC = 3 << 17
DIVIDE = NINT + FRAC / 2**20
TARGET_HZ = DIVIDE * REFERENCE_HZ

# run lengths and presets
# The settling run runs at reltol 2e-3: at tt, against 1e-3 on the decks of commit bf6331f, the
# fb_clk edges after 150 ns moved 91 ps, the filter's early change 1.4%, the settling run's vctrl
# 0.1 mV and its lock error from 13.9 to -0.8 ppm, for 22 to 27% fewer time steps.
RELTOL = 2e-3
SETTLE_CYCLES = 32
LOCK_CYCLES = 16
SETTLE_PPM = 100
VCTRL_STEPS = 6
KVCO_STEP = 0.05

BEHAVIOURAL_PRESET = 6
# The settling run settles within 100 ppm by 0.47, 0.87 and 0.91 us (tt, ss, ff), and after that its
# 16-cycle lock error wanders within about 40 ppm of zero wherever it ends (ff: -18 to 36 ppm for ends
# from 1.6 to 3.2 us), so 2.2 us leaves more than twice the slowest settling before the lock window.
SETTLE_STOP_US = 2.2
FULL_STOP_US = 3.0
FULL_REFERENCE_DELAY_NS = 23

# transistor cycles: one run, paused after its free part for the plan of the reference
FREE_EDGES = 2
CLEARING_EDGES = 2
EARLY_CYCLES = 4
LATE_CYCLES = 3
RELEASE_S = 3.1e-9
EDGE_S = 200e-12
CLEAR_DELAY_S = 1e-9
CLEAR_HIGH_S = 5e-9
ENABLE_DELAY_S = 3e-9
RING_PERIODS = 4
RUN_BOUND_NS = 300
TRANSISTOR_TRTOL = 7

# The transistor run keeps reltol 2e-3 although its steps sit at their ceiling. At 5e-3 the ring
# ran 3.5% slow at ff and 0.26% fast at ss, while at tt it saved only the 7% of Newton iterations
# spent on rejected steps (doc/failures/loop-bench-cost.md).
TRANSISTOR_RELTOL = RELTOL

# Below 0 C the transistor run takes 1/70 of a ring period as its longest step, not 1/50. At ff and
# -40 C the Newton iterations a step grow steeply with the step: the first 10 ns of the ff deck took
# 4539, 4029, 3106 and 2966 iterations at 1/35, 1/50, 1/60 and 1/70, and 3508 at 1/100.
RING_STEPS = 50
COLD_RING_STEPS = 70
COLD_BELOW_C = 0
PLAN_TOLERANCE_S = 250e-12

EVENT_STEP_NOTE = "* the step is left to the truncation error and the events, as in the cosim deck\n"
LOOP_VECTORS = ["v(ref)", "v(fb_clk)", "v(vctrl)"]
FILTER_VECTORS = {"in": "v(xcore.cp_out)", "mid": "v(xcore.xlpf.mid)", "vctrl": "v(vctrl)"}
LOCK_VECTORS = ["v(ref)", "v(fb_clk)", "v(clk0)"] + list(FILTER_VECTORS.values())

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def pfd_cleared_nodes(prefix, vdd):
    return {f"{prefix}xflop_{side}.{node}": level
            for side in ("up", "dn") for node, level in (("a_1108_47#", 0.0), ("a_1283_21#", vdd))}


def pfd_cleared(prefix, vdd):
    """.ic lines that start both pfd flops cleared.

    The operating point can leave a flop set, and then the first reference edge is spent
    clearing it and every later feedback edge pairs with the wrong reference edge.
    """
    return initial_conditions(pfd_cleared_nodes(prefix, vdd))


def initial_conditions(nodes):
    return ".ic " + " ".join(f"v({name})={value:.6g}" for name, value in nodes.items())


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
        """The pll_core instance with its codes tied, and the outputs' loads; cp_en may name a node."""
        def tie(bit):
            if isinstance(bit, str):
                return bit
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
        """Filter nodes at vctrl, the ring pushed off its metastable point and the pfd cleared."""
        nodes = {"vctrl": vctrl, "xcore.cp_out": vctrl, "xcore.xlpf.mid": vctrl,
                 "xcore.xosc.p0": 0.0, "xcore.xosc.p180": self.vdd}
        nodes.update(pfd_cleared_nodes("xcore.xpfd.", self.vdd))
        return nodes

    def run(self, name, text, stop_on=None):
        deck = self.workdir / f"{name}.sp"
        deck.write_text(text)
        return ngspice.run(deck, log=self.workdir / f"{name}.log", cwd=self.workdir, stop_on=stop_on)


def control(vectors, tran, data, options="method=trap", note=""):
    """The deck's control block: one thread, the run, its waveforms and its statistics.

    A 1 Tohm shunt on every node helps the operating point at ff and -40 C, where the
    divider's dynamic nodes float while its clock is still, and the transient operating point
    that follows failed gmin and source stepping is cut from 10 us to 150 ns. KLU solves the
    pll_core matrix (9047 equations) much faster than the default sparse solver: the transistor
    run at tt took 408 CPU s against 640, with the same correction ratios to three digits.
    """
    saved = " ".join(vectors)
    return f""".control
set num_threads=1
optran 1 1 1 50p 150n 0
option {options} rshunt=1e12 klu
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


def vctrl_for_target(oscillator, band, low, high, bottom, top):
    """Secant search on the band's tuning curve, a fixed number of steps."""
    if not bottom < TARGET_HZ < top:
        raise SystemExit(f"band {band} runs {bottom / 1e6:.1f} to {top / 1e6:.1f} MHz, without the target")
    points = [(low, bottom), (high, top)]
    vctrl = low
    for _ in range(VCTRL_STEPS):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            break
        vctrl = min(max(v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0), low), high)
        found = oscillator(band, vctrl)
        points.append((vctrl, found))
        if abs(found / TARGET_HZ - 1) < 2e-3:
            break
    return vctrl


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


def closed_loop(bench, band, icp, vctrl, stop_us, ref_delay_ns, state, reltol=1e-3):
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
.include {state}
{initial_conditions(bench.presets(vctrl))}
{control(LOOP_VECTORS, f"tran 20p {stop_us}u 0 {step:.3e}", data, f"method=trap reltol={reltol}")}"""
    log = bench.run("loop", text)
    table = ngspice.read_table(data, ["time"] + LOOP_VECTORS)
    return table, log


def phase_errors(reference_edges, feedback_edges, least=SETTLE_CYCLES):
    """Feedback edge minus reference edge for each reference cycle that has both."""
    times, errors = [], []
    for edge in reference_edges:
        nearest = feedback_edges[np.argmin(np.abs(feedback_edges - edge))]
        if abs(nearest - edge) < REFERENCE_PERIOD / 2:
            times.append(edge)
            errors.append(nearest - edge)
    if len(errors) < least:
        raise SystemExit(f"only {len(errors)} reference cycles have a feedback edge")
    return np.array(times), np.array(errors)


def cost(log, newton=False):
    """CPU seconds and time points of a run, and its Newton iterations with newton."""
    patterns = [("cpu_s", r"Total analysis time \(seconds\) = ([0-9.eE+-]+)"),
                ("timesteps", r"Transient timepoints = ([0-9]+)")]
    if newton:
        patterns.append(("iterations", r"Transient iterations = ([0-9]+)"))
    values = {}
    for key, pattern in patterns:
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


def blocks(bench, meter, workdir):
    """What the loop needs, measured on the blocks at this corner."""
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    import vco

    header, cells, vdd = str(bench.header), str(bench.cells), bench.vdd
    measured = workdir / "blocks"
    measured.mkdir(parents=True, exist_ok=True)
    with meter.part("window", "control window from the bias block"):
        low, high = vco.window(header, cells, measured)
    temperature = vco.corner_temp(header)
    with meter.part("oscillator_state", f"oscillator operating point, 27 C to {temperature:g} C"):
        guess = vco.operating_point(header, cells, measured, vdd, 0.5 * (low + high), temperature)
    ring = vco_sweep.CountedOscillator(header, cells, measured, vdd, (low, high), nodeset=guess)

    def oscillator(band, vctrl):
        if (band, vctrl) not in ring.known:
            meter.say(f"loaded oscillator, band {band} at {vctrl:.3f} V")
        return ring([(band, vctrl)])[0]

    with meter.part("band", "band rule, vctrl for the target and Kvco"):
        try:
            chosen = bands.search(ring)
            picked = chosen[bands.choose(TARGET_HZ, chosen)]
        except bands.BandError as error:
            raise SystemExit(f"band rule: {error}")
        band, bottom, top = picked.code, picked.bottom, picked.top
        vctrl = vctrl_for_target(oscillator, band, low, high, bottom, top)
        step = KVCO_STEP if vctrl + KVCO_STEP <= high else -KVCO_STEP
        kvco = (oscillator(band, vctrl + step) - oscillator(band, vctrl)) / step

        # the model needs a few points across the window besides those of the search
        for share in (0.5, 0.25, 0.75):
            if sum(1 for code, _ in ring.known if code == band) >= model_params.LEAST_TUNING_POINTS:
                break
            oscillator(band, low + share * (high - low))
    meter.say(f"band {band} of {[entry.code for entry in chosen]}, vctrl {vctrl:.4f} V, "
              f"Kvco {kvco / 1e6:.0f} MHz/V from {len(ring.known)} oscillator decks")

    # the logic's gain trim: the band's counts at the window's ends and one pump constant
    counts = (trim.count(bottom, REFERENCE_HZ), trim.count(top, REFERENCE_HZ))
    try:
        trimmed = trim.icp_code(*counts, NINT)
    except ValueError as error:
        raise SystemExit(f"gain trim: {error}")
    with meter.part("pump", "pump charge against lag, out at the lock point"):
        curve = pump.charge_curve(header, cells, measured / "pump", vdd, out_v=vctrl)
    with meter.part("filter", "filter capacitance and elements"):
        capacitance = filter_capacitance(bench, vctrl)
        elements = model_bench.filter_values(header, cells, measured, vctrl)
    with meter.part("divider", "retime delay"):
        delay = model_bench.divider_delay(header, cells, measured, vdd)
    tuning = sorted((v, f) for (code, v), f in ring.known.items() if code == band)
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "unit": curve["unit_amp"], "gain": curve["gain"],
            "icp": trimmed.code, "icp_wanted": trimmed.wanted, "counts": counts, "curve": curve,
            "elements": elements, "delay": delay, "temperature": temperature,
            "low": low, "high": high, "tuning": tuning, "decks": len(ring.known), "capacitance": capacitance}


def filter_capacitance(bench, vctrl):
    """The loop filter's whole capacitance at 1 kHz, where C1, C2 and C3 act as one."""
    text = f"""* loop filter capacitance
.include {bench.header}
.include {bench.cells}
Vin in 0 dc {vctrl:.4f} ac 1
xlpf in vctrl 0 lpf
.control
set num_threads=1
ac lin 1 1k 1k
let c_filter = -imag(i(vin)) / (2 * pi * 1e3)
echo "c_filter = $&c_filter"
quit 0
.endc
.end
"""
    log = bench.run("filter", text)
    capacitance = ngspice.measures(log, ["c_filter"])["c_filter"]
    if not 10e-12 < capacitance < 200e-12:
        raise SystemExit(f"filter capacitance {capacitance:.3e} F is not the loop filter's")
    return capacitance


def filter_shares(cells_text):
    """Each filter node's share of the MIM area of the lpf subcircuit.

    Charge moves from C2 and C3 into C1 for some tens of ns after a pump pulse, so the
    correction is read from the area-weighted mean of the three node voltages, which does
    not move while the charge settles.
    """
    body = re.search(r"^\.subckt\s+lpf\b(.*?)^\.ends", cells_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SystemExit("the netlist holds no lpf subcircuit")
    areas = {}
    for line in body.group(1).splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 4 or not fields[0].lower().startswith("x") or "cap_mim" not in fields[3].lower():
            continue
        sizes = dict(re.findall(r"\b([wl])\s*=\s*([0-9.eE+-]+)", " ".join(fields[4:]), re.IGNORECASE))
        if set(sizes) != {"w", "l"} or fields[2].lower() != "vss":
            raise SystemExit(f"lpf capacitor line not understood: {line.strip()}")
        node = fields[1].lower()
        areas[node] = areas.get(node, 0.0) + float(sizes["w"]) * float(sizes["l"])
    if set(areas) != set(FILTER_VECTORS):
        raise SystemExit(f"lpf capacitors sit on {sorted(areas)}, expected {sorted(FILTER_VECTORS)}")
    total = sum(areas.values())
    return {node: area / total for node, area in areas.items()}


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
xpfd ref fb_clk vdd up upb dn dnb vdd 0 pfd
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
{pfd_cleared("xpfd.", bench.vdd)}
{control(LOOP_VECTORS, f"tran 1n {stop_us}u 0 1n", data, f"method=trap reltol={RELTOL:g}", EVENT_STEP_NOTE)}"""
    log = bench.run("settle", text)
    table = ngspice.read_table(data, ["time"] + LOOP_VECTORS)
    level = 0.5 * bench.vdd
    reference = measure.crossings(table["time"], table["v(ref)"], level, "rise")
    feedback = measure.crossings(table["time"], table["v(fb_clk)"], level, "rise")
    times, errors = phase_errors(reference, feedback)
    spent = cost(log, newton=True)
    figures = {
        "lock_ppm": measure.lock_error_ppm(feedback, REFERENCE_PERIOD, LOCK_CYCLES),
        "settle_us": mash.settle_time(feedback, REFERENCE_PERIOD, SETTLE_PPM) * 1e6,
        "settle_phase_error_first_ps": errors[0] * 1e12,
        "settle_phase_error_last_ps": errors[-1] * 1e12,
        "settle_vctrl_final_v": float(table["v(vctrl)"][-1]),
        "settle_cpu_s": spent["cpu_s"],
        "settle_timesteps": spent["timesteps"],
        "settle_iterations": spent["iterations"],
    }
    return figures, (table, times, errors)


def model_parameters(needs, corner, vdd, keep=None):
    """The model's parameters for the settling run: its band's points, the filter, pump and divider."""
    curve = needs["curve"]
    values = {
        "corner": corner, "temperature_c": needs["temperature"], "vdd": vdd, "reference_hz": REFERENCE_HZ,
        "window": {"vref_lo_v": needs["low"], "vref_hi_v": needs["high"]},
        "filter": needs["elements"],
        "pump": {"unit_amp": curve["unit_amp"], "code": curve["code"], "lags_s": list(curve["lags_s"]),
                 "charges_c": list(curve["charges_c"]), "reset_s": curve["reset_s"]},
        "divider": {"delay_s": needs["delay"]},
        "bands": [{"code": needs["band"], "vctrl_v": [v for v, _ in needs["tuning"]],
                   "freq_hz": [f for _, f in needs["tuning"]]}],
        "noise_points": [],
    }
    if keep is not None:
        Path(keep).write_text(json.dumps(values, indent=1))
    return model_params.load(values, noise=False)


def agreement(params, needs, first_reference, times, errors, lead_ns):
    """The model's phase error against the settling run's, cycle by cycle from the same start."""
    cycles = np.rint((np.asarray(times) - first_reference) / REFERENCE_PERIOD).astype(int)
    if cycles[0] < 0 or np.any(np.diff(cycles) < 1):
        raise SystemExit("the settling run's phase errors do not fall one to a reference cycle")
    trace = transient.bench_settle(params, needs["band"], needs["icp"], needs["vctrl"], lead_s=lead_ns * 1e-9,
                                   cycles=int(cycles[-1]) + 1, nint=NINT, frac=FRAC)
    modelled = trace.lag_s[cycles]
    try:
        share = transient.agreement_pct(modelled, errors)
    except ValueError as error:
        raise SystemExit(f"agreement: {error}")
    return {"agree_pct": share, "agree_cycles": len(cycles),
            "agree_peak_ps": float(np.max(np.abs(errors))) * 1e12,
            "model_phase_error_last_ps": float(modelled[-1]) * 1e12}, np.column_stack([cycles, errors, modelled])


# ngspice's note when gmin and source stepping have failed and it falls back to a transient
# operating point, which drops the .ic presets that the pll_core decks start from
TRANSIENT_OPERATING_POINT = r"Transient op started"


def core_deck(bench, needs, fragment, title, sources, cp_en):
    """A pll_core deck at the lock codes with the modulator, up to its analysis."""
    return f"""* {title}: transistors alone, band {needs['band']}, icp_code {needs['icp']}
{bench.preamble()}
.include {fragment}
Vdd vdd 0 {{vdd}}
{sources}
Vrst rst_source 0 PWL(0 0 3n 0 3.2n {{vdd}})
Rrst rst_source rst_n 50
xmash fb_clk rst_n r0 r1 r2 r3 r4 vdd 0 mash_cosim
{bench.core(needs['band'], needs['icp'], cp_en, None)}
"""


def core_state(bench, needs, fragment):
    """.ic lines for every node of the pll_core decks, solved with their presets held.

    At ff and -40 C the decks' own operating point fails gmin and source stepping, and the
    transient one that ngspice then runs drops the presets. So the presets are held by sources
    through 1 ohm, the operating point is solved at 27 C and followed to the corner's temperature,
    and every node's voltage becomes an initial condition of the decks. The transistor run starts
    from them with `uic`, and the --full run's own operating point solves only fb_clk and the
    devices' internal nodes. Used as guesses alone, the voltages
    still failed at ff in band 27. At ss the 27 C point itself failed every kind of stepping, so
    that point may fall back to a 150 ns transient operating point, which is only the sweep's
    start and is never measured.

    Away from 27 C the sweep's end is then solved once more by an operating point at the corner's
    temperature, with the sweep's voltages as guesses. At ff the sweep's points from -20 C down fell
    back to the transient operating point, which is not a DC solution, and left the pump's bias lines
    50 to 75 mV from their own operating point; the lock run then started with the pump at about 60%
    of its current, since the 17 pF on those lines recover over microseconds. The start is checked
    against the bias block's own operating point (doc/failures/loop-core-state-pump-bias.md).
    """
    sys.path.insert(0, str(ROOT / "benches"))
    import vco

    # fb_clk is held low as well: at ff the modulator's bridge on it kept the sweep from converging
    holds = dict(bench.presets(needs["vctrl"]), fb_clk=0.0)
    held = "\n".join(f"Vhold{index} hold{index} 0 {value:.6f}\nRhold{index} hold{index} {node} 1"
                      for index, (node, value) in enumerate(holds.items()))
    def solve(name, lines):
        data = bench.workdir / f"{name}.txt"
        text = core_deck(bench, needs, fragment, name, "Vref ref_source 0 0\nRref ref_source ref 50", 1)
        text += f"""{held}
{lines}
set wr_singlescale
set wr_vecnames
wrdata {data} all
quit 0
.endc
.end
"""
        bench.run(name, text)
        return state_conditions(data, set(holds))

    temperature = vco.corner_temp(str(bench.header))
    conditions = solve("core_state", f""".control
set num_threads=1
optran 1 1 1 50p 150n 0
option rshunt=1e12 klu
{vco.temperature_sweep(temperature)}""")
    if temperature != 27:
        guesses = conditions.replace(".ic v(", ".nodeset v(")
        conditions = solve("core_op", f"""{guesses}
.control
set num_threads=1
option rshunt=1e12 klu
op""")
    check_bias(conditions, bias_alone(bench))
    path = bench.workdir / "core_state.inc"
    path.write_text(conditions)
    return path


BIAS_PORTS = ("vref_lo", "vref_hi", "nbias", "pcp", "ncp")
BIAS_TOLERANCE_V = 5e-3


def bias_alone(bench):
    """The bias block's port voltages from its own operating point at the corner's temperature."""
    lines = [f"let {port}_v = v({port})\necho \"{port}_v = $&{port}_v\"" for port in BIAS_PORTS]
    text = f"""* bias block alone at the corner's temperature
.include {bench.header}
.include {bench.cells}
Vdd vdd 0 {{vdd}}
xbias vdd 0 {' '.join(BIAS_PORTS)} bias
.control
set num_threads=1
op
{chr(10).join(lines)}
quit 0
.endc
.end
"""
    found = ngspice.measures(bench.run("bias_alone", text), [f"{port}_v" for port in BIAS_PORTS])
    return {port: found[f"{port}_v"] for port in BIAS_PORTS}


def check_bias(conditions, alone):
    """The pll_core start must hold the bias block at its own operating point.

    A start whose pump or v2i bias lines sit elsewhere runs the transistor cycles at the wrong
    currents for microseconds, since those lines carry tens of pF.
    """
    started = dict(re.findall(r"^\.ic v\(xcore\.(\w+)\)=(\S+)$", conditions, re.MULTILINE))
    for port, value in alone.items():
        if port not in started:
            raise SystemExit(f"the pll_core start has no value for the bias block's {port}")
        off = float(started[port]) - value
        if abs(off) > BIAS_TOLERANCE_V:
            raise SystemExit(f"the pll_core start puts {port} {off * 1e3:+.1f} mV from the bias block's own "
                             f"operating point ({value:.4f} V)")


def state_conditions(path, presets):
    """.ic lines from the last row of a `wrdata all` file, leaving out the held nodes.

    Device-internal nodes (m. and a. vectors) and branch currents can't be named in a deck.
    """
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"no operating point data {path}")
    names = path.read_text().split("\n", 1)[0].split()
    values = np.loadtxt(path, skiprows=1, ndmin=2)
    if values.size == 0 or values.shape[1] != len(names):
        raise SystemExit(f"{path}: {values.shape[1] if values.size else 0} columns under {len(names)} names")
    skip = {name.lower() for name in presets} | {"temp-sweep"}
    lines = []
    for name, value in zip(names, values[-1]):
        lower = name.lower()
        if lower in skip or lower.startswith(("m.", "a.", "hold")) or "#branch" in lower:
            continue
        if not np.isfinite(value):
            raise SystemExit(f"{path}: node {name} is not a number")
        lines.append(f".ic v({lower})={value:.6g}")
    if len(lines) < 100:
        raise SystemExit(f"{path} gives only {len(lines)} node voltages")
    return "\n".join(lines) + "\n"


def reference_offsets(lead):
    """Rising edges of the reference, each as (anchor, offset, high time).

    The anchor is "free", the last fb_clk edge of the free run, or "next", the fb_clk edge after
    it as the run predicts it. The first clearing edge comes CLEAR_DELAY_S after the free run's
    last edge, with the pump still off, and resets the pfd that the free run's feedback edges left
    set. The second meets the next fb_clk edge with the pump on, so that the pump's first pulses
    from rest fall before the measured cycles. Then come EARLY_CYCLES edges with fb_clk early by
    `lead` and LATE_CYCLES with it late by `lead`, at the reference period. Each high time is half
    the gap to the next edge, or half a period, less one edge.
    """
    if not 0 < lead < REFERENCE_PERIOD / 4:
        raise SystemExit(f"a lead of {lead * 1e9:.2f} ns leaves no room between the reference edges")
    cycles = EARLY_CYCLES + LATE_CYCLES
    offsets = [0.0] + [(lead if k <= EARLY_CYCLES else -lead) + k * REFERENCE_PERIOD for k in range(1, cycles + 1)]
    gaps = np.diff(offsets + [offsets[-1] + REFERENCE_PERIOD])
    edges = [("free", CLEAR_DELAY_S, CLEAR_HIGH_S)]
    edges += [("next", offset, min(REFERENCE_PERIOD / 2, gap / 2) - EDGE_S) for offset, gap in zip(offsets, gaps)]
    return edges


def reference_points(edges, vdd):
    """PWL corners of the reference edges as (anchor, offset, level), 50% points at the offsets."""
    points = []
    for anchor, offset, high in edges:
        start = offset - EDGE_S / 2
        points += [(anchor, start, 0.0), (anchor, start + EDGE_S, vdd),
                   (anchor, start + EDGE_S + high, vdd), (anchor, start + 2 * EDGE_S + high, 0.0)]
    return points


def ring_steps(temperature):
    """Time steps a ring period in the transistor run at this temperature."""
    return COLD_RING_STEPS if temperature < COLD_BELOW_C else RING_STEPS


def paused_control(vectors, data, vdd, lead, next_count, options, steps=RING_STEPS):
    """Control block of the transistor cycles: free run, plan, then the reference and the pump.

    The run starts with the pump off and the reference low, and pauses at the FREE_EDGES-th fb_clk
    rising edge after the modulator's release. The ring period over its last RING_PERIODS cycles
    times next_count, the ring cycles of the coming interval, predicts the next fb_clk edge. The
    reference and the pump enable are then altered to the plan of reference_offsets, and the run
    goes on to half a period after the last reference edge.

    The run starts from the decks' .ic lines with `uic`, without an operating point. At ff and
    -40 C that operating point failed plain Newton from the presets and took 30 CPU s of gmin
    stepping, while the devices' internal body nodes, which no .ic can name, settle from 0 V within
    the first few fs of the transient.
    """
    level = 0.5 * vdd
    nominal = 1 / TARGET_HZ
    lines = [f"* free run, pump off and reference low, to fb_clk edge {FREE_EDGES} after the release",
             f"stop when time > {RELEASE_S:.4e}",
             f"tran 20p {RUN_BOUND_NS}n 0 {nominal / steps:.3e} uic"]
    for _ in range(FREE_EDGES):
        lines += ["delete all", f"stop when v(fb_clk) < {level:g}", "resume",
                  "delete all", f"stop when v(fb_clk) > {level:g}", "resume"]
    lines += ["delete all",
              "* plan: the next fb_clk edge from the ring's period",
              f"meas tran free_edge when v(fb_clk)={level:g} rise=LAST",
              f"let ring_from = free_edge - {(RING_PERIODS + 0.5) * nominal:.6e}",
              f"meas tran ring_first when v(clk0)={level:g} rise=1 td=$&ring_from",
              f"meas tran ring_last when v(clk0)={level:g} rise={RING_PERIODS + 1} td=$&ring_from",
              "if ( length(free_edge) > 0 and length(ring_first) > 0 and length(ring_last) > 0 )",
              "else",
              "  echo FAIL: the free run gave no plan",
              "  quit 1",
              "end",
              f"let next_edge = free_edge + {next_count} * (ring_last - ring_first) / {RING_PERIODS}",
              f"if ( next_edge - free_edge < {2 * (CLEAR_DELAY_S + CLEAR_HIGH_S + 2 * EDGE_S):.4e} )",
              "  echo FAIL: the next fb_clk edge comes too soon for the clearing edge",
              "  quit 1",
              "end"]
    names = []
    for index, (anchor, offset, level_v) in enumerate(reference_points(reference_offsets(lead), vdd)):
        base = "free_edge" if anchor == "free" else "next_edge"
        lines.append(f"let ref_t{index} = {base} + {offset:.6e}")
        names.append(f"$&ref_t{index} {level_v:g}")
    lines.append(f"alter @vref[pwl] = [ 0 0 {' '.join(names)} ]")
    lines += [f"let enable_t0 = free_edge + {ENABLE_DELAY_S:.4e}",
              f"let enable_t1 = enable_t0 + {EDGE_S:.4e}",
              f"alter @ven[pwl] = [ 0 0 $&enable_t0 0 $&enable_t1 {vdd:g} ]",
              f"let run_end = next_edge + {reference_offsets(lead)[-1][1] + REFERENCE_PERIOD / 2:.6e}",
              "print free_edge next_edge run_end",
              "delete all",
              "stop when time > $&run_end",
              "resume"]
    return control(vectors, "\n".join(lines), data, options)


def settled_voltage(table, shares, time):
    """The filter's voltage once its charge has shared out, at `time`."""
    return sum(share * float(np.interp(time, table["time"], table[FILTER_VECTORS[node]]))
               for node, share in shares.items())


def correction(table, shares, start, end, errors, pump_amp, capacitance):
    """Change of the settled filter voltage from start to end, and its ratio to pump x error / C."""
    change = settled_voltage(table, shares, end) - settled_voltage(table, shares, start)
    expected = pump_amp * float(np.sum(errors)) / capacitance
    if expected == 0:
        raise SystemExit("the phase errors add up to nothing, so no correction is expected")
    return change, change / expected


def released_edges(feedback):
    """Feedback edges after the modulator's reset is released, which must not be close to it."""
    if np.any(np.abs(feedback - RELEASE_S) < 1e-9):
        raise SystemExit("a feedback edge falls within 1 ns of the modulator's reset release")
    return feedback[feedback > RELEASE_S]


def transistor_trtol(block):
    """The control block with trtol back at TRANSISTOR_TRTOL for the transistor run.

    ngspice cuts trtol from 7 to 1 for the whole deck once it holds an XSPICE device, here only
    the modulator's bridges. We restore 7, which halves the time steps, since the step is still
    held to 1/50 of a ring period. The correction ratios moved by at most 0.02 at tt, ss and ff
    (doc/failures/loop-bench-cost.md). The settling run keeps trtol at 1: with its steps of up to
    1 ns between edges a pfd flop missed its reset there at 7.
    """
    head = ".control\nset num_threads=1\n"
    if block.count(head) != 1:
        raise SystemExit("the transistor run's control block does not start as expected")
    return block.replace(head, f"{head}set xtrtol={TRANSISTOR_TRTOL}\n")


def transistor_control(data, vdd, lead, temperature):
    """Control block of the transistor run at this temperature."""
    options = f"method=trap reltol={TRANSISTOR_RELTOL:g}"
    return transistor_trtol(paused_control(LOCK_VECTORS, data, vdd, lead, NINT, options, ring_steps(temperature)))


def lock_run(bench, needs, lead_ns, meter):
    """Seven reference cycles on transistors alone from the presets, fb_clk early then late by lead_ns.

    An early fb_clk must give a net DN charge and a late one a net UP charge, each near the
    pump current times the phase errors, against the pump's own small offset.
    """
    fragment = modulator(bench)
    lead = lead_ns * 1e-9
    level = 0.5 * bench.vdd

    with meter.part("core_state", "pll_core operating point with its presets, 27 C to the corner"):
        state = core_state(bench, needs, fragment)

    # One run: the free part with the pump off and the reference low gives the feedback phase,
    # ngspice pauses there, and the plan it makes sets the reference and the pump enable. The
    # divider's first count from its operating point is 4 to 7 ring cycles, since its registers
    # rest at ratio 4; the interval after the free run's last edge counts the modulator's reset
    # ratio, which the plan uses with the ring's own period.
    name = "lock_run"
    data = bench.workdir / f"{name}.txt"
    sources = ("Vref ref_source 0 PWL(0 0 1n 0)\nRref ref_source ref 50\n"
               "Ven en_source 0 PWL(0 0 1n 0)\nRen en_source cp_en 50")
    text = core_deck(bench, needs, fragment, name, sources, "cp_en")
    text += f""".include {state}
{initial_conditions(bench.presets(needs['vctrl']))}
{transistor_control(data, bench.vdd, lead, needs["temperature"])}"""
    with meter.part("lock_run", f"free run, then {EARLY_CYCLES + LATE_CYCLES} transistor cycles, fb_clk early then late"):
        try:
            log = bench.run(name, text, stop_on=TRANSIENT_OPERATING_POINT)
        except ngspice.SimulationError as error:
            if "stopped at" not in str(error):
                raise SystemExit(str(error)) from error
            raise SystemExit(f"{error}: the operating point failed gmin and source stepping, and the transient "
                             "one that ngspice falls back to drops the presets") from error
        table = ngspice.read_table(data, ["time"] + LOCK_VECTORS)
    planned = ngspice.measures(log, ["free_edge", "next_edge"])

    rises = reference_offsets(lead)
    reference = measure.crossings(table["time"], table["v(ref)"], level, "rise")
    if reference.size != len(rises):
        raise SystemExit(f"the lock run's reference rose {reference.size} times, not {len(rises)}")
    feedback = measure.crossings(table["time"], table["v(fb_clk)"], level, "rise")
    released = released_edges(feedback)
    if released.size <= FREE_EDGES or abs(released[FREE_EDGES - 1] - planned["free_edge"]) > 50e-12:
        raise SystemExit(f"the run paused at {planned['free_edge'] * 1e9:.3f} ns, not at fb_clk edge {FREE_EDGES} "
                         f"after the release ({np.round(released * 1e9, 3)} ns)")
    miss = released[FREE_EDGES] - planned["next_edge"]
    if abs(miss) > PLAN_TOLERANCE_S:
        raise SystemExit(f"the plan put the next fb_clk edge {miss * 1e12:.0f} ps from where it came")
    _, errors = phase_errors(reference, feedback, least=len(rises))
    early = slice(CLEARING_EDGES, CLEARING_EDGES + EARLY_CYCLES)
    late = slice(CLEARING_EDGES + EARLY_CYCLES, None)

    # corrections on the filter, between the midpoints of the reference edges
    shares = filter_shares(Path(bench.cells).read_text())
    current = needs["unit"] * needs["icp"]
    start = 0.5 * (reference[CLEARING_EDGES - 1] + reference[CLEARING_EDGES])
    turn = 0.5 * (reference[late.start - 1] + reference[late.start])
    end = min(reference[-1] + REFERENCE_PERIOD / 2, table["time"][-1])
    early_change, early_ratio = correction(table, shares, start, turn, errors[early], current, needs["capacitance"])
    late_change, late_ratio = correction(table, shares, turn, end, errors[late], current, needs["capacitance"])

    # divider counts against the modulator, aligned by its reset latency
    oscillator = measure.crossings(table["time"], table["v(clk0)"], level, "rise")
    counted = released_edges(feedback)[mash.DIVIDER_LATENCY:]
    counts = measure.counts_between(oscillator, counted)
    spent = cost(log, newton=True)
    signs_ok = early_change < 0 < late_change and np.sum(errors[early]) < 0 < np.sum(errors[late])
    figures = {
        "transistor_reference_cycles": reference.size,
        "transistor_plan_miss_ps": miss * 1e12,
        "transistor_intervals_counted": counts.size,
        "transistor_count_errors": mash.count_errors(counts, NINT, FRAC, reset_ratio=NINT),
        "transistor_phase_error_first_ps": errors[early.start] * 1e12,
        "transistor_late_phase_error_first_ps": errors[late.start] * 1e12,
        "transistor_c1_change_mv": early_change * 1e3,
        "transistor_late_c1_change_mv": late_change * 1e3,
        "transistor_correction_ratio": early_ratio,
        "transistor_late_correction_ratio": late_ratio,
        "transistor_correction_sign_ok": 1 if signs_ok else 0,
        "transistor_ring_steps": ring_steps(needs["temperature"]),
        "transistor_cpu_s": spent["cpu_s"],
        "transistor_timesteps": spent["timesteps"],
        "transistor_iterations": spent["iterations"],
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
                             "fb_clk ahead of and then behind the reference in the transistor cycles")
    parser.add_argument("--reltol", type=float, default=1e-3, help="transient tolerance of the --full run")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    args = parser.parse_args()

    header, cells, workdir, vdd, corner = environment()
    workdir.mkdir(parents=True, exist_ok=True)
    bench = Bench(workdir, header, cells, vdd)
    meter = Meter("loop", corner)
    needs = blocks(bench, meter, workdir)
    transistors = transistor_count(bench)
    figures = {
        "band": needs["band"],
        "icp_code": needs["icp"],
        "kvco_mhz_per_v": needs["kvco"] / 1e6,
        "vctrl_preset_v": needs["vctrl"],
        "pump_unit_ua": needs["unit"] * 1e6,
        "pump_gain": needs["gain"],
        "icp_wanted": needs["icp_wanted"],
        "count_lo": needs["counts"][0],
        "count_hi": needs["counts"][1],
        "pump_nonlinearity_ps": needs["curve"]["nonlinearity_ps"],
        "divider_delay_ps": needs["delay"] * 1e12,
        "filter_capacitance_pf": needs["capacitance"] * 1e12,
        "vref_lo_v": needs["low"],
        "vref_hi_v": needs["high"],
        "oscillator_decks": needs["decks"],
        "transistors": transistors,
    }

    if args.full:
        stop = args.stop_us or FULL_STOP_US
        with meter.part("core_state", "pll_core operating point with its presets, 27 C to the corner"):
            state = core_state(bench, needs, modulator(bench))
        with meter.part("full", f"whole loop on transistors, {stop:g} us"):
            table, log = closed_loop(bench, needs["band"], needs["icp"], needs["vctrl"], stop,
                                     FULL_REFERENCE_DELAY_NS, state, args.reltol)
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
        stop = args.stop_us or SETTLE_STOP_US
        with meter.part("settle", f"settling run, fitted oscillator and divider, {stop:g} us"):
            settled, trace = settle_run(bench, needs, stop, args.lead_ns)
        meter.say(f"lock error {settled['lock_ppm']:.1f} ppm over the last {LOCK_CYCLES} cycles")
        with meter.part("model", "phase-domain model on the settling run's start"):
            table, times, errors = trace
            first = measure.crossings(table["time"], table["v(ref)"], 0.5 * vdd, "rise")[0]
            try:
                params = model_parameters(needs, corner, vdd, keep=workdir / "model_params.json")
            except model_params.ParameterError as error:
                raise SystemExit(f"model parameters: {error}")
            compared, pairs = agreement(params, needs, first, times, errors, args.lead_ns)
            np.savetxt(workdir / "model_agreement.txt", pairs, fmt=["%d", "%.6e", "%.6e"],
                       header="cycle, settling run's phase error (s), model's (s)")
        meter.say(f"model against the settling run: {compared['agree_pct']:.1f}% of the peak phase error")
        figures.update(compared)
        locked, spent = lock_run(bench, needs, args.lead_ns, meter)
        figures.update(settled)
        figures.update(locked)
        figures["cost_us_per_transistor_step"] = spent["cpu_s"] / (transistors * spent["timesteps"]) * 1e6
        title = (f"bench loop, {corner}, settling run, schematic\n"
                 f"pfd, pump, filter and bias on transistors, fitted oscillator and divider, N = 15 3/8")

    if args.plot:
        plot(args.plot, *trace, title)
    for name, value in meter.parts.items():
        figures[f"cpu_{name}_s"] = value
    figures["cpu_total_s"] = sum(meter.parts.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
