import numpy as np
import pytest
from scipy import signal

from coiquad import mash
from model import loop, params, pump, transient
from model.tuning import Tuning
from test_model_params import typical

TYPICAL = params.load(typical())
BAND = 33
ICP = 18


def test_agreement_is_the_largest_difference_over_the_measured_peak():
    assert transient.agreement_pct([0.0, 1.0, 2.0], [0.0, 1.0, 4.0]) == pytest.approx(50.0)
    assert transient.agreement_pct([0.0, 1.0, 4.0], [0.0, 1.0, 2.0]) == pytest.approx(100.0)
    assert transient.agreement_pct([-3.0, 0.5], [-4.0, 0.0]) == pytest.approx(25.0)


@pytest.mark.parametrize("model_errors, measured_errors", [
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([], []),
    ([1.0, np.nan], [1.0, 2.0]),
    ([1.0, 2.0], [0.0, 0.0]),
])
def test_agreement_refuses_bad_inputs(model_errors, measured_errors):
    with pytest.raises(ValueError):
        transient.agreement_pct(model_errors, measured_errors)


def test_lock_without_the_modulator_holds_the_pump_offset():
    start = transient.lock_start(TYPICAL, BAND, 15.0, ICP)
    run = transient.simulate(TYPICAL, BAND, ICP, transient.AverageRatio(15, 0), 200, start)
    assert run.slips == 0
    assert np.max(np.abs(run.lag_s - start.fb_lag_s)) < 0.1e-12
    assert np.max(np.abs(run.freq_hz / 750e6 - 1)) < 1e-6


def test_phase_step_follows_the_linear_loop():
    icp = ICP
    start = transient.lock_start(TYPICAL, BAND, 15.0, icp, curve="straight")
    stepped = transient.Start(start.vctrl_v, start.fb_lag_s + 100e-12)
    run = transient.simulate(TYPICAL, BAND, icp, transient.AverageRatio(15, 0), 150, stepped, curve="straight")
    slope = np.polyfit(TYPICAL.pump.lags_s, TYPICAL.pump.charges_c, 1)[0] * icp / TYPICAL.pump.code
    linear = loop.Loop(slope / (2 * np.pi), Tuning(TYPICAL.band(BAND)).kvco(start.vctrl_v), 15.0, TYPICAL.filter,
                       loop.loop_delay(TYPICAL.reference_hz, TYPICAL.divider.delay_s))
    expected = 100e-12 * loop.phase_error_step(linear, run.ref_s)
    errors = run.lag_s - start.fb_lag_s
    assert errors[0] == pytest.approx(100e-12, abs=0.01e-12)
    assert transient.agreement_pct(errors, expected) < 10
    # a late fb must pull the next edges earlier
    assert errors[5] < 0.8 * errors[0]


def test_divider_counts_the_modulator_two_edges_late():
    silent = pump.ChargeCurve([-1e-9, 1e-9], [0.0, 0.0], 1.0)
    frac = 123457
    tuning = Tuning(TYPICAL.band(BAND))
    start = transient.Start(0.85, 1e-9, held=(15, 14))
    run = transient.simulate(TYPICAL, BAND, ICP, transient.MashRatio(15, frac, False), 60, start, curve=silent)
    counts = np.diff(run.fb_edges_s) * tuning.frequency(0.85)
    expected = np.concatenate([[15, 14], 15 + mash.outputs(frac, counts.size - 2)])
    assert np.max(np.abs(counts - expected)) < 1e-6
    assert np.any(expected[2:] != 15)


def test_behavioural_divider_counts_the_modulator_one_edge_late():
    silent = pump.ChargeCurve([-1e-9, 1e-9], [0.0, 0.0], 1.0)
    frac = 123457
    tuning = Tuning(TYPICAL.band(BAND))
    start = transient.Start(0.85, 1e-9, held=(14,))
    run = transient.simulate(TYPICAL, BAND, ICP, transient.MashRatio(15, frac, False), 60, start, curve=silent,
                             latency=1)
    counts = np.diff(run.fb_edges_s) * tuning.frequency(0.85)
    expected = np.concatenate([[14], 15 + mash.outputs(frac, counts.size - 1)])
    assert np.max(np.abs(counts - expected)) < 1e-6
    with pytest.raises(ValueError, match="must give 2 counts, not 1"):
        transient.simulate(TYPICAL, BAND, ICP, transient.MashRatio(15, frac, False), 10, start, curve=silent)


def test_quarter_division_counts_quarter_periods():
    silent = pump.ChargeCurve([-1e-9, 1e-9], [0.0, 0.0], 1.0)
    tuning = Tuning(TYPICAL.band(BAND))
    start = transient.Start(0.85, 1e-9, held=(15.25, 15.25))
    frac = 3 << 17
    run = transient.simulate(TYPICAL, BAND, ICP, transient.QuarterRatio(15, frac, False), 60, start, curve=silent)
    counts = np.diff(run.fb_edges_s) * tuning.frequency(0.85)
    # 4 N = 61.5, so the modulator runs on a half
    expected = (61 + mash.outputs(1 << 19, counts.size - 2)) / 4
    assert np.max(np.abs(counts[2:] - expected)) < 1e-6
    assert np.mean(counts[2:]) == pytest.approx(15.375, abs=0.01)


