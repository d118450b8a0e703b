"""Cases of the logic bench, run in order in one simulation."""

import bisect
import copy
import json
import math
import os
import re
import sys
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from coiquad import bands, control  # noqa: E402

import harness  # noqa: E402
import plant as plant_model  # noqa: E402
from harness import CTRL, DITHER, ENABLE, FREQ, PERIOD_S  # noqa: E402

SETS = ROOT / "tests" / "cases" / "logic"
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.json"))
CORNERS = ("tt", "ss", "ff")

# Reference cycles the loop gets from the end of calibration to lock: the model's settle from a window
# end takes under 10 us, and the lock detector then needs LOCK_WINDOWS whole windows, so 30 us is a
# bound with room.
ACQUIRE_CYCLES = 1500

# in-band moves and hops
PEAK_PHASE_ERROR_S = 10e-9
MOVE_SETTLE_CYCLES = 400
HOP_CYCLES = 3000
STEP = 1.10

# A hop lands where the old band ran at the same vctrl, so the ring starts near its target and only
# the loop's reacquisition and the two bands' curve shapes carry it past. We bound the overshoot at the
# 10% that a band is built to hold either side of a target, which also keeps the ring inside the
# divider's rating (1.2 times the ring at the v2i limit).
HOP_PEAK_OVER_TARGET_PCT = 10.0

# The upward hop starts NEAR_TOP under a band's top and aims HOP_OVER_TOP over it (at most the range's
# top, and at least LEAVE_TOP over the band's top); bands are narrowed to NARROW_SPAN where no corner
# allows such a hop.
NARROW_SPAN = 1.5
HOP_OVER_TOP = 1.04
LEAVE_TOP = 1.005
NEAR_TOP = 1.03

# constant error, slip and relock
SHORT_PCT = 1.0
RELOCK_CYCLES = 3000
FB_STOP_CYCLES = 3

# a ring too slow for the band rule
SLOW_RING = 0.4

DRIFT_CYCLES = 4000

state = {"bench": None, "results": {"cases": {}, "figures": {}}}


class Case:
    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failed = []
        state["results"]["cases"][name] = {"checks": 0, "failures": [], "finished": False}

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.failed.append(what)
            cocotb.log.warning(f"{self.name}: {what}")
        return ok

    def figure(self, name, number):
        state["results"]["figures"][name] = number

    def finish(self):
        bench = state["bench"]
        if bench is not None:
            fresh = bench.hazards[state.get("hazards_seen", 0):]
            state["hazards_seen"] = len(bench.hazards)
            self.check(not fresh, "; ".join(fresh))
        state["results"]["cases"][self.name] = {"checks": self.checks, "failures": self.failed, "finished": True}
        save()


def save():
    RESULTS.write_text(json.dumps(state["results"], indent=1))


def load(corner):
    parameters, drift, _ = plant_model.load(SETS / f"{corner}.json")
    return parameters, drift


def slowed(corner, share):
    data = json.loads((SETS / f"{corner}.json").read_text())
    data = copy.deepcopy(data)
    for band in data["model"]["bands"]:
        band["freq_hz"] = [value * share for value in band["freq_hz"]]
    parameters, drift, _ = plant_model.load(data)
    return parameters, drift


def inside_range(freq_word):
    """The word, or the nearest end of the range of words the logic takes."""
    return min(max(freq_word, control.word(control.NINT_MIN)), control.word(control.NINT_MAX))


def nint(freq_word):
    return freq_word >> control.FRAC_BITS


async def bench_for(dut, corner):
    """The one bench of this run, started on the first call; later calls swap the plant in reset."""
    parameters, drift = load(corner)
    if state["bench"] is None:
        bench = harness.Bench(dut, parameters, drift)
        state["bench"] = bench
        bench.start()
        await bench.wait(3)
        # outputs in reset, the values every later reset must return
        await bench.wait(1)
        last = bench.cycles[-1]
        state["reset_values"] = (last.band_code, last.icp_code, last.cp_en, last.force_lo, last.force_hi,
                                 last.lock, harness.value(dut.ratio))
    else:
        bench = state["bench"]
        await bench.reset_hold()
        bench.new_plant(parameters, drift)
    return bench


