#!/usr/bin/env python3
"""integer bench: the whole loop on transistors in lock at N = 16, its supply power by block and its reference spur."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from coiquad import bands, measure, ngspice, spur, supply  # noqa: E402
from coiquad.meter import Meter  # noqa: E402
from model import trim  # noqa: E402
import loop  # noqa: E402
import vco  # noqa: E402

REFERENCE_HZ = 50e6
NINT = 16
TARGET_HZ = NINT * REFERENCE_HZ

# supply branches
OSCILLATOR_OWNERS = {"xv2i": "v2i", "xring": "ring", "xbuf*": "outbuf", "xreg*": "dutyreg", "xmmd": "divider",
                     "xretime": "retime", "xdummy_cell*": "divider", "xdummy_out*": "divider",
                     "xdummy_retime*": "retime"}
CORE_OWNERS = {"xbias": "bias", "xpfd": "pfd", "xcp": "cp", "xforce": "vforce"}
# the filter has no supply port, so its supply power is nil by construction
PASSIVE = ("lpf",)
BLOCKS = ("bias", "pfd", "cp", "lpf", "vforce", "v2i", "ring", "outbuf", "dutyreg", "divider", "retime")

# lock point
SECANT_STEPS = 3
TARGET_TOLERANCE = 2e-3

# transistor run
RELTOL = 5e-3
FREE_EDGES_MOST = 6
CLEAR_DELAY_S = 0.2e-9
CLEAR_HIGH_S = 2e-9
EDGE_S = 200e-12
RUN_BOUND_NS = 300
# The locked run steps at most 1/35 of a ring period, coarser than the 1/50 that frequency decks use.
# At tt the spur floor, the power and the free ring's frequency stayed within the scatter that 1/50 itself
# shows between trtol 1 and 7 (doc/failures/integer-bench-cost.md).
RING_STEPS = 35
SETTLE_CYCLES = 1
MEASURED_CYCLES = 6
PLAN_TOLERANCE_S = 250e-12
VECTORS = ["v(ref)", "v(fb_clk)", "v(clk0)", "v(vctrl)"]

# The operating point holds the ring still, and from there the duty regulators took over 300 ns to reach
# their running vadj, which moved the ring by 0.3% through the buffers' input load while the loop was
# measured. So each vadj starts VADJ_RISE above its operating point, about where the regulators settled
# at 800 MHz at tt before the buffers' resistors were shortened, and each buffer gate follows by
# GATE_SHARE of that, the share that Rself and Radj give vadj.
VADJ_RISE = 0.19
GATE_SHARE = 0.8
PHASES = (0, 90, 180, 270)


class MeteredBench(loop.Bench):
    """The loop bench's pll_core decks, with a split copy of pll_core that has one supply branch a block."""

    def __init__(self, workdir, header, cells, vdd):
        super().__init__(workdir, header, cells, vdd)
        oscillator, inner = supply.split((ROOT / "spice/oscillator.sp").read_text(), "oscillator",
                                         "oscillator_metered", OSCILLATOR_OWNERS)
        core, outer = supply.split((ROOT / "spice/pll_core.sp").read_text(), "pll_core", "pll_core_metered",
                                   dict(CORE_OWNERS, xosc=inner), renames={"oscillator": "oscillator_metered"})
        missing = set(BLOCKS) - set(outer) - set(PASSIVE)
        if missing or set(outer) - set(BLOCKS):
            raise SystemExit(f"supply branches {outer} do not match the blocks {BLOCKS}")
        self.metered = outer
        self.netlist = self.workdir / "pll_core_metered.sp"
        self.netlist.write_text("* pll_core with a supply branch a block, written by benches/integer.py from "
                                "spice/oscillator.sp and spice/pll_core.sp\n" + oscillator + core)

    def preamble(self):
        return "\n".join([
            f".include {self.header}",
            f".include {self.kit_cells}",
            f".include {self.cells}",
            f".include {ROOT / 'spice/mmd.sp'}",
            f".include {self.netlist}",
        ])

    def core(self, band, icp, cp_en, ratio):
        lines = super().core(band, icp, cp_en, ratio).split("\n")
        tail = " vdd 0 pll_core"
        if not lines[0].startswith("xcore ") or not lines[0].endswith(tail):
            raise SystemExit(f"the loop bench's pll_core line has changed: {lines[0]}")
        branches = " ".join(supply.nets(self.metered))
        lines[0] = lines[0][:-len(tail)] + f" vdd_ip {branches} 0 pll_core_metered"
        sources = ["* whole supply of the IP, then one branch a block", "Vip vdd vdd_ip 0"]
        sources += [f"Vbr_{block} vdd_ip vdd_{block} 0" for block in self.metered]
        trees = [f"Ctree_{phase} load_{phase} 0 100f $ the clock net each load drives"
                 for phase in ("clk0", "clk90", "clk180", "clk270")]
        return "\n".join(sources + lines + trees)

    def presets(self, vctrl):
        """The loop bench's presets, with each duty regulator's average at half the supply.

        Solved with the ring held still, a regulator's average would sit at a rail. At half the
        supply, the running average of a 50% clock, the operating point took 51 CPU s at tt
        against 61 (77 against 94 at ss).
        """
        return super().presets(vctrl)

    def currents(self):
        return ["i(vip)"] + [f"i(vbr_{block})" for block in self.metered]


