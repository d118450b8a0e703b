import math
import sys
from pathlib import Path

import numpy as np
import pytest

from coiquad import phases

PERIOD = 1.25e-9
CYCLES = 20


def rises_for(skews, period=PERIOD, cycles=CYCLES, order=(0, 1, 2, 3)):
    """Rising edges of four phases, phase k a quarter period after phase k-1 plus its skew."""
    base = np.arange(cycles) * period
    return [base + order[index] * period / 4 + skews[index] for index in range(4)]


def square(period, delay, duty, step=2e-12, cycles=CYCLES, edge=20e-12):
    """A trapezoid of 0 to 1.8 V whose rises are at delay + n * period, halfway up its edges."""
    time = np.arange(0, cycles * period, step)
    phase = ((time - delay + edge / 2) % period) / period
    high = duty * period
    value = np.clip(np.minimum(phase * period / edge, (high + edge - phase * period) / edge), 0, 1)
    return time, 1.8 * value


# gaps and quadrature

def test_gaps_known_skew():
    skews = [0.0, 2e-12, -1e-12, 0.5e-12]
    gaps = phases.mean_gaps_deg(rises_for(skews))
    expected = [90 + (skews[(k + 1) % 4] - skews[k]) / PERIOD * 360 for k in range(4)]
    assert gaps == pytest.approx(expected, abs=1e-9)
    assert gaps.sum() == pytest.approx(360.0)
    assert phases.quadrature_error_deg(gaps) == pytest.approx(3e-12 / PERIOD * 360)


def test_quadrature_error_takes_the_worst_either_sign_and_order():
    assert phases.quadrature_error_deg([92.0, 87.0, 90.0, 91.0]) == pytest.approx(3.0)
    assert phases.quadrature_error_deg([91.0, 90.0, 87.0, 92.0]) == pytest.approx(3.0)
    assert phases.quadrature_error_deg([93.5, 88.0, 89.0, 89.5]) == pytest.approx(3.5)
    assert phases.quadrature_error_deg([89.5, 89.0, 88.0, 93.5]) == pytest.approx(3.5)


def test_swapped_phases_fail():
    with pytest.raises(phases.PhasesError):
        phases.mean_gaps_deg(rises_for([0, 0, 0, 0], order=(0, 3, 2, 1)))
    with pytest.raises(phases.PhasesError):
        phases.mean_gaps_deg(rises_for([0, 0, 0, 0], order=(0, 2, 1, 3)))


def test_gaps_from_waveforms():
    delays = [0.0, PERIOD / 4 + 3e-12, PERIOD / 2, 3 * PERIOD / 4 - 1e-12]
    rises = []
    for delay in delays:
        time, value = square(PERIOD, delay + 0.1e-9, 0.5)
        rise, _ = phases.window_edges(time, value, 0.9, 1e-9, time[-1])
        rises.append(rise)
    gaps = phases.mean_gaps_deg(rises, least_cycles=10)
    picoseconds = np.array([3.0, -3.0, -1.0, 1.0])
    assert gaps == pytest.approx(90 + picoseconds * 1e-12 / PERIOD * 360, abs=0.02)


def test_gaps_missing_or_garbled_fail():
    good = rises_for([0, 0, 0, 0])
    with pytest.raises(phases.PhasesError):
        phases.mean_gaps_deg(good[:3])
    with pytest.raises(phases.PhasesError):
        phases.mean_gaps_deg([good[0], np.array([]), good[2], good[3]])
    garbled = [edges.copy() for edges in good]
    garbled[2][5] = math.nan
    with pytest.raises(phases.PhasesError):
        phases.mean_gaps_deg(garbled)
    backwards = [edges.copy() for edges in good]
    backwards[1] = backwards[1][::-1]
    with pytest.raises(phases.PhasesError):
        phases.mean_gaps_deg(backwards)
    with pytest.raises(phases.PhasesError):
        phases.mean_gaps_deg(rises_for([0, 0, 0, 0], cycles=5))
    with pytest.raises(phases.PhasesError):
        phases.quadrature_error_deg([90.0, 90.0, math.nan, 90.0])
    with pytest.raises(phases.PhasesError):
        phases.quadrature_error_deg([90.0, 90.0, 90.0])


# duty

def test_duty_known_answer():
    time, value = square(PERIOD, 0.1e-9, 0.46)
    rise, fall = phases.window_edges(time, value, 0.9, 0.5e-9, time[-1])
    assert phases.duty(rise, fall) == pytest.approx(0.46, abs=1e-4)


def test_duty_error_takes_the_worst_either_side_and_order():
    assert phases.duty_error_pct([0.5, 0.53, 0.49, 0.5]) == pytest.approx(3.0)
    assert phases.duty_error_pct([0.5, 0.49, 0.53, 0.5]) == pytest.approx(3.0)
    assert phases.duty_error_pct([0.51, 0.465, 0.52]) == pytest.approx(3.5)
    assert phases.duty_error_pct([0.52, 0.465, 0.51]) == pytest.approx(3.5)