def predicted_table(loop):
    """The band table the rule gives on the plant's settled counts, to aim a case before it calibrates."""
    return control.choose_bands(lambda code, end: harness.settled_count(loop, code, end))


def rule_probes(loop):
    """Counts that control.choose_bands asks for on this plant, for the cold-start bound."""
    asked = []

    def count_at(code, end):
        asked.append((code, end))
        return harness.settled_count(loop, code, end)

    control.choose_bands(count_at)
    return len(asked)


def lock_bound(loop):
    return (control.BIAS_WAIT_CYCLES + rule_probes(loop) * (control.FORCE_SETTLE_CYCLES + control.COUNT_CYCLES + 2)
            + ACQUIRE_CYCLES)


def ratio_at(loop, t):
    times = [entry[0] for entry in loop.ratio_log]
    index = bisect.bisect_right(times, t) - 1
    return loop.ratio_log[index][1] if index >= 0 else None


async def start_logic(bench, target_word):
    """Release reset, check that nothing moves before enable, then write the target and enable."""
    await bench.release()
    quiet_from = bench.cycle
    await bench.wait(64)
    await bench.write(FREQ, target_word)
    await bench.write(CTRL, ENABLE | DITHER)
    return quiet_from, bench.cycle


def verify_calibration(case, bench, start, end, table, tag):
    """The logic's band table against the rule on the counts that the plant gave."""
    loop = bench.plant
    found = harness.probes(bench.cycles[start:end])
    case.check(bool(found), f"{tag}: no count of a band seen")
    # The search ends on a top count. A band held at vref_lo after it looks like a count, so it is left
    # out, and a code counted twice in the search was judged by its later count.
    tops = [number for number, probe in enumerate(found) if probe[1] == "high"]
    if tops:
        found = found[:tops[-1] + 1]
    measured = {}
    for code, end_name, first, last in found:
        measured[(code, end_name)] = harness.window_count(loop.ref_times, loop.seen_fb_times, first)
        ratios = {ratio_at(loop, loop.ref_times[k]) for k in range(first, min(last, len(loop.ref_times)))}
        case.check(ratios == {control.COUNT_RATIO}, f"{tag}: ratio {sorted(map(str, ratios))} while counting code "
                   f"{code} at the {end_name} end")
        held = bench.cycles[first:last]
        case.check(all(not cycle.cp_en for cycle in held), f"{tag}: cp_en high while counting code {code}")

    for code, low, high in table:
        for end_name, count in (("low", low), ("high", high)):
            given = measured.get((code, end_name))
            if not case.check(given == count, f"{tag}: band table holds {count} for code {code} at the {end_name} "
                              f"end, the plant gave {given}"):
                for found_code, found_end, first, last in found:
                    if (found_code, found_end) == (code, end_name):
                        offsets = harness.count_offsets(loop.ref_times, loop.seen_fb_times, first, count)
                        cocotb.log.warning(f"{tag}: code {code} {end_name} held cycles {first} to {last}; "
                                           f"windows from these cycles after its start give {count}: {offsets}")

    def count_at(code, end_name):
        given = measured.get((code, end_name))
        return given if given is not None else harness.settled_count(loop, code, end_name)

    expected = control.choose_bands(count_at)
    case.check(expected == table, f"{tag}: band table {table}, the rule gives {expected}")
    return expected


