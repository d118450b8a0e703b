import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import vco  # noqa: E402
from coiquad import bands, measure  # noqa: E402

WINDOW_LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vref_lo_v = 5.041020e-01
vref_hi_v = 1.197760e+00
"""


def ring_waves(frequency_hz, stop=30e-9, points=30000, start=0.0):
    time = np.linspace(start, stop, points)
    return time, [0.5 * (1 + np.sin(2 * np.pi * frequency_hz * time - np.radians(lag))) for lag in (0, 90, 180, 270)]


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text("".join(f".subckt {name} a b\n.ends\n" for name in ("bias", "v2i", "ring", "outbuf")))
    return path


@pytest.fixture
def fake_runs(monkeypatch):
    """Replace ngspice by waves of the frequency in `runs.hz`, recording each deck's step."""
    class Runs:
        hz = 650e6
        steps = []

    def write_deck(path, *args, step=None, **keywords):
        Runs.steps.append(step)
        return Path(path)

    monkeypatch.setattr(vco, "write_deck", write_deck)
    monkeypatch.setattr(vco, "bare_netlist", lambda netlist, workdir: netlist)
    monkeypatch.setattr(vco, "_run", lambda deck: ring_waves(Runs.hz))
    Runs.steps = []
    return Runs


def test_ring_frequency_of_a_known_wave():
    time, phases = ring_waves(650e6)
    assert vco.ring_frequency(time, phases[0]) == pytest.approx(650e6, rel=1e-4)


def test_ring_frequency_refuses_a_still_or_garbled_node():
    time = np.linspace(0.0, 30e-9, 3000)
    with pytest.raises(measure.MeasureError):
        vco.ring_frequency(time, np.full_like(time, 0.6))
    _, phases = ring_waves(650e6, points=3000)
    garbled = phases[0].copy()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasureError):
        vco.ring_frequency(time, garbled)
    with pytest.raises(measure.MeasureError):
        vco.ring_frequency(time, [])


def test_bench_frequency_is_the_ring_frequency(fake_runs, tmp_path):
    value = vco.frequency("header", "cells", tmp_path, 1.8, 24, 1.0)
    assert value == pytest.approx(650e6, rel=1e-4)
    assert value == pytest.approx(vco.frequency("header", "cells", tmp_path, 1.8, 24, 1.0, loaded=False), rel=1e-9)
    assert len(fake_runs.steps) == 2


def test_bench_frequency_refines_a_coarse_step(fake_runs, tmp_path):
    fake_runs.hz = 2.2e9
    value = vco.frequency("header", "cells", tmp_path, 1.8, 63, 1.2)
    assert value == pytest.approx(2.2e9, rel=1e-4)
    assert len(fake_runs.steps) == 2
    assert fake_runs.steps[0] > 1 / (50 * 2.2e9) >= fake_runs.steps[1]


def test_bench_frequency_fails_on_a_still_ring(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "write_deck", lambda path, *args, **keywords: Path(path))
    time = np.linspace(0.0, 30e-9, 3000)
    monkeypatch.setattr(vco, "_run", lambda deck: (time, [np.full_like(time, level) for level in (0, 1, 0, 1)]))
    with pytest.raises(vco.BenchError):
        vco.frequency("header", "cells", tmp_path, 1.8, 24, 1.0)


def test_window_is_read_from_its_log():
    assert vco.parse_window(WINDOW_LOG) == pytest.approx((0.504102, 1.19776))


@pytest.mark.parametrize("text", [
    WINDOW_LOG.replace("vref_lo_v = 5.041020e-01\n", ""),
    WINDOW_LOG.replace("5.041020e-01", "5.04x1020e-01"),
    WINDOW_LOG.replace("5.041020e-01", "nan"),
    WINDOW_LOG.replace("vref_lo_v", "vref_low_v"),
    WINDOW_LOG + "vref_hi_v = 1.3\n",
    WINDOW_LOG.replace("5.041020e-01", "1.3"),
    "",
])
def test_window_refuses_a_missing_or_garbled_value(text):
    with pytest.raises(vco.BenchError):
        vco.parse_window(text)


