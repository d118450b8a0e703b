import re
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


NBIAS = 0.76


def settling_waves(core_step_at=40e-9, bias=NBIAS, lags=(0, 90, 180, 270), stop=150e-9, hz=400e6, swing=1.0):
    """A started ring: the core supply falls from 1.5 to 1.0 V by a ramp that ends at core_step_at."""
    time = np.linspace(0.0, stop, 60001)
    core = 1.5 - 0.5 * np.clip(time / core_step_at, 0.0, 1.0)
    table = {"time": time, "v(nbias)": np.full_like(time, bias), "v(xring.vcore)": core}
    for node, lag in zip(vco.PHASES, lags):
        table[f"v({node})"] = 0.9 + 0.5 * swing * np.sin(2 * np.pi * hz * time - np.radians(lag))
    return table


@pytest.fixture
def nodeset(tmp_path):
    path = tmp_path / "operating_point.inc"
    path.write_text(f"* guess\n.nodeset v(pbias)=0.9\n.nodeset v(nbias)={NBIAS}\n.nodeset v(xring.vcore)=1.6\n")
    return path


def test_block_means_of_a_ramp():
    time = np.linspace(0.0, 40e-9, 4001)
    assert vco.block_means(time, time * 1e9, 10e-9, 4) == pytest.approx([5, 15, 25, 35])


def test_settling_opens_after_two_steady_blocks():
    # ramp ends at 50 ns: blocks 5 and 6 differ by 50 mV, 6 to 7 and 7 to 8 by nothing
    table = settling_waves(core_step_at=50e-9)
    assert vco.settled_from(table["time"], table["v(nbias)"], table["v(xring.vcore)"], NBIAS, 10e-9) == \
        pytest.approx(80e-9)
    # a flat core from the start opens after the third block
    flat = np.full_like(table["time"], 1.2)
    assert vco.settled_from(table["time"], table["v(nbias)"], flat, NBIAS, 10e-9) == pytest.approx(30e-9)
    assert vco.settled_from(table["time"], table["v(nbias)"], flat, NBIAS, 20e-9) == pytest.approx(60e-9)


@pytest.mark.parametrize("bias, opens", [(0.92 * NBIAS, 80e-9), (1.08 * NBIAS, 80e-9),
                                         (0.88 * NBIAS, None), (1.12 * NBIAS, None)])
def test_settling_waits_for_nbias_either_side(bias, opens):
    table = settling_waves(core_step_at=50e-9, bias=bias)
    found = vco.settled_from(table["time"], table["v(nbias)"], table["v(xring.vcore)"], NBIAS, 10e-9)
    assert found == (None if opens is None else pytest.approx(opens))


@pytest.mark.parametrize("share, settles", [(0.8, True), (1.2, False), (-1.2, False)])
def test_settling_refuses_a_creeping_core(share, settles):
    # CORE_TOLERANCE a block is the bound, in either direction
    time = np.linspace(0.0, 200e-9, 20001)
    core = 1.0 + share * vco.CORE_TOLERANCE * time / 10e-9
    found = vco.settled_from(time, np.full_like(time, NBIAS), core, NBIAS, 10e-9)
    assert (found is not None) == settles


def test_settling_refuses_garbled_waves():
    table = settling_waves()
    time, bias, core = table["time"], table["v(nbias)"], table["v(xring.vcore)"]
    garbled = core.copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        vco.settled_from(time, bias, garbled, NBIAS, 10e-9)
    with pytest.raises(measure.MeasureError):
        vco.settled_from(time, bias, core[:-1], NBIAS, 10e-9)
    with pytest.raises(measure.MeasureError):
        vco.settled_from(time + 5e-9, bias, core, NBIAS, 10e-9)
    with pytest.raises(measure.MeasureError):
        vco.settled_from(time[::-1], bias, core, NBIAS, 10e-9)
    with pytest.raises(measure.MeasureError):
        vco.settled_from(time, bias, core, float("nan"), 10e-9)