async def cold_start(case, bench, target_word, tag, expect_fail=False):
    """From reset to lock (or calibration failure) with every check of the start; returns the table."""
    loop = bench.plant
    bound = lock_bound(loop) if not expect_fail else \
        control.BIAS_WAIT_CYCLES + 4 * control.LAST_CODE * (control.FORCE_SETTLE_CYCLES + control.COUNT_CYCLES)
    quiet_from, enabled = await start_logic(bench, target_word)
    quiet = bench.cycles[quiet_from + 2:enabled - 2]
    case.check(all(cycle.cp_en == 0 and cycle.lock == 0 for cycle in quiet), f"{tag}: outputs move before enable")

    if expect_fail:
        waited = await bench.wait_status("cal_fail", bound)
    else:
        waited = await bench.wait_for(lambda b: b.lock(), bound)
    end = bench.cycle
    case.check(waited is not None, f"{tag}: {'no cal_fail' if expect_fail else 'no lock'} within {bound} cycles")

    bias = bench.cycles[enabled + 2:enabled + control.BIAS_WAIT_CYCLES - 2]
    case.check(all(cycle.cp_en == 0 and cycle.force_lo == 1 for cycle in bias),
               f"{tag}: cp_en low and force_lo high not held through the bias wait")

    table = await bench.band_table()
    if not expect_fail:
        verify_calibration(case, bench, enabled, end, table, tag)
        index = control.choose(target_word, table) if table else None
        case.check(index is not None, f"{tag}: the rule's table holds no band for the target")
        status = await bench.status()
        if index is not None and status is not None:
            band = table[index]
            case.check(bench.cycles[-1].band_code == band[0],
                       f"{tag}: band code {bench.cycles[-1].band_code}, control.choose gives {band[0]}")
            case.check(status["band_index"] == index, f"{tag}: band index {status['band_index']}, expected {index}")
            icp = control.icp_code(band[1], band[2], nint(target_word))
            case.check(bench.cycles[-1].icp_code == icp, f"{tag}: icp_code {bench.cycles[-1].icp_code}, "
                       f"control.icp_code gives {icp}")
    flags = [cycle.lock == 1 for cycle in bench.cycles] if not expect_fail else []
    cycles = plant_model.cycles_until(flags, enabled) if waited is not None and not expect_fail else None
    return table, cycles, enabled


def in_lock_state(bench, table, target_word):
    index = control.choose(target_word, table)
    return {"table": table, "index": index, "word": target_word}


def mean_frequency(loop, cycles):
    times, phases = loop.ref_times[-cycles - 1:], loop.ref_phases[-cycles - 1:]
    return (phases[-1] - phases[0]) / (times[-1] - times[0])


