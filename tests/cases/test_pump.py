from pathlib import Path

import numpy as np
import pytest

from coiquad import pump

LAGS = [lag * 1e-12 for lag in (-800, -600, -400, -200, 0, 200, 400, 600)]
UNIT = 0.39e-6
CODE = 32


def line(slope, offset):
    return [slope * (lag - offset) for lag in LAGS]


def test_known_line():
    # 10 uA of charge per second of lag at code 32 of 0.39 uA is a gain of 0.801
    result = pump.balance(LAGS, line(10e-6, -150e-12), UNIT, CODE)
    assert result["offset_s"] == pytest.approx(-150e-12, abs=1e-15)
    assert result["gain"] == pytest.approx(10e-6 / (UNIT * CODE), rel=1e-9)
    assert result["unit_amp"] == UNIT


def test_twice_the_slope_doubles_the_gain():
    single = pump.balance(LAGS, line(10e-6, 100e-12), UNIT, CODE)["gain"]
    double = pump.balance(LAGS, line(20e-6, 100e-12), UNIT, CODE)["gain"]
    assert double == pytest.approx(2 * single, rel=1e-9)
    assert pump.balance(LAGS, line(10e-6, 100e-12), UNIT, 2 * CODE)["gain"] == pytest.approx(single / 2, rel=1e-9)


def test_slope_is_taken_only_around_the_offset():
    # steep beyond +400 ps, so a fit over every lag would read high
    charges = [12.5e-6 * lag if lag <= 400e-12 else 12.5e-6 * 400e-12 + 40e-6 * (lag - 400e-12) for lag in LAGS]
    result = pump.balance(LAGS, charges, 0.390625e-6, CODE)
    assert result["offset_s"] == pytest.approx(0, abs=1e-15)
    assert result["gain"] == pytest.approx(1.0, rel=1e-9)


def test_swapped_sign_fails():
    with pytest.raises(ValueError, match="swapped"):
        pump.balance(LAGS, line(-10e-6, 0), UNIT, CODE)


def test_no_balance_inside_the_lags_fails():
    with pytest.raises(ValueError, match="crosses zero 0 times"):
        pump.balance(LAGS, line(10e-6, -2e-9), UNIT, CODE)
    with pytest.raises(ValueError, match="either side"):
        pump.balance(LAGS, line(10e-6, -700e-12), UNIT, CODE)


@pytest.mark.parametrize("lags, charges", [
    (LAGS[:-1], line(10e-6, 0)),
    (LAGS[:2], line(10e-6, 0)[:2]),
    (list(reversed(LAGS)), list(reversed(line(10e-6, 0)))),
    (LAGS, line(10e-6, 0)[:3] + [float("nan")] + line(10e-6, 0)[4:]),
])
def test_garbled_sweep_fails(lags, charges):
    with pytest.raises(ValueError):
        pump.balance(lags, charges, UNIT, CODE)


@pytest.mark.parametrize("unit, code", [(0.0, CODE), (-UNIT, CODE), (float("nan"), CODE), (UNIT, 0)])
def test_bad_unit_current_fails(unit, code):
    with pytest.raises(ValueError):
        pump.balance(LAGS, line(10e-6, 0), unit, code)


def test_fb_steps_by_the_lags():
    source = pump.fb_source([-200e-12, 0.0, 300e-12], 1.8)
    times = [float(value) for value in source[4:-1].split()[0::2]]
    rises = times[1::4]
    assert rises == pytest.approx([4.8e-9, 24.8e-9, 44.8e-9, 65e-9, 85.3e-9])
    windows = pump.charge_windows([-200e-12, 0.0, 300e-12])
    assert windows[0] == pytest.approx((42e-9, 62e-9))
    assert all(start < rise < end for (start, end), rise in zip(windows, rises[2:]))


def test_missing_files_fail(tmp_path):
    with pytest.raises(pump.ngspice.SimulationError):
        pump.incremental_gain(tmp_path / "none.spice", tmp_path / "cells.spice", tmp_path, 1.8)


def curve_result(charges, tails=None, resets=(450e-12, 430e-12)):
    tails = [0.0] * len(CURVE) if tails is None else tails
    return pump.curve_figures(CURVE, charges, tails, resets, UNIT, CODE)


CURVE = list(pump.CURVE_LAGS)
FULL = CODE * UNIT


