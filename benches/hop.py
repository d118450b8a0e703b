#!/usr/bin/env python3
"""hop bench: the oscillator through an upward band hop as the logic makes it, vctrl held by the loop filter."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import phases  # noqa: E402
import vco  # noqa: E402
from integer import GATE_SHARE, VADJ_RISE  # noqa: E402
from coiquad import bands, control, hop, measure, ngspice  # noqa: E402
from coiquad.meter import Meter  # noqa: E402

NAMES = phases.NAMES

# start of the regulators and the kick run that finds the ring's running middle, as the integer bench starts:
# vadj VADJ_RISE above its operating point, each gate GATE_SHARE of that, and KICK to the side of its ring
# node, and the ring nodes KICK either side of their running middle
KICK = 0.05
KICK_RUN_STEPS = 100
CELLS = ("bias", "lpf", "vforce", "v2i", "ring", "outbuf", "dutyreg", "tspc23", "retime")

# The ring runs BEFORE_CYCLES of the hop word's period in the lower band, the band lines then change
# together, and AFTER_CYCLES of the target's period follow. The pre-hop frequency is the mean of the
# last MEAN_CYCLES before the change, and the settled one that of the last MEAN_CYCLES of the run.
BEFORE_CYCLES = 10
AFTER_CYCLES = 24
MEAN_CYCLES = 6
STEPS_PER_CYCLE = 32

# band lines as a register of the logic drives them: 100 ps edges behind about 1 kohm
BAND_EDGE_S = 100e-12
BAND_SOURCE_OHM = 1000

# edges judged for runts and missing pulses start this many hop word periods before the change
JUDGED_BEFORE = 2


class BenchError(RuntimeError):
    pass


# Each point of a frequency deck is its own transient from its own operating point, as the logic
# counts a band after vctrl has settled for hundreds of ns. Stepping code and vctrl inside one
# transient read the ends up to 5% off, since the ring takes tens of ns to follow a vctrl step.
# A point is measured over POINT_CYCLES after POINT_SETTLE_S, at POINT_STEPS a cycle of its guess.
POINT_SETTLE_S = 3e-9
POINT_CYCLES = 6
POINT_STEPS = 32


def frequencies(header, netlist, workdir, vdd, name, points):
    """Ring frequency at each (code, vctrl, guess Hz), with the buffers as load, in one ngspice run."""
    analyses = []
    for index, (code, vctrl, guess) in enumerate(points):
        step = 1.0 / (POINT_STEPS * guess)
        stop = POINT_SETTLE_S + (POINT_CYCLES + 1.5) / guess + vco.OFF_GRID * step
        analyses += [f"* point {index}: code {code}, vctrl {vctrl:.4f} V", f"alterparam vctrl_point = {vctrl:.5f}"]
        analyses += [f"alterparam bit{bit}_point = {vdd if code >> bit & 1 else 0:g}" for bit in range(6)]
        analyses += ["reset", vco.kick_centre(step), f"tran {step:.4g} {stop:.6g} {POINT_SETTLE_S:.4g} {step:.4g}",
                     f"wrdata {name}_{index}.data v(p0)", "destroy all", ""]
    lines = [f"* hop: ring frequency at {len(points)} points", f".include {header}", f".include {netlist}", "",
             "* supplies", "Vground vss 0 0", f"Vsupply vdd vss {vdd}", "",
             "* control voltage and band code, set for each point",
             "* Parameters, unlike alter, outlast the resets of the kick runs.",
             ".param vctrl_point=0 " + " ".join(f"bit{bit}_point=0" for bit in range(6)),
             "Vcontrol control vss {vctrl_point}", "Rcontrol control vctrl 1k",
             "Cw_vctrl vctrl vss 5f $ about 50 um from the loop filter"]
    lines += [f"Vbit{bit} bit{bit} vss {{bit{bit}_point}}\nRbit{bit} bit{bit} b{bit} {BAND_SOURCE_OHM}" for bit in range(6)]
    lines += ["", "* oscillator", "Xbias vdd vss vref_lo vref_hi nbias pcp ncp bias",
              "Xv2i vctrl nbias pbias vdd vss v2i", "Xring pbias b0 b1 b2 b3 b4 b5 p0 p90 p180 p270 vdd vss ring",
              vco.buffers(), "",
              ".param kick_middle=0",
              ".ic " + " ".join(f"v({node})={{kick_middle{sign}{vco.KICK}}}" for node, sign in zip(vco.PHASES, "--++")),
              ".options method=trap klu", ".control", "set num_threads=1", "optran 1 1 1 50p 150n 0",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7"] + analyses + ["quit 0", ".endc", ".end", ""]
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text("\n".join(lines))
    ngspice.run(deck)
    found = []
    for index, (code, vctrl, _) in enumerate(points):
        table = ngspice.read_table(Path(workdir) / f"{name}_{index}.data", ["time", "v(p0)"])
        try:
            found.append(vco.ring_frequency(table["time"], table["v(p0)"], least_cycles=POINT_CYCLES - 1))
        except measure.MeasureError as error:
            raise BenchError(f"{name}: code {code} at {vctrl:.4f} V: {error}") from error
    return found


def counts(freq_low, freq_high, code):
    return (code, control.count(freq_low), control.count(freq_high))


def target_word(old, new):
    """The highest user word that the rule serves from the upper band of the pair, in 1/16 steps of the ratio."""
    word = control.word(control.NINT_MAX)
    while word >= control.word(control.NINT_MIN):
        if control.word_valid(word) and control.choose(word, [old, new]) == 1:
            return word
        word -= control.WORD_ONE >> 4
    raise BenchError(f"no user word is served by band code {new[0]} rather than {old[0]}")


def plan(header, netlist, workdir, vdd):
    """Bands, target and hop word from the band rule and the logic's own arithmetic."""
    window = vco.window(header, netlist, workdir)
    ends = {"low": window[0], "high": window[1]}
    volts, current = phases.head_current(header, netlist, workdir, vdd, window)

    # codes: the band rule on the ring predicted from two measured points
    probes = [(phases.PROBE_CODE, window[0], phases.PROBE_GUESS_HZ[0]),
              (phases.PROBE_CODE, window[1], phases.PROBE_GUESS_HZ[1])]
    found = frequencies(header, netlist, workdir, vdd, "probes", probes)
    predicted = phases.Plan(volts, current, [(code, vctrl, freq) for (code, vctrl, _), freq in zip(probes, found)])
    chosen = control.choose_bands(lambda code, end: control.count(predicted(code, ends[end])))
    if chosen is None or len(chosen) < 2:
        raise BenchError("the band rule on the predicted ring gives no two bands")
    low_code, high_code = chosen[0][0], chosen[1][0]

    # counts: both ends of the two codes, measured
    points = [(low_code, "low"), (low_code, "high"), (high_code, "high"), (high_code, "low")]
    measured = frequencies(header, netlist, workdir, vdd, "ends",
                           [(code, ends[end], predicted(code, ends[end])) for code, end in points])
    old = counts(measured[0], measured[1], low_code)
    new = counts(measured[3], measured[2], high_code)

    target = target_word(old, new)
    hop_word = control.hop_word(target, old, new)
    if not control.holds(hop_word, old):
        raise BenchError(f"hop word {hop_word:#x} is outside band code {low_code}")
    target_hz = target / control.WORD_ONE * control.REFERENCE_HZ
    hop_hz = hop_word / control.WORD_ONE * control.REFERENCE_HZ
    vctrl = vctrl_for(predicted, low_code, hop_hz, window, measured[:2])
    return {"window": window, "old": old, "new": new, "target_word": target, "hop_word": hop_word,
            "target_hz": target_hz, "hop_hz": hop_hz, "vctrl": vctrl}