async def move(case, bench, present, new_word, tag):
    """One FREQ write from lock, checked against the rule: an in-band slew or a hop."""
    loop = bench.plant
    table, index, old_word = present["table"], present["index"], present["word"]
    band = table[index]
    if not control.word_valid(new_word):
        raise ValueError(f"{tag}: {new_word:#x} is not a word the logic takes")
    in_band = control.holds(new_word, band)
    start = bench.cycle
    t0 = loop.t
    await bench.write(FREQ, new_word)
    figures = {}
    if in_band:
        walk = len(control.slew(old_word, new_word)) * control.SLEW_CYCLES
        await bench.wait(walk + MOVE_SETTLE_CYCLES)
        cycles = bench.since(start)
        case.check(all(cycle.lock == 1 for cycle in cycles), f"{tag}: lock dropped on an in-band move")
        case.check(all(cycle.band_code == band[0] for cycle in cycles), f"{tag}: band changed on an in-band move")
        low, high = sorted((nint(old_word), nint(new_word)))
        allowed = {control.icp_code(band[1], band[2], n) for n in range(low, high + 1)}
        case.check(all(cycle.icp_code in allowed for cycle in cycles),
                   f"{tag}: icp_code left {sorted(allowed)} during the move")
        peak = plant_model.peak_phase_error(loop.ref_times, loop.seen_fb_times, t0, loop.t)
        figures["peak_phase_error_s"] = peak
        case.check(peak < PEAK_PHASE_ERROR_S, f"{tag}: peak phase error {peak * 1e9:.2f} ns")
        new_index = index
    else:
        new_index = control.choose(new_word, table)
        case.check(new_index is not None and new_index != index, f"{tag}: the rule gives band {new_index} for a "
                   f"target that leaves band {index}")
        walk = len(control.slew(old_word, control.hop_word(new_word, band, table[new_index]))) \
            * control.SLEW_CYCLES if new_index is not None else 0
        dropped = await bench.wait_for(lambda b: not b.lock(), walk + HOP_CYCLES)
        case.check(dropped is not None, f"{tag}: lock held through a hop")
        back = await bench.wait_for(lambda b: b.lock(), HOP_CYCLES)
        case.check(back is not None, f"{tag}: no lock within {HOP_CYCLES} cycles of the hop")
        await bench.wait(MOVE_SETTLE_CYCLES)
        cycles = bench.since(start)
        if new_index is not None:
            new_band = table[new_index]
            case.check(cycles[-1].band_code == new_band[0],
                       f"{tag}: band code {cycles[-1].band_code} after the hop, expected {new_band[0]}")
            switch = next((cycle for cycle in cycles if cycle.band_code != band[0]), None)
            icp = control.icp_code(new_band[1], new_band[2], nint(new_word))
            case.check(switch is not None and switch.icp_code == icp,
                       f"{tag}: icp_code {switch.icp_code if switch else None} in the cycle the band changed, "
                       f"control.icp_code gives {icp}")
        frequencies = plant_model.cycle_frequencies(loop.ref_times[start:], loop.ref_phases[start:])
        figures["peak_over_target_pct"] = plant_model.peak_over_target_pct(frequencies, harness.frequency(new_word))
        figures["upward"] = new_word > old_word

    if new_index is not None:
        new_band = table[new_index]
        icp = control.icp_code(new_band[1], new_band[2], nint(new_word))
        case.check(bench.cycles[-1].icp_code == icp,
                   f"{tag}: icp_code {bench.cycles[-1].icp_code}, control.icp_code gives {icp}")
    reached = mean_frequency(loop, 128)
    case.check(abs(reached / harness.frequency(new_word) - 1) < 1e-3,
               f"{tag}: ring at {reached / 1e6:.3f} MHz against {harness.frequency(new_word) / 1e6:.3f} MHz")
    present.update(index=new_index if new_index is not None else index, word=new_word)
    return in_band, figures


# cases

async def cold_start_each_corner(dut):
    """Cold start at each corner's parameters, lock time per corner."""
    for corner in CORNERS:
        case = Case(f"cold_start_{corner}")
        bench = await bench_for(dut, corner)
        target = harness.word(15.375 * control.REFERENCE_HZ)
        table, cycles, _ = await cold_start(case, bench, target, corner)
        if cycles is not None:
            case.figure(f"lock_time_us_{corner}", round(cycles * PERIOD_S * 1e6, 3))
        case.check(cycles is not None and cycles <= lock_bound(bench.plant),
                   f"{corner}: lock after {cycles} cycles against {lock_bound(bench.plant)}")
        state[f"table_{corner}"] = table
        case.finish()


async def refused_words(dut):
    """nint 7, nint 17 and nint 16 with a fraction are refused in lock."""
    case = Case("refused_word")
    bench = await bench_for(dut, "tt")
    target = harness.word(620e6)
    table, _, _ = await cold_start(case, bench, target, "refused")
    moved = 0
    for bad in (control.word(7, 0), control.word(17, 0) & 0x1FFFFFF, control.word(16, 1)):
        start = bench.cycle
        before = bench.cycles[-1]
        seen = bench.fb_seen
        await bench.write(FREQ, bad)
        await bench.wait(control.LOCK_WINDOW * 2)
        status = await bench.status()
        case.check(status is not None and status["bad_word"] == 1, f"word {bad:#x}: bad_word not set")
        stored = await bench.read(FREQ)
        case.check(stored == target, f"word {bad:#x}: FREQ reads {stored}, not the last good word")
        cycles_after = bench.since(start)
        for name in ("band_code", "icp_code", "cp_en", "force_lo", "force_hi"):
            if any(getattr(cycle, name) != getattr(before, name) for cycle in cycles_after):
                moved += 1
                case.check(False, f"word {bad:#x}: {name} moved")
        case.check(all(cycle.lock == 1 for cycle in cycles_after), f"word {bad:#x}: lock dropped")
        case.check(bench.fb_seen - seen >= len(cycles_after) - 2, f"word {bad:#x}: fb_clk stopped")
    case.figure("refused_word_outputs_moved", moved)
    state["present"] = in_lock_state(bench, table, target)
    case.finish()