def test_straight_curve_has_no_nonlinearity():
    result = curve_result([FULL * (lag - 100e-12) for lag in CURVE])
    assert result["nonlinearity_ps"] == pytest.approx(0, abs=1e-6)
    assert result["slope_a"] == pytest.approx(FULL, rel=1e-9)
    assert result["slope_up_a"] == pytest.approx(FULL, rel=1e-9)
    assert result["slope_dn_a"] == pytest.approx(FULL, rel=1e-9)
    assert result["gain"] == pytest.approx(1.0, rel=1e-9)
    assert result["offset_s"] == pytest.approx(100e-12, abs=1e-15)
    assert result["reset_s"] == pytest.approx(440e-12)
    assert result["lags_s"] == CURVE and result["code"] == CODE


def test_step_reads_as_its_departure():
    # 2.5 fC more on the UP side is a 200 ps step at 12.5 uA; a fit leaves at most the step's half
    step = 2.5e-15
    charges = [FULL * lag + (step if lag > 0 else 0.0) for lag in CURVE]
    ups = sum(lag > 0 for lag in CURVE)
    share = ups / len(CURVE)
    fit = pump.straight_line(CURVE, charges)
    assert step * min(share, 1 - share) / FULL * 1e12 < fit["nonlinearity_s"] * 1e12 < step / FULL * 1e12
    doubled = pump.straight_line(CURVE, [FULL * lag + (2 * step if lag > 0 else 0.0) for lag in CURVE])
    # the charge departure doubles exactly; in ps it doubles less, since the fitted slope rises too
    assert doubled["nonlinearity_s"] * doubled["slope"] == pytest.approx(2 * fit["nonlinearity_s"] * fit["slope"], rel=1e-9)
    assert doubled["slope"] > fit["slope"]


def test_bow_reads_as_its_departure():
    # a parabola a*x^2 over points symmetric about zero departs most at zero lag or at the ends
    bow = 0.4e-15 / (5e-9) ** 2
    charges = [FULL * lag + bow * lag ** 2 for lag in CURVE]
    lags = np.asarray(CURVE)
    level = np.mean(bow * lags ** 2)
    expected = max(level, bow * 25e-18 - level) / FULL
    assert pump.straight_line(CURVE, charges)["nonlinearity_s"] == pytest.approx(expected, rel=1e-6)


def test_unequal_sides_read_in_both_orders():
    steeper_up = curve_result([FULL * lag * (1.02 if lag > 0 else 1.0) for lag in CURVE])
    steeper_dn = curve_result([FULL * lag * (1.02 if lag < 0 else 1.0) for lag in CURVE])
    assert steeper_up["slope_up_a"] == pytest.approx(1.02 * FULL, rel=1e-9)
    assert steeper_up["slope_dn_a"] == pytest.approx(FULL, rel=1e-9)
    assert steeper_dn["slope_dn_a"] == pytest.approx(1.02 * FULL, rel=1e-9)
    assert steeper_dn["slope_up_a"] == pytest.approx(FULL, rel=1e-9)
    assert steeper_up["nonlinearity_ps"] == pytest.approx(steeper_dn["nonlinearity_ps"], rel=1e-6)


def test_tail_is_the_largest_either_sign():
    charges = [FULL * lag for lag in CURVE]
    tails = [0.0] * len(CURVE)
    tails[2], tails[-2] = 3e-15, -5e-15
    assert curve_result(charges, tails)["tail_c"] == -5e-15
    tails[2], tails[-2] = 5e-15, -3e-15
    assert curve_result(charges, tails)["tail_c"] == 5e-15


def test_swapped_curve_fails():
    with pytest.raises(ValueError):
        curve_result([-FULL * lag for lag in CURVE])
    with pytest.raises(ValueError, match="swapped"):
        pump.straight_line(CURVE, [-FULL * lag for lag in CURVE])


@pytest.mark.parametrize("change", ["short", "nan", "tail", "reset", "no reset", "order"])
def test_garbled_curve_fails(change):
    lags, charges = list(CURVE), [FULL * lag for lag in CURVE]
    tails, resets = [0.0] * len(CURVE), [450e-12, 430e-12]
    if change == "short":
        charges = charges[:-1]
    elif change == "nan":
        charges[3] = float("nan")
    elif change == "tail":
        tails = tails[:-1]
    elif change == "reset":
        resets = [450e-12, -1.0]
    elif change == "no reset":
        resets = []
    else:
        lags[3], lags[4] = lags[4], lags[3]
    with pytest.raises(ValueError):
        pump.curve_figures(lags, charges, tails, resets, UNIT, CODE)


def test_one_sided_sweep_fails():
    lags = [lag for lag in CURVE if lag >= 0]
    with pytest.raises(ValueError, match="dn side"):
        pump.side_slopes(lags, [FULL * lag for lag in lags])