def vctrl_for(predicted, code, target, window, ends_hz):
    """vctrl at which code runs at target: the predicted curve scaled to the measured ends, by bisection."""
    low, high = window
    scale = [measured / predicted(code, end) for measured, end in zip(ends_hz, window)]

    def freq(vctrl):
        share = (vctrl - low) / (high - low)
        return predicted(code, vctrl) * (scale[0] + share * (scale[1] - scale[0]))

    if not freq(low) <= target <= freq(high):
        raise BenchError(f"code {code} does not run at {target / 1e6:.2f} MHz in the window")
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if freq(middle) < target else (low, middle)
    return 0.5 * (low + high)


def schedule(setup):
    change = BEFORE_CYCLES / setup["hop_hz"]
    stop = change + AFTER_CYCLES / setup["target_hz"]
    step = 1.0 / (STEPS_PER_CYCLE * setup["target_hz"])
    return change, stop + 0.37 * step, step


def band_sources(old_code, new_code, change, vdd):
    lines = []
    for bit in range(6):
        before = vdd if old_code >> bit & 1 else 0.0
        after = vdd if new_code >> bit & 1 else 0.0
        lines.append(f"Vbit{bit} bit{bit} vss pwl(0 {before:g} {change:.6e} {before:g} "
                     f"{change + BAND_EDGE_S:.6e} {after:g})")
        lines.append(f"Rbit{bit} bit{bit} b{bit} {BAND_SOURCE_OHM}")
    return lines