def modulator(bench):
    """mash111 compiled at N = 16 with a zero fractional word, and its d_cosim fragment."""
    vvp = bench.workdir / "mash_cosim.vvp"
    subprocess.run(["tclsh", str(ROOT / "benches/cosim/build.tcl"), str(vvp), str(NINT), "0", "0"],
                   check=True, stdin=subprocess.DEVNULL)
    fragment = (ROOT / "benches/cosim/mash_cosim.inc").read_text()
    if "build/cosim/mash_cosim.vvp" not in fragment:
        raise SystemExit("the cosim fragment no longer names its compiled model where this bench expects it")
    path = bench.workdir / "mash_cosim.inc"
    path.write_text(fragment.replace("build/cosim/mash_cosim.vvp", str(vvp)))
    return path


def lock_point(bench, meter):
    """Band by the band rule, the logic's pump trim and vctrl for 800 MHz, on the loaded oscillator decks."""
    header, cells, vdd = str(bench.header), str(bench.cells), bench.vdd
    measured = bench.workdir / "blocks"
    measured.mkdir(parents=True, exist_ok=True)
    with meter.part("window", "control window from the bias block"):
        low, high = vco.window(header, cells, measured)
    temperature = vco.corner_temp(header)
    with meter.part("oscillator_state", f"oscillator operating point, 27 C to {temperature:g} C"):
        guess = vco.operating_point(header, cells, measured, vdd, 0.5 * (low + high), temperature)
    ring = vco.Oscillator(header, cells, measured, vdd, (low, high), nodeset=guess)
    with meter.part("band", "band rule"):
        table = bands.Table(ring)
        try:
            chosen = bands.search(table)
            picked = chosen[bands.choose(TARGET_HZ, chosen)]
        except bands.BandError as error:
            raise SystemExit(f"band rule: {error}")
    meter.say(f"band {picked.code} of {[entry.code for entry in chosen]} from {table.asked} oscillator decks")

    with meter.part("vctrl", "vctrl for 800 MHz"):
        points = [(low, picked.bottom), (high, picked.top)]
        for _ in range(SECANT_STEPS):
            (v0, f0), (v1, f1) = points[-2], points[-1]
            vctrl = min(max(v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0), low), high)
            points.append((vctrl, ring([(picked.code, vctrl)])[0]))
            if abs(points[-1][1] / TARGET_HZ - 1) < TARGET_TOLERANCE:
                break
        else:
            raise SystemExit(f"no vctrl within {TARGET_TOLERANCE * 1e6:.0f} ppm of 800 MHz after {SECANT_STEPS} "
                             f"steps: {points}")

    counts = (trim.count(picked.bottom, REFERENCE_HZ), trim.count(picked.top, REFERENCE_HZ))
    try:
        trimmed = trim.icp_code(*counts, NINT)
    except ValueError as error:
        raise SystemExit(f"gain trim: {error}")
    return {"band": picked.code, "icp": trimmed.code, "vctrl": vctrl, "oscillator_hz": points[-1][1],
            "decks": len(ring.known)}