def test_curve_windows_hold_every_pulse():
    deck = pump.curve_deck("h.spice", "n.spice", 1.8, CODE, CURVE)
    begin = deck.index("pwl(", deck.index("Vfb fb_source")) + 4
    source = deck[begin:deck.index(")", begin)]
    times = [float(value) for value in source.split()[0::2]]
    rises = [time + pump.EDGE / 2 for time in times[1::4]][pump.CURVE_SETTLE_CYCLES:]
    for (start, end, quiet), lag, rise in zip(pump.curve_windows(CURVE), CURVE, rises):
        edge = start + pump.CURVE_BEFORE
        assert rise - edge == pytest.approx(lag, abs=1e-15)
        assert start < min(edge, rise) and max(edge, rise) + 1.5e-9 < quiet < end
        assert end - start == pytest.approx(pump.PERIOD)
    with pytest.raises(ValueError):
        pump.curve_deck("h.spice", "n.spice", 1.8, CODE, [-7e-9, 0.0, 1e-9])


def test_duty_counts_reset_offset_lag_and_tail():
    curve = {"reset_s": 400e-12, "offset_s": -100e-12, "tail_c": -FULL * 100e-12, "unit_amp": UNIT, "code": CODE}
    assert pump.duty(curve) == pytest.approx(600e-12 / pump.PERIOD)
    assert pump.duty(curve, 1e-9) == pytest.approx(1.6e-9 / pump.PERIOD)
    with pytest.raises(ValueError):
        pump.duty(curve, -1e-9)
    with pytest.raises(ValueError):
        pump.duty({key: value for key, value in curve.items() if key != "reset_s"})
    with pytest.raises(ValueError):
        pump.duty({**curve, "reset_s": float("nan")})


def test_noise_table_reads_and_rejects(tmp_path):
    table = tmp_path / "noise.txt"
    freq = np.logspace(3, 8, 51)
    table.write_text("\n".join(f"{f:.6e} {2e-12:.6e}" for f in freq))
    read_freq, psd = pump.noise_spectrum(table)
    assert psd == pytest.approx(np.full(51, 4e-24))
    assert read_freq[0] == pytest.approx(1e3) and read_freq[-1] == pytest.approx(1e8)
    table.write_text("\n".join(f"{f:.6e} {2e-12:.6e}" for f in freq[:40]))
    with pytest.raises(pump.ngspice.SimulationError, match="covers"):
        pump.noise_spectrum(table)
    table.write_text("\n".join(f"{f:.6e} nan" for f in freq))
    with pytest.raises(pump.ngspice.SimulationError):
        pump.noise_spectrum(table)
    with pytest.raises(pump.ngspice.SimulationError):
        pump.noise_spectrum(tmp_path / "none.txt")


def test_noise_deck_connects_both_sources(tmp_path):
    deck = pump.noise_deck("h.spice", "n.spice", 1.8, 32, 0.85)
    line = next(text for text in deck.splitlines() if text.startswith("xcp "))
    up, upb, dn, dnb, en = line.split()[1:6]
    assert (up, upb, dn, dnb, en) == ("vdd", "0", "vdd", "0", "vdd")
    assert line.split()[6:12] == ["0", "0", "0", "0", "0", "vdd"]
    assert "klu" not in deck.lower()
    with pytest.raises(ValueError):
        pump.noise_current(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, 32, 2.0)


def test_curve_missing_files_fail(tmp_path):
    with pytest.raises(pump.ngspice.SimulationError):
        pump.charge_curve(tmp_path / "none.spice", tmp_path / "cells.spice", tmp_path, 1.8)


def test_modulator_lags():
    assert np.allclose(pump.modulator_lags(8, 0, 400e6, 3000, dither=False), 0)
    lags = pump.modulator_lags(8, 104858, 405e6, 6000)
    assert np.mean(lags) == pytest.approx(0, abs=1e-15)
    assert 1e-9 < np.max(np.abs(lags)) < 6e-9
    assert pump.modulator_lags(8, 104858, 810e6, 6000) == pytest.approx(lags / 2)
    with pytest.raises(ValueError):
        pump.modulator_lags(8, 104858, 0.0, 6000)
    with pytest.raises(ValueError):
        pump.modulator_lags(8, 104858, 405e6, 100, skip=100)


def test_curve_deck_holds_out_where_it_is_told():
    assert "Vhold hold 0 0.8500" in pump.curve_deck("h.spice", "n.spice", 1.8, CODE, CURVE)
    assert "Vhold hold 0 0.9614" in pump.curve_deck("h.spice", "n.spice", 1.8, CODE, CURVE, out_v=0.9614)
    for wrong in (0.0, 1.8, -0.2):
        with pytest.raises(ValueError):
            pump.curve_deck("h.spice", "n.spice", 1.8, CODE, CURVE, out_v=wrong)