def test_a_large_frequency_error_slips_and_then_locks():
    tuning = Tuning(TYPICAL.band(BAND))
    wanted = tuning.vctrl_for(750e6)
    start = transient.Start(tuning.vctrl_for(600e6), 0.0)
    run = transient.simulate(TYPICAL, BAND, ICP, transient.AverageRatio(15, 0), 600, start)
    assert run.slips > 0
    assert abs(run.vctrl_v[-1] - wanted) < 1e-3
    assert abs(run.freq_hz[-1] / 750e6 - 1) < 10e-6


def test_settle_time_from_a_known_trace():
    period = 20e-9
    cycles = 10
    freq = np.full(cycles, 1.0)
    freq[:6] = [1.0, 1.5, 1.2, 1.0002, 1.00005, 1.0]
    trace = transient.Trace(ref_s=np.arange(cycles) * period, fb_s=None, lag_s=None, vctrl_v=None, freq_hz=freq,
                            vco_cycles=None, fb_edges_s=np.arange(cycles) * period, slips=0)
    # from cycle 1, the last cycle above 100 ppm is cycle 3, which ends at 4 periods
    assert transient.settle_time(trace, 1, 1.0, 100) == (pytest.approx(3 * period), True)
    freq[-1] = 1.001
    assert transient.settle_time(trace, 1, 1.0, 100) == (pytest.approx(9 * period), False)


def test_mash_output_rises_60_db_a_decade():
    y = mash.outputs(123457, 1 << 16, dither=True).astype(float)
    freq, psd = signal.welch(y - y.mean(), fs=50e6, nperseg=1 << 12)

    def level(centre):
        inside = (freq > centre / 1.2) & (freq < centre * 1.2)
        return 10 * np.log10(np.mean(psd[inside]))

    assert level(2e6) - level(200e3) == pytest.approx(60, abs=3)


def floor(source, dac_gain=None):
    ratio = 15 + 943718 / 2**20
    start = transient.lock_start(TYPICAL, BAND, ratio, ICP)
    ratios = transient.RATIO_SOURCES[source](15, 943718, True)
    run = transient.simulate(TYPICAL, BAND, ICP, ratios, 1500, start, dac_gain=dac_gain)
    return np.std(run.freq_hz[500:] / (ratio * TYPICAL.reference_hz) - 1)


def test_cancelling_dac_and_quarter_division_lower_the_floor():
    built = floor("mash")
    assert 300e-6 < built < 1000e-6
    assert floor("mash", dac_gain=1.0) < built / 3
    # a quarter of the quantum, so about a quarter of the wander
    assert floor("quarter") == pytest.approx(built / 4, rel=0.3)
    # a DAC of the wrong sign would double the error
    assert floor("mash", dac_gain=-1.0) > 1.5 * built


def test_bench_settle_run_starts_late_and_pulls_in():
    tuning = Tuning(TYPICAL.band(BAND))
    ratio = 15.375
    vctrl = tuning.vctrl_for(ratio * TYPICAL.reference_hz)
    run = transient.bench_settle(TYPICAL, BAND, ICP, vctrl, cycles=160)
    assert run.lag_s[0] == pytest.approx(2e-9, abs=1e-15)
    # first intervals at the reset ratio: the second fb edge comes about 15 periods after the first, less the pull of UP
    assert (run.fb_edges_s[1] - run.fb_edges_s[0]) * tuning.frequency(vctrl) == pytest.approx(15, abs=0.1)
    assert abs(np.mean(run.freq_hz[-16:]) / (ratio * TYPICAL.reference_hz) - 1) < 100e-6
    assert run.slips == 0


def test_filter_modes_are_the_poles_of_the_transimpedance():
    lpf = TYPICAL.filter
    t1, t3 = lpf.r1_ohm * lpf.c1_f, lpf.r3_ohm * lpf.c3_f
    p1, p3 = np.poly1d([t1, 1.0]), np.poly1d([t3, 1.0])
    poles = np.sort((lpf.c2_f * p1 * p3 + lpf.c1_f * p3 + lpf.c3_f * p1).roots.real)
    modes = transient.FilterModes(lpf)
    assert modes.rates[0] == 0.0
    assert np.allclose(sorted(modes.rates[1:]), poles, rtol=1e-9)


def test_a_charge_shares_out_over_the_whole_capacitance():
    # 100 fC into node in: once the two decaying modes are gone, vctrl is 100 fC / 52.8 pF higher
    modes = transient.FilterModes(TYPICAL.filter)
    charge = 100e-15
    rest = modes.rest(0.8)[0] + modes.inputs[0] * charge
    total = TYPICAL.filter.c1_f + TYPICAL.filter.c2_f + TYPICAL.filter.c3_f
    assert modes.outputs[0] * rest == pytest.approx(0.8 + charge / total, abs=1e-9)
    nodes = modes.nodes([rest, 0.0, 0.0])
    assert np.allclose(nodes, 0.8 + charge / total, atol=1e-9)