def locked_control(vectors, data, vdd, cycles):
    """Control block of the run: free run with each fb_clk edge cleared, then the reference in phase.

    The pump runs from the start. The run pauses at each fb_clk edge, and a reference edge
    CLEAR_DELAY_S later clears the pfd, so each free edge costs the filter only the pump current
    times that delay. The first fb_clk edge after sixteen ring periods and a few more for the
    ring's start is the last of the free run: the sixteen ring periods before it give the
    reference period, so the reference runs at exactly a sixteenth of the free ring, and its
    edges meet the fb_clk edges that the period predicts. The modulator's bridges would cut trtol to 1
    for the whole deck, so the run puts it back at 7, as the loop bench's transistor run does.
    """
    level = 0.5 * vdd
    nominal = 1 / TARGET_HZ
    lines = ["* free run, each fb_clk edge cleared by a reference edge",
             "stop when time > 20p",
             f"tran 20p {RUN_BOUND_NS}n 0 {nominal / RING_STEPS:.3e}",
             "let planned = 0"]
    pulses = []
    for edge in range(FREE_EDGES_MOST):
        pulses.append(f"$&clear{edge}_t0 0 $&clear{edge}_t1 {vdd:g} $&clear{edge}_t2 {vdd:g} $&clear{edge}_t3 0")
        lines += ["if ( planned = 0 )",
                  "  delete all", f"  stop when v(fb_clk) < {level:g}", "  resume",
                  "  delete all", f"  stop when v(fb_clk) > {level:g}", "  resume",
                  f"  meas tran free_edge when v(fb_clk)={level:g} rise=LAST",
                  f"  let clear{edge}_t0 = free_edge + {CLEAR_DELAY_S - EDGE_S / 2:.4e}",
                  f"  let clear{edge}_t1 = clear{edge}_t0 + {EDGE_S:.4e}",
                  f"  let clear{edge}_t2 = clear{edge}_t1 + {CLEAR_HIGH_S:.4e}",
                  f"  let clear{edge}_t3 = clear{edge}_t2 + {EDGE_S:.4e}",
                  f"  alter @vclear[pwl] = [ 0 0 {' '.join(pulses)} ]",
                  f"  if ( free_edge > {(NINT + 4) * nominal:.4e} )",
                  "    let planned = 1",
                  "  end",
                  "end"]
    lines += ["if ( planned = 0 )",
              f"  echo FAIL: no fb_clk edge late enough to plan from in {FREE_EDGES_MOST}",
              "  quit 1",
              "end"]
    lines += ["delete all",
              "* plan: sixteen ring periods to the next fb_clk edge",
              f"let ring_from = free_edge - {(NINT + 0.5) * nominal:.6e}",
              f"meas tran ring_first when v(clk0)={level:g} rise=1 td=$&ring_from",
              f"meas tran ring_last when v(clk0)={level:g} rise={NINT + 1} td=$&ring_from",
              "if ( length(ring_first) = 0 or length(ring_last) = 0 )",
              "  echo FAIL: the free run gave no plan",
              "  quit 1",
              "end",
              "let reference_period = ring_last - ring_first",
              "let next_edge = free_edge + reference_period",
              f"if ( reference_period < {0.8 / REFERENCE_HZ:.4e} or reference_period > {1.25 / REFERENCE_HZ:.4e} )",
              "  echo FAIL: the free ring is too far from 800 MHz",
              "  quit 1",
              "end",
              f"let reference_delay = next_edge - {EDGE_S / 2:.4e}",
              f"let reference_high = reference_period / 2 - {EDGE_S:.4e}",
              f"alter @vref[pulse] = [ 0 {vdd:g} $&reference_delay {EDGE_S:.4e} {EDGE_S:.4e} "
              "$&reference_high $&reference_period ]",
              f"let run_end = next_edge + {cycles} * reference_period + 1n",
              "print free_edge next_edge reference_period run_end",
              "delete all",
              "stop when time > $&run_end",
              "resume"]
    return loop.transistor_trtol(loop.control(vectors, "\n".join(lines), data, f"method=trap reltol={RELTOL:g}"))