def test_bias_level_from_the_nodeset(nodeset, tmp_path):
    assert vco.bias_level(nodeset) == NBIAS
    with pytest.raises(vco.BenchError):
        vco.bias_level(None)
    for text in ("* guess\n.nodeset v(pbias)=0.9\n", ".nodeset v(nbias)=0.7x6\n", ".nodeset v(nbias)=-0.2\n"):
        path = tmp_path / "bad.inc"
        path.write_text(text)
        with pytest.raises(vco.BenchError):
            vco.bias_level(path)


@pytest.fixture
def fake_start(monkeypatch):
    class Start:
        table = None
        decks = []
        handover = 0.0

    def write_deck(path, *args, **keywords):
        Start.decks.append(keywords)
        return Path(path)

    def standing(header, netlist, workdir, vdd, code, vctrl, name, step):
        Start.decks.append({"start": "standing", "step": step})
        return Start.handover, Path(workdir) / f"{name}_standing.inc"

    monkeypatch.setattr(vco, "write_deck", write_deck)
    monkeypatch.setattr(vco, "standing", standing)
    monkeypatch.setattr(vco, "_run_settling", lambda deck: Start.table)
    Start.decks = []
    Start.handover = 0.0
    return Start


@pytest.mark.parametrize("lags, error", [((0, 90, 180, 270), 0.0), ((0, 90, 183, 270), 3.0),
                                         ((0, 270, 180, 90), 180.0)])
def test_start_gaps_judge_the_settled_ring(fake_start, nodeset, tmp_path, lags, error):
    fake_start.table = settling_waves(core_step_at=40e-9, lags=lags)
    found, running, opens = vco.start_gaps("header", "cells", tmp_path, 1.8, 20, 0.5, "latch0101", 400e6, nodeset)
    assert found == pytest.approx(error, abs=0.05)
    assert running == pytest.approx(400e6, rel=1e-3)
    # blocks of 5 ns: the ramp ends with the eighth, and the eleventh is the second steady one
    assert opens == pytest.approx(55e-9)
    block, blocks, judged, level, first = fake_start.decks[0]["settle"]
    assert (block, judged, level) == pytest.approx((5e-9, 40e-9, NBIAS))
    assert (blocks, first) == (30, 0)


def test_start_gaps_of_a_standing_ring(fake_start, nodeset, tmp_path):
    table = settling_waves()
    for node, level in zip(vco.PHASES, (0, 1, 0, 1)):
        table[f"v({node})"] = np.full_like(table["time"], level)
    fake_start.table = table
    assert vco.start_gaps("header", "cells", tmp_path, 1.8, 20, 0.5, "rest", 400e6, nodeset)[:2] == (None, None)
    assert fake_start.decks[1]["settle"][1] == 100


def test_start_from_rest_is_judged_from_its_earliest_time(fake_start, nodeset, tmp_path):
    fake_start.table = settling_waves(core_step_at=40e-9, stop=320e-9)
    error, running, opens = vco.start_gaps("header", "cells", tmp_path, 1.8, 20, 0.5, "rest", 400e6, nodeset)
    # 257 ns is within the 52nd block of 5 ns
    assert opens == pytest.approx(260e-9) and error == pytest.approx(0.0, abs=0.05)
    assert fake_start.decks[1]["settle"][4] == 52
    table = fake_start.table
    assert vco.settled_from(table["time"], table["v(nbias)"], table["v(xring.vcore)"], NBIAS, 5e-9, 52) == \
        pytest.approx(260e-9)
    assert vco.settled_from(table["time"], table["v(nbias)"], table["v(xring.vcore)"], NBIAS, 5e-9, 0) == \
        pytest.approx(55e-9)