def test_window_deck_is_run_and_read(monkeypatch, tmp_path):
    monkeypatch.setattr(vco.ngspice, "run", lambda deck: WINDOW_LOG)
    assert vco.window("header", "cells", tmp_path) == pytest.approx((0.504102, 1.19776))
    deck = (tmp_path / "window_-40C.sp")
    assert vco.window("header", "cells", tmp_path, temp=-40.0) == pytest.approx((0.504102, 1.19776))
    assert ".temp -40" in deck.read_text()


def test_deck_overrides_the_temperature_after_the_header(netlist, tmp_path):
    deck = vco.write_deck(tmp_path / "deck.sp", "corner.spice", netlist, 1.71, 22, 0.8, temp=-40.0).read_text()
    assert deck.index(".include corner.spice") < deck.index(".temp -40")
    assert "Xbuffer270 p270 out270 tap270 vadj vdd vss outbuf" in deck
    assert "alterparam kick_middle" in deck
    assert "Vbit1 bit1 vss 1.71" in deck and "Vbit0 bit0 vss 0" in deck


def test_deck_refuses_a_bad_code_or_a_missing_cell(netlist, tmp_path):
    with pytest.raises(vco.BenchError):
        vco.write_deck(tmp_path / "deck.sp", "corner.spice", netlist, 1.8, 64, 0.8)
    partial = tmp_path / "partial.sp"
    partial.write_text(".subckt bias a\n.ends\n.subckt v2i a\n.ends\n.subckt ring a\n.ends\n")
    with pytest.raises(vco.BenchError):
        vco.write_deck(tmp_path / "deck.sp", "corner.spice", partial, 1.8, 22, 0.8)
    vco.write_deck(tmp_path / "deck.sp", "corner.spice", partial, 1.8, 22, 0.8, loaded=False)


@pytest.mark.parametrize("temp, ends", [(125.0, [-40.0]), (-40.0, [125.0]), (27.0, [-40.0, 125.0])])
def test_other_temperatures(temp, ends):
    assert vco.other_temperatures(temp) == ends


def test_other_temperatures_refuse_a_corner_inside_the_range():
    with pytest.raises(vco.BenchError):
        vco.other_temperatures(60.0)


def test_drift_runs_the_chosen_codes_at_the_other_end():
    chosen = [bands.Band(1, 380e6, 600e6), bands.Band(2, 500e6, 850e6)]
    far = {(1, "low"): 418e6, (1, "high"): 660e6, (2, "low"): 550e6, (2, "high"): 935e6}
    assert vco.drift(chosen, lambda pairs: [far[pair] for pair in pairs]) == pytest.approx(100 * (400 / 418 - 1))


def test_oscillator_runs_each_point_once(monkeypatch):
    from coiquad import vco_sweep

    calls = []

    def frequency(header, netlist, workdir, vdd, code, vctrl, expected, **keywords):
        calls.append((code, vctrl, expected))
        return 30e6 * code * (1 + vctrl), 0.4

    class Pool:
        map = staticmethod(lambda function, jobs: [function(job) for job in jobs])

    monkeypatch.setattr(vco_sweep, "counted_deck", frequency)
    oscillator = vco.Oscillator("header", "cells", "work", 1.8, (0.5, 1.2), Pool())
    assert oscillator([(10, "low"), (10, "high"), (10, "low")]) == pytest.approx([450e6, 660e6, 450e6])
    assert oscillator([(20, "low"), (20, 0.85)]) == pytest.approx([900e6, 1110e6])
    assert [call[:2] for call in calls] == [(10, 0.5), (10, 1.2), (20, 0.5), (20, 0.85)]
    # nothing known before the first batch
    assert calls[0][2] is None and calls[1][2] is None
    assert calls[2][2] == pytest.approx(900e6)
    # a batch is sized from what was known before it: nothing at 0.85 V, nothing of code 20
    assert calls[3][2] is None
    warm = vco.Oscillator("header", "cells", "work", 1.8, (0.52, 1.25), Pool(), guide=oscillator)
    warm([(10, "high"), (12, "high")])
    assert calls[4][:2] == (10, 1.25) and calls[4][2] == pytest.approx(660e6)
    assert calls[5][2] is None