async def steps_from_band_edges(dut):
    """Successive 10% steps down and up from the edge between the two highest bands."""
    case = Case("steps")
    bench = await bench_for(dut, "tt")
    expected = predicted_table(bench.plant)
    if not case.check(expected is not None and len(expected) >= 2, "the plant gives fewer than two bands"):
        case.finish()
        return
    lower, upper = expected[-2], expected[-1]
    # just above the point where the choice changes band, so the upper band has least room below
    edge = inside_range(int(math.sqrt(lower[2] * upper[1]) * (1 << control.TARGET_SHIFT) * 1.002))
    table, _, _ = await cold_start(case, bench, edge, "steps start")
    present = in_lock_state(bench, table, edge)
    if not case.check(present["index"] is not None, "no band for the start"):
        case.finish()
        return
    words = []
    word = edge
    direction = 1 / STEP
    for _ in range(10):
        candidate = int(word * direction)
        if not control.word_valid(candidate):
            direction = 1 / direction
            candidate = int(word * direction)
        words.append(candidate)
        word = candidate
    peak_error = 0.0
    hops = 0
    for number, new_word in enumerate(words):
        in_band, figures = await move(case, bench, present, new_word, f"step {number + 1} to "
                                      f"{harness.frequency(new_word) / 1e6:.2f} MHz")
        if in_band:
            peak_error = max(peak_error, figures["peak_phase_error_s"])
        else:
            hops += 1
    case.check(hops >= 1, "no step left its band")
    case.figure("step_peak_phase_error_ns", round(peak_error * 1e9, 3))
    state["present"] = present
    case.finish()


def narrowed(corner, span):
    """The corner's set with every measured band's curve raised to a power about its middle, so that it
    spans `span` from vref_lo to vref_hi."""
    data = copy.deepcopy(json.loads((SETS / f"{corner}.json").read_text()))
    for band in data["model"]["bands"]:
        parameters, _, _ = plant_model.load(data)
        tuning = plant_model.Ring(parameters.bands).measured[band["code"]]
        bottom = tuning.frequency(parameters.window.vref_lo_v)
        top = tuning.frequency(parameters.window.vref_hi_v)
        power = math.log(span) / math.log(top / bottom)
        middle = math.sqrt(bottom * top)
        band["freq_hz"] = [middle * (value / middle) ** power for value in band["freq_hz"]]
    parameters, drift, _ = plant_model.load(data)
    return parameters, drift


def hop_plan(loop):
    """(band index, start word, target) of an upward hop the plant allows, or None: a band whose top
    lies under the range's top, started at its middle and stepped past its top."""
    expected = predicted_table(loop)
    unit = 1 << control.TARGET_SHIFT
    for index, band in enumerate(expected or []):
        target = min(int(band[2] * unit * HOP_OVER_TOP), control.word(control.NINT_MAX))
        middle = int(math.sqrt(band[1] * band[2]) * unit)
        if (target > band[2] * unit * LEAVE_TOP and control.word_valid(middle)
                and control.choose(middle, expected) == index and control.choose(target, expected) not in (None, index)):
            return index, middle, target
    return None