def test_start_from_rest_goes_on_from_where_the_ring_stood(fake_start, nodeset, tmp_path):
    # the standing deck stopped at 40 ns, so the continued deck's 217 ns are 257 ns from rest
    fake_start.handover = 40e-9
    fake_start.table = settling_waves(core_step_at=40e-9, stop=280e-9)
    error, running, opens = vco.start_gaps("header", "cells", tmp_path, 1.8, 20, 0.5, "rest", 400e6, nodeset)
    standing, start = fake_start.decks
    assert standing["step"] == pytest.approx(vco.STANDING_STEPS * 50e-12)
    assert start["start"] == "continue" and start["nodeset"] == tmp_path / "start_rest_20_standing.inc"
    assert start["step"] == pytest.approx(50e-12)
    assert start["settle"][1] == 92 and start["settle"][4] == 44
    assert opens == pytest.approx(260e-9) and error == pytest.approx(0.0, abs=0.05)


def test_latched_starts_step_at_fifty_a_settled_period(fake_start, nodeset, tmp_path):
    fake_start.table = settling_waves(core_step_at=40e-9)
    vco.start_gaps("header", "cells", tmp_path, 1.8, 20, 0.5, "latch1010", 400e6, nodeset)
    assert [deck["start"] for deck in fake_start.decks] == ["latch1010"]
    assert fake_start.decks[0]["step"] == pytest.approx(50e-12)


def test_start_gaps_of_a_ring_still_speeding_up(fake_start, nodeset, tmp_path):
    fake_start.table = settling_waves(core_step_at=400e-9)
    assert vco.start_gaps("header", "cells", tmp_path, 1.8, 20, 0.5, "rest", 400e6, nodeset) == (None, None, None)


def test_start_gaps_of_a_slow_ring_are_not_judged(fake_start, nodeset, tmp_path):
    # settled from 55 ns, but at 180 MHz the 40 ns left hold fewer than 8 periods
    fake_start.table = settling_waves(core_step_at=40e-9, stop=95e-9, hz=180e6)
    error, running, opens = vco.start_gaps("header", "cells", tmp_path, 1.8, 20, 0.5, "latch1010", 400e6, nodeset)
    assert error is None and opens == pytest.approx(55e-9)
    assert running == pytest.approx(180e6, rel=1e-2)


def test_kick_run_finds_the_middle_from_the_four_phases():
    lines = vco.kick_centre(1e-11).splitlines()
    assert "tran 1e-11 1e-09 0 1e-11" in lines
    means = [line for line in lines if line.startswith("meas tran mean_")]
    assert means == [f"meas tran mean_{node} avg v({node}) from=3.33e-10 to=1e-09" for node in vco.PHASES]
    assert "let kick_level = (mean_p0 + mean_p90 + mean_p180 + mean_p270) / 4" in lines
    assert lines.index("  quit 1") < lines.index("let kick_level = (mean_p0 + mean_p90 + mean_p180 + mean_p270) / 4")
    assert lines[-2:] == ["alterparam kick_middle = $&kick_level", "reset"]


SETTLING_DECK = """* settling run on an RC stand-in for the oscillator
.subckt ring supply p0 p90 p180 p270
Rcore supply vcore 1k
Ccore vcore 0 {core_farads}
Vp0 p0 0 sin(0.9 0.5 1g 0 0 0)
Vp90 p90 0 sin(0.9 0.5 1g 0 0 -90)
Vp180 p180 0 sin(0.9 0.5 1g 0 0 180)
Vp270 p270 0 sin(0.9 0.5 1g 0 0 90)
.ends
Vsupply supply 0 pwl(0 0 1n 1.5)
Xring supply p0 p90 p180 p270 ring
Vbias nbias 0 pwl(0 0 20n 0.76)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
wrdata settling.data v(p0) v(p90) v(p180) v(p270) v(nbias) v(xring.vcore)
quit 0
.endc
.end
"""


