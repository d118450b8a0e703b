from pathlib import Path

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


def deck_gain(tmp_path, charges, unit=UNIT):
    """Run the pump deck's own offset and gain lines on given charges."""
    text = (Path(__file__).resolve().parents[2] / "benches/cp_gain_tb.sp").read_text()
    lines = text[text.index("compose lags"):text.index("if ( gain < 0.7")]
    given = "\n".join(f"let charge{index} = {charge!r}" for index, charge in enumerate(charges))
    deck = tmp_path / "gain.sp"
    deck.write_text(f"* pump deck gain lines\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\n"
                    f"let power_uw = 0\nset unit_amp = \"{unit!r}\"\n{given}\n{lines}\nquit 0\n.endc\n.end\n")
    return pump.ngspice.measures(pump.ngspice.run(deck), ["gain", "offset_ps"])


def test_deck_reads_a_known_line(tmp_path):
    figures = deck_gain(tmp_path, line(10e-6, -150e-12))
    assert figures["offset_ps"] == pytest.approx(-150, abs=0.01)
    assert figures["gain"] == pytest.approx(10e-6 / (UNIT * CODE), rel=1e-5)
    double = deck_gain(tmp_path, line(20e-6, -150e-12))["gain"]
    assert double == pytest.approx(2 * figures["gain"], rel=1e-5)


def test_deck_fails_on_swapped_sign_or_no_balance(tmp_path):
    with pytest.raises(pump.ngspice.SimulationError):
        deck_gain(tmp_path, line(-10e-6, 0))
    with pytest.raises(pump.ngspice.SimulationError):
        deck_gain(tmp_path, line(10e-6, -700e-12))