def test_serial_executor_runs_at_once_and_keeps_errors():
    assert vco.Serial.submit(lambda a, b=0: a + b, 2, b=3).result() == 5
    assert vco.Serial.map(lambda job: 2 * job, [1, 4]) == [2, 8]

    def broken():
        raise vco.BenchError("no deck")

    future = vco.Serial.submit(broken)
    with pytest.raises(vco.BenchError):
        future.result()


def test_corner_temperature_and_supply_from_the_header(monkeypatch, tmp_path):
    header = tmp_path / "ss.spice"
    header.write_text("* ss\n.temp 27\n.temp 125\n.param vdd=1.71\n")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert vco.corner_temp(header) == 125.0
    assert vco.corner_vdd(header) == 1.71
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert vco.corner_temp(header) == -40.0
    monkeypatch.delenv("SIGNOFF_TEMP")
    header.write_text("* nokit\n")
    with pytest.raises(vco.BenchError):
        vco.corner_temp(header)
    with pytest.raises(vco.BenchError):
        vco.corner_vdd(header)


def test_bench_frequency_lengthens_a_short_deck(fake_runs, monkeypatch, tmp_path):
    stops = []

    def write_deck(path, *args, stop=None, **keywords):
        stops.append(stop)
        return Path(path)

    monkeypatch.setattr(vco, "write_deck", write_deck)
    monkeypatch.setattr(vco, "_run", lambda deck: ring_waves(fake_runs.hz, stop=stops[-1], points=20000,
                                                                  start=vco.SETTLE))
    fake_runs.hz = 220e6
    value = vco.frequency("header", "cells", tmp_path, 1.71, 21, 0.48, expected=380e6)
    assert value == pytest.approx(220e6, rel=1e-3)
    assert len(stops) == 2 and stops[1] >= vco.STOP > stops[0]


@pytest.mark.parametrize("lags, error", [((0, 90, 180, 270), 0.0), ((0, 90, 183, 270), 3.0)])
def test_start_gaps_judge_the_end_of_the_run(monkeypatch, tmp_path, lags, error):
    def run(deck):
        time = np.linspace(100e-9, 150e-9, 50000)
        return time, [0.5 * (1 + np.sin(2 * np.pi * 400e6 * time - np.radians(lag))) for lag in lags]

    monkeypatch.setattr(vco, "write_deck", lambda path, *args, **keywords: Path(path))
    monkeypatch.setattr(vco, "_run", run)
    found, running = vco.start_gaps("header", "cells", tmp_path, 1.8, 20, 0.5, "latch0101", 400e6)
    assert found == pytest.approx(error, abs=0.05)
    assert running == pytest.approx(400e6, rel=1e-3)


def test_start_gaps_of_a_standing_ring(monkeypatch, tmp_path):
    time = np.linspace(100e-9, 150e-9, 5000)
    monkeypatch.setattr(vco, "write_deck", lambda path, *args, **keywords: Path(path))
    monkeypatch.setattr(vco, "_run", lambda deck: (time, [np.full_like(time, level) for level in (0, 1, 0, 1)]))
    assert vco.start_gaps("header", "cells", tmp_path, 1.8, 20, 0.5, "latch0101", 400e6) == (None, None)


def test_kick_run_finds_the_middle_from_the_four_phases():
    lines = vco.kick_centre(1e-11).splitlines()
    assert "tran 1e-11 1e-09 0 1e-11" in lines
    means = [line for line in lines if line.startswith("meas tran mean_")]
    assert means == [f"meas tran mean_{node} avg v({node}) from=3.33e-10 to=1e-09" for node in vco.PHASES]
    assert "let kick_level = (mean_p0 + mean_p90 + mean_p180 + mean_p270) / 4" in lines
    assert lines.index("  quit 1") < lines.index("let kick_level = (mean_p0 + mean_p90 + mean_p180 + mean_p270) / 4")
    assert lines[-2:] == ["alterparam kick_middle = $&kick_level", "reset"]