@pytest.mark.parametrize("core_farads, first, settles", [("10p", 0, True), ("100p", 0, False), ("10p", 20, True)])
def test_settling_run_stops_where_the_bench_opens_the_window(tmp_path, core_farads, first, settles):
    from coiquad import ngspice

    block, blocks, judged = 4e-9, 25, 16e-9
    analysis = vco.settling_run(10e-12, block, blocks, judged, NBIAS, first)
    deck = tmp_path / "settling.sp"
    deck.write_text(SETTLING_DECK.format(core_farads=core_farads, analysis=analysis))
    log = ngspice.run(deck)
    echoed = float(re.findall(r"^window_opens = (\S+)", log, re.MULTILINE)[-1])
    table = ngspice.read_table(tmp_path / "settling.data", ["time", "v(nbias)", "v(xring.vcore)"])
    opens = vco.settled_from(table["time"], table["v(nbias)"], table["v(xring.vcore)"], NBIAS, block, first)
    if first:
        assert opens == pytest.approx(first * block) and echoed == pytest.approx(opens)
    elif settles:
        # means of blocks k - 1 and k of a 10 ns rise to 1.5 V differ by 0.61 exp(-0.4 k) V, within
        # 5 mV from k = 13, and k = 14 is the second such block
        assert vco.CORE_TOLERANCE == 0.005 and vco.SETTLED_BLOCKS == 2
        assert opens == pytest.approx(60e-9)
        assert echoed == pytest.approx(opens)
        assert table["time"][-1] == pytest.approx(opens + judged, abs=0.1e-9)
    else:
        assert opens is None and echoed == 0
        assert table["time"][-1] == pytest.approx(blocks * block, abs=0.1e-9)


def test_standing_deck_stops_once_a_ring_node_falls(netlist, tmp_path):
    deck = vco.write_deck(tmp_path / "standing.sp", "corner.spice", netlist, 1.8, 29, 0.5, start="standing",
                          step=0.4e-9, stop=257e-9, nodeset=tmp_path / "guess.inc").read_text()
    for node in vco.PHASES:
        assert f"stop when time > 5e-09 when v({node}) < 0.3" in deck
    assert "tran 4e-10 2.57e-07 0 4e-10 uic" in deck and "wrdata standing.data all" in deck
    assert "Vsupply vdd vss pwl(0 0 1n 1.8)" in deck and "guess.inc" not in deck


def test_continued_deck_starts_from_its_node_voltages(netlist, tmp_path):
    with pytest.raises(vco.BenchError):
        vco.write_deck(tmp_path / "go_on.sp", "corner.spice", netlist, 1.8, 29, 0.5, start="continue")
    deck = vco.write_deck(tmp_path / "go_on.sp", "corner.spice", netlist, 1.8, 29, 0.5, start="continue",
                          nodeset=tmp_path / "there.inc", settle=(5e-9, 40, 40e-9, NBIAS, 30),
                          counts=True).read_text()
    assert f".include {tmp_path / 'there.inc'}" in deck and "Vsupply vdd vss 1.8\n" in deck
    assert " uic" not in deck and "rusage all\nquit 0" in deck


STANDING_DATA = """ time vdd bit0 p0 xring.vcore vsupply#branch
 0.0 0.0 0.0 0.0 0.0 0.0
 2.0e-08 1.8 0.0 0.55 1.25 -1e-4
 {last} 1.8 0.0 {p0} 1.19 -2e-4
"""


@pytest.mark.parametrize("last, p0, fails", [("5.7e-08", "0.29", None), ("3.0e-07", "0.29", vco.BenchError),
                                             ("5.7e-08", "nan", vco.ngspice.SimulationError)])
def test_standing_hands_over_its_last_point(monkeypatch, netlist, tmp_path, last, p0, fails):
    def run(deck, log=None):
        Path(deck).with_suffix(".data").write_text(STANDING_DATA.format(last=last, p0=p0))
        return ""

    monkeypatch.setattr(vco.ngspice, "run", run)
    if fails:
        with pytest.raises(fails):
            vco.standing("corner.spice", netlist, tmp_path, 1.8, 29, 0.5, "start_rest_29", 0.4e-9)
        return
    handover, path = vco.standing("corner.spice", netlist, tmp_path, 1.8, 29, 0.5, "start_rest_29", 0.4e-9)
    assert handover == pytest.approx(57e-9)
    lines = path.read_text().splitlines()
    assert lines[1:] == [".ic v(p0)=0.29", ".ic v(xring.vcore)=1.19"]