async def upward_hop(dut):
    """An upward hop from near the top of a band: the ring never runs far past its target.

    A hop goes up only from a band whose top lies under 800 MHz. We take the first corner whose bands
    allow one. Where none does (each band spans about 2.2, so the lowest may hold every target), the
    case narrows the typical corner's bands to NARROW_SPAN, so that the rule picks more of them."""
    case = Case("upward_hop")
    bench = state["bench"]
    plan = None
    for corner in CORNERS + ("narrowed",):
        parameters, drift = narrowed("tt", NARROW_SPAN) if corner == "narrowed" else load(corner)
        trial = plant_model.Plant(parameters, drift)
        plan = hop_plan(trial)
        if plan is not None:
            break
    if not case.check(plan is not None, "no corner, nor narrowed bands, allow an upward hop"):
        case.finish()
        return
    await bench.reset_hold()
    bench.new_plant(parameters, drift)
    index, middle, target = plan
    table, _, _ = await cold_start(case, bench, middle, f"hop at {corner}")
    present = in_lock_state(bench, table, middle)
    if not case.check(present["index"] == index, f"start in band {present['index']}, not {index}"):
        case.finish()
        return

    # up to the band's top in steps it holds, then out of it
    band = table[index]
    unit = 1 << control.TARGET_SHIFT
    near_top = int(band[2] * unit / NEAR_TOP)
    while present["word"] < near_top:
        await move(case, bench, present, min(int(present["word"] * STEP), near_top), "up the band")
    in_band, figures = await move(case, bench, present, target, f"hop up at {corner}")
    case.check(not in_band, "the step up stayed in its band")
    peak = figures.get("peak_over_target_pct")
    if peak is not None:
        case.figure("hop_peak_over_target_pct", round(peak, 3))
        case.check(peak <= HOP_PEAK_OVER_TARGET_PCT, f"ring {peak:.2f}% over its target in the hop")
    state["present"] = present
    case.finish()


async def slip_and_relock(dut):
    """fb_clk stops for a few reference cycles: lock drops and returns."""
    case = Case("slip")
    bench = state["bench"]
    loop = bench.plant
    case.check(bench.lock(), "not in lock before the slip")
    start = bench.cycle
    loop.fb_stopped_until = loop.t + FB_STOP_CYCLES * PERIOD_S
    dropped = await bench.wait_for(lambda b: not b.lock(), 3 * control.LOCK_WINDOW)
    case.check(dropped is not None, "lock held through a stopped fb_clk")
    back = await bench.wait_for(lambda b: b.lock(), RELOCK_CYCLES)
    case.check(back is not None, f"no relock within {RELOCK_CYCLES} cycles")
    flags = [cycle.lock == 1 for cycle in bench.cycles]
    drop = plant_model.cycles_until([not flag for flag in flags], start)
    if back is not None and drop is not None:
        case.figure("slip_relock_cycles", plant_model.cycles_until(flags, start + drop) + drop)
    case.finish()


async def constant_error(dut):
    """The ring held 1% short of its target: the accumulated count drops lock."""
    case = Case("constant_error")
    bench = state["bench"]
    loop = bench.plant
    await bench.wait(MOVE_SETTLE_CYCLES)
    case.check(bench.lock(), "not in lock before the error")
    start = bench.cycle
    loop.cap_hz = mean_frequency(loop, control.LOCK_WINDOW) * (1 - SHORT_PCT / 100)
    per_window = SHORT_PCT / 100 * control.LOCK_WINDOW
    bound = (math.ceil(control.LOCK_SLIP / per_window) + 2) * control.LOCK_WINDOW
    await bench.wait_for(lambda b: not b.lock(), bound)
    dropped = plant_model.cycles_until([cycle.lock != 1 for cycle in bench.cycles], start)
    case.check(dropped is not None, f"lock held {bound} cycles with the ring {SHORT_PCT}% short")
    if dropped is not None:
        case.figure("short_ring_cycles_to_drop", dropped)
    loop.cap_hz = None
    back = await bench.wait_for(lambda b: b.lock(), RELOCK_CYCLES)
    case.check(back is not None, "no relock after the error was taken away")
    case.finish()