def running_state(state):
    """The operating point's initial conditions with each regulator and buffer gate moved to its running level."""
    text = Path(state).read_text()
    rises = {f"xcore.xosc.vadj{phase}": VADJ_RISE for phase in PHASES}
    rises.update({f"xcore.xosc.xbuf{phase}.gate": GATE_SHARE * VADJ_RISE for phase in PHASES})
    for node, rise in rises.items():
        pattern = re.compile(rf"^\.ic v\({re.escape(node)}\)=(\S+)$", re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise SystemExit(f"the operating point's conditions hold {len(found)} lines for {node}, not one")
        text = pattern.sub(f".ic v({node})={float(found[0]) + rise:.6g}", text)
    path = Path(state).with_name("running_state.inc")
    path.write_text(text)
    return path


def locked_run(bench, needs, fragment, meter):
    name = "locked"
    data = bench.workdir / f"{name}.txt"
    cycles = SETTLE_CYCLES + MEASURED_CYCLES
    sources = ("* reference: the free run's clearing pulses in series with the clock, through 50 ohm\n"
               "Vclear ref_source ref_clock PWL(0 0 1n 0)\n"
               "Vref ref_clock 0 PULSE(0 0 1u 200p 200p 1n 20n)\n"
               "Rref ref_source ref 50")
    with meter.part("core_state", "pll_core operating point with its presets, 27 C to the corner"):
        state = loop.core_state(bench, needs, fragment)
    vectors = VECTORS + bench.currents()
    text = loop.core_deck(bench, needs, fragment, name, sources, 1)
    text += f""".include {running_state(state)}
{loop.initial_conditions(bench.presets(needs['vctrl']))}
{locked_control(vectors, data, bench.vdd, cycles)}"""
    with meter.part("locked", f"free run, then {cycles} reference cycles in lock"):
        try:
            log = bench.run(name, text, stop_on=loop.TRANSIENT_OPERATING_POINT)
        except ngspice.SimulationError as error:
            raise SystemExit(str(error)) from error
        table = ngspice.read_table(data, ["time"] + vectors)
    return table, log


def analyse(bench, needs, table, log):
    """Lock, spur and power over the measured cycles, from the reference edge after the settling ones."""
    planned = ngspice.measures(log, ["free_edge", "next_edge", "reference_period"])
    period = planned["reference_period"]
    level = 0.5 * bench.vdd
    time = table["time"]
    reference = measure.crossings(time, table["v(ref)"], level, "rise")
    reference = reference[reference > planned["next_edge"] - period / 2]
    feedback = measure.crossings(time, table["v(fb_clk)"], level, "rise")
    clock = measure.crossings(time, table["v(clk0)"], level, "rise")
    cycles = SETTLE_CYCLES + MEASURED_CYCLES
    if reference.size < cycles + 1:
        raise SystemExit(f"the reference rose {reference.size} times in lock, not {cycles + 1}")
    miss = feedback[np.argmin(np.abs(feedback - planned["next_edge"]))] - planned["next_edge"]
    if abs(miss) > PLAN_TOLERANCE_S:
        raise SystemExit(f"the plan put the next fb_clk edge {miss * 1e12:.0f} ps from where it came")
    measured = reference[SETTLE_CYCLES:cycles + 1]
    first, last = measured[0], measured[-1]
    _, errors = loop.phase_errors(measured, feedback, least=measured.size)
    paired = errors + measured

    # spur over the whole record, its halves and the floor between carrier and sideband
    edges = clock[clock >= first][:NINT * MEASURED_CYCLES]
    if edges.size < NINT * MEASURED_CYCLES:
        raise SystemExit(f"clk0 rose {edges.size} times over the measured cycles, not {NINT * MEASURED_CYCLES}")
    try:
        found = spur.spur_dbc(edges, NINT)
        halves = [spur.spur_dbc(part, NINT) for part in np.split(edges, 2)]
        powers = spur.block_powers(time, {block: table[f"i(vbr_{block})"] for block in bench.metered},
                                   table["i(vip)"], bench.vdd, first, last)
    except spur.SpurError as error:
        raise SystemExit(f"integer: {error}")

    figures = {
        "band": needs["band"],
        "icp_code": needs["icp"],
        "vctrl_preset_v": needs["vctrl"],
        "oscillator_decks": needs["decks"],
        "oscillator_deck_mhz": needs["oscillator_hz"] / 1e6,
        "f_out_mhz": NINT / period / 1e6,
        "plan_miss_ps": miss * 1e12,
        "lock_ppm": measure.lock_error_ppm(paired, period, MEASURED_CYCLES),
        "phase_error_first_ps": errors[0] * 1e12,
        "phase_error_last_ps": errors[-1] * 1e12,
        "vctrl_change_mv": (np.interp(last, time, table["v(vctrl)"]) - np.interp(first, time, table["v(vctrl)"])) * 1e3,
        "spur_dbc": found["worst"],
        "spur_upper_dbc": found["upper"],
        "spur_lower_dbc": found["lower"],
        "spur_floor_dbc": found["floor"],
        "spur_first_half_dbc": halves[0]["worst"],
        "spur_second_half_dbc": halves[1]["worst"],
        "power_mw": powers["total"] * 1e3,
    }
    for block in BLOCKS:
        figures[f"{block}_power_mw"] = powers["blocks"].get(block, 0.0) * 1e3
        figures[f"{block}_share_pct"] = powers["shares"].get(block, 0.0) * 100
    spent = loop.cost(log)
    figures.update({"locked_cpu_s": spent["cpu_s"], "locked_timesteps": spent["timesteps"]})
    return figures


def main():
    header, cells, workdir, vdd, corner = loop.environment()
    workdir.mkdir(parents=True, exist_ok=True)
    meter = Meter("integer", corner)
    try:
        bench = MeteredBench(workdir, header, cells, vdd)
        needs = lock_point(bench, meter)
        fragment = modulator(bench)
        table, log = locked_run(bench, needs, fragment, meter)
        figures = analyse(bench, needs, table, log)
    except (vco.BenchError, ngspice.SimulationError, measure.MeasureError, supply.SupplyError) as error:
        raise SystemExit(f"integer: {error}") from error
    for name, value in meter.parts.items():
        figures[f"cpu_{name}_s"] = value
    figures["cpu_s"] = sum(meter.parts.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