def test_duty_garbled_fails():
    with pytest.raises(phases.PhasesError):
        phases.duty([0.0, 1.0], [0.5])
    with pytest.raises(phases.PhasesError):
        phases.duty([0.0, 1.0, 2.0, 3.0], [0.5, 0.7, 2.5])
    with pytest.raises(phases.PhasesError):
        phases.duty_error_pct([])
    with pytest.raises(phases.PhasesError):
        phases.duty_error_pct([0.5, math.nan])
    with pytest.raises(phases.PhasesError):
        phases.duty_error_pct([0.5, 1.2])


# split by stage

def test_pulse_phase_of_a_known_pulse():
    time, value = square(PERIOD, 0.2e-9, 0.4)
    rise, fall = phases.window_edges(time, value, 0.9, 0.5e-9, time[-1])
    middle = (0.2e-9 + 0.2 * PERIOD) / PERIOD * 360
    assert phases.pulse_phase_deg(rise, fall, PERIOD) == pytest.approx(middle, abs=0.05)
    low_middle = (0.2e-9 + 0.7 * PERIOD) / PERIOD * 360
    assert phases.pulse_phase_deg(rise, fall, PERIOD, inverted=True) == pytest.approx(low_middle, abs=0.05)


def test_stage_shares_add_up_and_name_the_stage():
    ring = np.array([10.0, 100.5, 190.0, 280.0])
    coupling = np.array([1.0, 1.0, 1.2, 1.0])
    first = np.array([200.0, 200.0, 200.0, 197.0])
    chain = np.array([30.0, 30.0, 30.0, 30.0])
    duties = np.array([0.5, 0.5, 0.51, 0.5])
    middles = {"ring": ring, "gate": ring + coupling, "first": ring + coupling + first,
               "out": ring + coupling + first + chain}
    shares = phases.stage_shares_deg(middles, duties)
    assert shares["ring"] == pytest.approx([0.5, -0.5, 0.0, 0.0])
    assert shares["coupling"] == pytest.approx([0.0, 0.2, -0.2, 0.0])
    assert shares["first"] == pytest.approx([0.0, 0.0, -3.0, 3.0])
    assert shares["chain"] == pytest.approx([0.0, 0.0, 0.0, 0.0])
    assert shares["regulator"] == pytest.approx([0.0, -1.8, 1.8, 0.0])
    rises = middles["out"] - 180 * duties
    gaps = (np.roll(rises, -1) - rises) % 360
    assert sum(shares.values()) == pytest.approx(gaps - 90)
    assert phases.worst_stage(shares) == ("first", pytest.approx(3.0))
    shares["regulator"] = -shares["regulator"] * 2
    assert phases.worst_stage(shares) == ("regulator", pytest.approx(3.6))


def test_stage_shares_missing_level_fails():
    middles = {"ring": [0, 90, 180, 270], "gate": [0, 90, 180, 270], "first": [0, 90, 180, 270]}
    with pytest.raises(phases.PhasesError):
        phases.stage_shares_deg(middles, [0.5] * 4)
    middles["out"] = [0, 90, 180]
    with pytest.raises(phases.PhasesError):
        phases.stage_shares_deg(middles, [0.5] * 4)
    middles["out"] = [0, 90, 180, 270]
    with pytest.raises(phases.PhasesError):
        phases.stage_shares_deg(middles, [0.5, 0.5, math.nan, 0.5])


# the bench's header check and frequency plan

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import phases as bench  # noqa: E402

SAMPLE_HEADER = """* tt sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=3
.temp 27
"""


def test_header_sample_is_read_and_checked():
    assert bench.sample(SAMPLE_HEADER, "3") == (True, 3)
    nominal = SAMPLE_HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0").replace("seed=3", "seed=1")
    assert bench.sample(nominal, "") == (False, 1)
    assert bench.sample(SAMPLE_HEADER + ".param MC_MM_SWITCH=0\n", "")[0] is False
    with pytest.raises(bench.BenchError):
        bench.sample(SAMPLE_HEADER, "4")
    with pytest.raises(bench.BenchError):
        bench.sample(SAMPLE_HEADER, "")
    with pytest.raises(bench.BenchError):
        bench.sample(nominal, "1")
    with pytest.raises(bench.BenchError):
        bench.sample(SAMPLE_HEADER.replace(".option seed=3\n", ""), "3")
    with pytest.raises(bench.BenchError):
        bench.sample(SAMPLE_HEADER.replace(".param MC_MM_SWITCH=1\n", ""), "3")