async def reset_during_move(dut):
    """Reset in the middle of a slewed move: every output returns to reset, and a new start works."""
    case = Case("reset_during_move")
    bench = state["bench"]
    present = state["present"]
    table = present["table"]
    band = table[present["index"]]
    new_word = int(present["word"] / 1.08)
    if not control.holds(new_word, band):
        new_word = int(present["word"] * 1.08)
    await bench.write(FREQ, new_word)
    await bench.wait(3 * control.SLEW_CYCLES)
    await bench.assert_reset()
    await bench.wait(2)
    expected = state["reset_values"]
    last = bench.cycles[-1]
    seen = (last.band_code, last.icp_code, last.cp_en, last.force_lo, last.force_hi, last.lock,
            harness.value(dut.ratio))
    names = ("band_code", "icp_code", "cp_en", "force_lo", "force_hi", "lock", "ratio")
    wrong = [f"{name} {got} (reset {want})" for name, got, want in zip(names, seen, expected) if got != want]
    case.check(not wrong, f"in reset: {', '.join(wrong)}")
    status = await bench.status()
    case.check(status is not None and status["busy"] == 0 and status["cal_fail"] == 0, f"status in reset {status}")
    target = harness.word(700e6)
    table_after, cycles, _ = await cold_start(case, bench, target, "after reset")
    case.check(cycles is not None, "no lock after the new start")
    case.figure("reset_outputs_wrong", len(wrong))
    state["present"] = in_lock_state(bench, table_after, target)
    case.finish()


async def calibration_failure(dut):
    """A ring too slow for the band rule: cal_fail with the clock running, then a good word starts again."""
    case = Case("calibration_failure")
    bench = state["bench"]
    await bench.reset_hold()
    parameters, drift = slowed("tt", SLOW_RING)
    bench.new_plant(parameters, drift)
    target = harness.word(600e6)
    table, _, _ = await cold_start(case, bench, target, "slow ring", expect_fail=True)
    loop = bench.plant
    failed = await bench.status()
    case.check(failed is not None and failed["cal_fail"] == 1, "cal_fail not set")
    expected_table = control.choose_bands(lambda code, end: harness.settled_count(loop, code, end))
    case.check(expected_table is None, "the slowed ring still passes the rule, so the case proves nothing")
    await bench.wait(control.COUNT_CYCLES)
    last = bench.cycles[-1]
    case.check(last.force_lo == 1 and last.force_hi == 0 and last.cp_en == 0,
               f"after cal_fail force_lo {last.force_lo}, force_hi {last.force_hi}, cp_en {last.cp_en}")
    known = table[0][0] if table else control.FIRST_CODE
    case.check(last.band_code == known, f"band code {last.band_code} after cal_fail, expected {known}")

    # the clock still runs, at the known band's frequency at vref_lo
    start = bench.cycle
    first_edges = bench.fb_seen
    await bench.wait(control.COUNT_CYCLES)
    edges = bench.fb_seen - first_edges
    running = edges * loop.last_ratio / ((bench.cycle - start) * PERIOD_S)
    tuning, scale = loop.ring.curve(known)
    expected_hz = scale * tuning.frequency(loop.window.vref_lo_v)
    case.check(abs(running / expected_hz - 1) < 0.02,
               f"ring at {running / 1e6:.1f} MHz after cal_fail, code {known} at vref_lo runs {expected_hz / 1e6:.1f}")
    case.figure("cal_fail_ring_mhz", round(running / 1e6, 2))

    # the ring is mended and a good word starts again
    good, good_drift = load("tt")
    bench.new_plant(good, good_drift)
    restart = bench.cycle
    target = harness.word(650e6)
    await bench.write(FREQ, target)
    bound = lock_bound(bench.plant)
    locked = await bench.wait_for(lambda b: b.lock(), bound)
    case.check(locked is not None, f"no lock within {bound} cycles of a good word after cal_fail")
    status = await bench.status()
    case.check(status is not None and status["cal_fail"] == 0, "cal_fail still set after a good start")
    if locked is not None:
        table = await bench.band_table()
        verify_calibration(case, bench, restart, bench.cycle, table, "restart")
        state["present"] = in_lock_state(bench, table, target)
    case.finish()