PROBES = [f"v(clk{name})" for name in NAMES] + ["v(vctrl)"]


def control_lines(step, stop, data):
    """Operating point, a kick run that finds the ring's running middle, then the run (as in the phases bench)."""
    kick_stop = KICK_RUN_STEPS * step
    lines = ["op"]
    for name, sign in zip(NAMES, phases.KICK_SIGNS):
        lines += [f"let level = v({phases.vadj_node(name)}) + {VADJ_RISE}", f"alterparam vadj_start{name} = $&level",
                  f"let level = v({phases.gate_node(name)}) + {GATE_SHARE * VADJ_RISE:.4g} {sign} {KICK}",
                  f"alterparam gate_start{name} = $&level",
                  f"let level = v({phases.average_node(name)})", f"alterparam avg_start{name} = $&level"]
    lines.append(f"tran {step:.4g} {kick_stop:.4g} 0 {step:.4g}")
    for name in NAMES:
        lines.append(f"meas tran mean_p{name} avg v({phases.ring_node(name)}) from={kick_stop / 3:.4g} to={kick_stop:.4g}")
    found = " and ".join(f"length(mean_p{name}) > 0" for name in NAMES)
    lines += [f"if ( {found} )", "else", "  echo FAIL: no running middle from the kick run", "  quit 1", "end",
              "let level = (" + " + ".join(f"mean_p{name}" for name in NAMES) + ") / 4",
              "alterparam kick_middle = $&level", "reset",
              f"save {' '.join(PROBES)}", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata {data} {' '.join(PROBES)}"]
    return "\n".join(lines)


def deck(path, header, netlist, vdd, setup, change, stop, step, data):
    vctrl = setup["vctrl"]
    old_code, new_code = setup["old"][0], setup["new"][0]
    lines = [f"* hop: band code {old_code} to {new_code} at vctrl {vctrl:.4f} V, held by the loop filter",
             f".include {header}", f".include {netlist}", "",
             "* supplies", "Vground vss 0 0", f"Vsupply vdd vss {vdd}", "",
             "* band code from the logic's register"] + band_sources(old_code, new_code, change, vdd) + [
             "", "* loop filter with the pump disabled and vforce released",
             "Xlpf cp_out vctrl vss lpf",
             "Xforce vctrl vref_lo vref_hi force_off force_off vdd vss vforce",
             f"Rforce_off force_off vss {BAND_SOURCE_OHM}",
             "Cw_cp_out cp_out vss 6f $ 60 um from the pump to the filter",
             "Cw_vctrl vctrl vss 8f $ 80 um from the filter to v2i and vforce", "",
             phases.oscillator((phases.ROOT / phases.OSCILLATOR).read_text()), "",
             phases.initial_conditions(KICK),
             f".ic v(cp_out)={vctrl:.5f} v(xlpf.mid)={vctrl:.5f} v(vctrl)={vctrl:.5f}",
             "",
             ".options method=trap klu", ".control", "set num_threads=1", "optran 1 1 1 50p 150n 0",
             control_lines(step, stop, data), "quit 0", ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def judge(table, vdd, setup, change):
    time = table["time"]
    target_period = 1.0 / setup["target_hz"]
    hop_period = 1.0 / setup["hop_hz"]
    clock = table["v(clk0)"]
    edges = hop.rising_edges(time, clock, vdd)
    before = edges[edges < change]
    if before.size < MEAN_CYCLES + 1:
        raise BenchError(f"only {before.size} rising edges of clk0 before the change")
    pre_hz = MEAN_CYCLES / (before[-1] - before[-1 - MEAN_CYCLES])
    if edges.size - before.size < MEAN_CYCLES + 1:
        raise BenchError(f"only {edges.size - before.size} rising edges of clk0 after the change")
    settled_hz = MEAN_CYCLES / (edges[-1] - edges[-1 - MEAN_CYCLES])
    judged = change - JUDGED_BEFORE * hop_period

    # The cycle that holds the change is judged as well, from each output's last edge before it.
    def last_before(name):
        edges = hop.rising_edges(time, table[f"v(clk{name})"], vdd)
        edges = edges[edges < change]
        if edges.size == 0:
            raise BenchError(f"clk{name} has no rising edge before the change")
        return edges[-1]

    shortest = min(hop.periods(time, table[f"v(clk{name})"], vdd, last_before(name)).min() for name in NAMES)
    runts = sum(hop.runt_pulses(time, table[f"v(clk{name})"], vdd, judged, target_period) for name in NAMES)
    missing = sum(hop.missing_pulses(time, table[f"v(clk{name})"], vdd, judged, hop_period) for name in NAMES)
    vctrl = table["v(vctrl)"]
    after = time >= change

    # In the loop the ring sits exactly at the hop word before the change, so the target is scaled
    # by this run's own pre-hop error, which comes from the frequency plan.
    pre_ratio = pre_hz / setup["hop_hz"]
    return {
        "pre_hop_error_pct": 100 * (pre_ratio - 1),
        "peak_over_target_pct": hop.peak_over_target_pct(time, clock, vdd, last_before("0"), setup["target_hz"] * pre_ratio),
        "peak_over_target_raw_pct": hop.peak_over_target_pct(time, clock, vdd, last_before("0"), setup["target_hz"]),
        "settled_over_target_pct": 100 * (settled_hz / (setup["target_hz"] * pre_ratio) - 1),
        "shortest_period_ps": shortest * 1e12,
        "target_period_ps": target_period * 1e12,
        "runt_pulses": runts,
        "missing_pulses": missing,
        "bad_pulses": runts + missing,
        "vctrl_kick_mv": 1e3 * float(np.max(np.abs(vctrl[after] - setup["vctrl"]))),
    }


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"hop: environment variable {missing} is not set", file=sys.stderr)
        return 2
    workdir.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER") or Path(header).stem
    meter = Meter("hop", corner)
    errors = (BenchError, bands.BandError, ngspice.SimulationError, measure.MeasureError, vco.BenchError,
              phases.BenchError)
    try:
        present = vco.cells(netlist)
        missing = [cell for cell in CELLS if cell not in present]
        if missing:
            raise BenchError(f"{netlist} holds no subcircuit {', '.join(missing)}")
        vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else vco.corner_vdd(header)

        with meter.part("plan", "bands, target and hop word"):
            setup = plan(header, netlist, workdir, vdd)
        meter.say(f"band codes {setup['old']} and {setup['new']} in counts, target {setup['target_hz'] / 1e6:.2f} MHz, "
                  f"hop word {setup['hop_hz'] / 1e6:.2f} MHz at {setup['vctrl']:.4f} V")
        change, stop, step = schedule(setup)
        with meter.part("run", f"hop from code {setup['old'][0]} to {setup['new'][0]}"):
            data = "hop.data"
            path = deck(workdir / "hop.sp", header, netlist, vdd, setup, change, stop, step, data)
            ngspice.run(path)
            table = ngspice.read_table(workdir / data, ["time"] + PROBES)
        figures = judge(table, vdd, setup, change)
    except errors as error:
        print("hop: " + str(error).replace("=", ":"), file=sys.stderr)
        return 1

    print(f"band_old = {setup['old'][0]}")
    print(f"band_new = {setup['new'][0]}")
    for key in ("old", "new"):
        print(f"count_{key}_lo = {setup[key][1]}")
        print(f"count_{key}_hi = {setup[key][2]}")
    print(f"target_mhz = {setup['target_hz'] / 1e6:.4f}")
    print(f"hop_mhz = {setup['hop_hz'] / 1e6:.4f}")
    print(f"vctrl_v = {setup['vctrl']:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, spent in meter.parts.items():
        print(f"cpu_{name}_s = {spent:.0f}")
    print(f"cpu_s = {meter.used():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