def test_plan_power_law_and_vctrl():
    volts = np.linspace(0.5, 1.2, 15)
    current = 1e-6 * (1 + 3 * (volts - 0.5))
    # frequency as head current to the power 0.9, anchored at code 32 and both window ends
    def truth(code, vctrl):
        return 400e6 * (code * float(np.interp(vctrl, volts, current)) / (32 * 1e-6)) ** 0.9
    plan = bench.Plan(volts, current, [(32, 0.5, truth(32, 0.5)), (32, 1.2, truth(32, 1.2))])
    assert plan.exponent == pytest.approx(0.9)
    assert plan(29, 0.8) == pytest.approx(truth(29, 0.8))
    vctrl = plan.vctrl_for(34, 600e6)
    assert truth(34, vctrl) == pytest.approx(600e6, rel=1e-6)
    with pytest.raises(bench.BenchError):
        plan.vctrl_for(34, 2e9)


# settling

def settling_record(drift_per_ns, cycles=24, period=PERIOD, step=5e-12):
    """vadj rising drift_per_ns volts a nanosecond, gaps and duty following it at 0.06 degree and 0.02% a mV."""
    time = np.arange(0, cycles * period, step)
    vadj = 1.0 + drift_per_ns * time * 1e9
    return time, vadj


def window_of(time, vadj, start, stop, offset=0.0):
    mean = phases.window_mean(time, vadj, start, stop)
    shift = (mean - 1.0) * 1e3
    return {"gaps": [90 + 0.06 * shift + offset, 90 - 0.06 * shift, 90, 90],
            "duties": [0.5 + 0.0002 * shift, 0.5, 0.5, 0.5], "vadj": [mean, mean, 1.0, 1.0]}


def test_window_mean_of_a_ramp_and_a_square():
    time = np.linspace(0, 10e-9, 1001)
    assert phases.window_mean(time, 2 * time / 1e-9, 2e-9, 6e-9) == pytest.approx(8.0, abs=0.02)
    time, value = square(PERIOD, 0.0, 0.3)
    assert phases.window_mean(time, value, 2 * PERIOD, 12 * PERIOD) == pytest.approx(0.54, abs=2e-3)


def test_a_settled_record_passes_and_a_drifting_one_fails():
    half = 6 * PERIOD
    for drift, settled in ((0.002e-3, True), (0.14e-3, False)):
        time, vadj = settling_record(drift)
        first = window_of(time, vadj, 6 * PERIOD, 12 * PERIOD)
        second = window_of(time, vadj, 12 * PERIOD, 18 * PERIOD)
        moves = phases.settling_moves(first, second, half)
        assert moves["vadj_mv_per_us"] == pytest.approx(drift * 1e6, rel=1e-3)
        if settled:
            phases.check_settled(moves, "800 MHz")
        else:
            with pytest.raises(phases.PhasesError, match="vadj_mv_per_us"):
                phases.check_settled(moves, "800 MHz")


def test_settling_moves_take_the_worst_either_sign_and_order():
    still = {"gaps": [90, 90, 90, 90], "duties": [0.5] * 4, "vadj": [1.0] * 4}
    moved = {"gaps": [90.2, 89.4, 90, 90.4], "duties": [0.5, 0.4985, 0.5012, 0.5], "vadj": [1.0, 1.0003, 0.9998, 1.0]}
    for first, second in ((still, moved), (moved, still)):
        moves = phases.settling_moves(first, second, 5e-9)
        assert moves["gap_deg"] == pytest.approx(0.6)
        assert moves["duty_pct"] == pytest.approx(0.15)
        assert moves["vadj_mv_per_us"] == pytest.approx(60.0)
    with pytest.raises(phases.PhasesError, match="gap_deg"):
        phases.check_settled(phases.settling_moves(still, moved, 1e-6), "400 MHz")


def test_settling_garbled_or_missing_fails():
    still = {"gaps": [90, 90, 90, 90], "duties": [0.5] * 4, "vadj": [1.0] * 4}
    with pytest.raises(phases.PhasesError):
        phases.settling_moves(still, {"gaps": [90, 90, 90], "duties": [0.5] * 4, "vadj": [1.0] * 4}, 5e-9)
    with pytest.raises(phases.PhasesError):
        phases.settling_moves(still, {"gaps": [90, 90, 90, math.nan], "duties": [0.5] * 4, "vadj": [1.0] * 4}, 5e-9)
    with pytest.raises(phases.PhasesError):
        phases.settling_moves(still, {"gaps": [90] * 4, "duties": [0.5] * 4}, 5e-9)
    with pytest.raises(phases.PhasesError):
        phases.settling_moves(still, still, 0.0)
    with pytest.raises(phases.PhasesError):
        phases.check_settled({"gap_deg": 0.1, "duty_pct": 0.01}, "600 MHz")
    with pytest.raises(phases.PhasesError):
        phases.window_mean([0, 1e-9, 2e-9], [1.0, math.nan, 1.0], 0, 2e-9)
    with pytest.raises(phases.PhasesError):
        phases.window_mean([0, 1e-9, 2e-9], [1.0, 1.0, 1.0], 3e-9, 4e-9)