def worst_drift_target(table, loop):
    """The target, among the ends of the range and the points where the choice changes band, whose room
    is least at the other temperature, with that room."""
    ratios = loop.drift["ratios"]
    there = []
    for code, low, high in table:
        low_ratio, high_ratio = ratios[loop.ring.nearest[code]]
        there.append((code, low * low_ratio, high * high_ratio))
    unit = 1 << control.TARGET_SHIFT
    targets = {harness.word(bands.LOW_HZ), harness.word(bands.HIGH_HZ)}
    for lower in table:
        for upper in table:
            point = int(math.sqrt(lower[2] * upper[1]) * unit)
            if harness.word(bands.LOW_HZ) < point < harness.word(bands.HIGH_HZ):
                targets.add(point)
    worst = None
    for target in sorted(targets):
        index = control.choose(target, table)
        if index is None:
            continue
        _, bottom, top = there[index]
        room = min(target / unit / bottom, top / (target / unit))
        if worst is None or room < worst[1]:
            worst = (target, room)
    return worst


async def temperature_ramp(dut):
    """F2: calibrated at one end of the temperature range, the bands drift to the other end's values."""
    for corner in CORNERS:
        case = Case(f"temperature_{corner}")
        bench = await bench_for(dut, corner)
        loop = bench.plant
        expected = predicted_table(loop)
        worst = worst_drift_target(expected, loop) if expected else None
        if not case.check(worst is not None, f"{corner}: no target to hold"):
            case.finish()
            continue
        target, room = worst
        await cold_start(case, bench, target, f"temperature {corner}")
        await bench.wait(MOVE_SETTLE_CYCLES)
        start = bench.cycle
        loop.ramp_drift(loop.t, DRIFT_CYCLES)
        await bench.wait(DRIFT_CYCLES + MOVE_SETTLE_CYCLES)
        cycles_after = bench.since(start)
        case.check(all(cycle.lock == 1 for cycle in cycles_after), f"{corner}: lock lost as the bands drift")
        case.check(all(cycle.band_code == cycles_after[0].band_code for cycle in cycles_after),
                   f"{corner}: band changed as the bands drift")
        window = loop.window
        margin = min(min(cycle.vctrl - window.vref_lo_v, window.vref_hi_v - cycle.vctrl) for cycle in cycles_after)
        case.check(margin >= 0, f"{corner}: vctrl {margin * 1e3:.1f} mV outside the window at "
                   f"{harness.frequency(target) / 1e6:.2f} MHz (drift room {100 * (room - 1):.2f}%)")
        case.figure(f"temperature_vctrl_room_mv_{corner}", round(margin * 1e3, 2))
        loop.drift_from = None
        case.finish()


CASES = (cold_start_each_corner, refused_words, steps_from_band_edges, upward_hop, slip_and_relock, constant_error,
         reset_during_move, calibration_failure, temperature_ramp)


@cocotb.test()
async def logic_bench(dut):
    """Every case in order on one running loop. A case that raises is left unfinished, and the next goes on."""
    only = re.compile(os.environ.get("LOGIC_CASES") or ".")
    for case in CASES:
        if not only.search(case.__name__):
            continue
        try:
            await case(dut)
        except Exception as error:  # noqa: BLE001
            cocotb.log.error(f"{case.__name__} stopped: {error!r}")
            bench = state["bench"]
            if bench is not None and bench.task is not None and bench.task.done():
                cocotb.log.error(f"the loop stopped: {bench.error}")
                break
    save()
    if state["bench"] is not None:
        state["bench"].stop()
