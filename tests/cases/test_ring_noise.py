import math
from pathlib import Path

import numpy as np
import pytest

from coiquad import measure, ring_noise

PERIOD = 1.6e-9
ORIGIN = 0.21e-9
CYCLES = 70
FREQ = ring_noise.frequencies()
QMAX = 60e-15


def node_gain(phase):
    # rad/C: a peak near p0's rising crossing and a dc part
    return (0.4 + 1.5 * np.cos(2 * math.pi * phase)) / QMAX


def supply_gain(phase):
    return (1.0 + 0.05 * np.cos(8 * math.pi * phase)) / QMAX


def synthetic_run(drop=None):
    """Edge sets of a ring whose kicks move its phase by known amounts, with drift and slow offsets."""
    slots = ring_noise.plan()
    gap = 1.01 * (ring_noise.AFTER_KICK + ring_noise.WINDOW) * PERIOD + ring_noise.KICK_WIDTH
    start = (ring_noise.LEAD_IN + ring_noise.REFERENCE) * PERIOD
    times = ring_noise.schedule(slots, ORIGIN, PERIOD, start, gap)
    truth = []
    for (target, phase, charge, _), time in zip(slots, times):
        kick_phase = ((time - ORIGIN) / PERIOD) % 1
        if target == "node":
            truth.append(node_gain(kick_phase) * charge)
        elif target == "supply":
            truth.append(supply_gain(kick_phase) * charge)
        else:
            truth.append(math.nan)

    sets = []
    offsets = [0.0, 0.49, 0.25, 0.76, 0.5, 0.99, 0.75, 1.24]
    for index, offset in enumerate(offsets):
        nominal = ORIGIN + (offset + np.arange(-1, CYCLES)) * PERIOD
        # period 3e-4 long at first, easing to 1e-4
        edges = nominal + 3e-4 * nominal - 1e-4 * nominal ** 2 / (CYCLES * PERIOD)
        sign = 1 if index % 2 == 0 else -1
        for time, shift in zip(times, truth):
            if math.isnan(shift):
                continue
            after = nominal > time
            edges[after] -= shift * PERIOD / (2 * math.pi)
            # slow rise and fall offset that the mean over the sets cancels
            edges[after] += sign * 0.002 * PERIOD
            # ringing inside the settling time is ignored
            ringing = after & (nominal < time + 0.5 * PERIOD)
            edges[ringing] += 0.01 * PERIOD
        if drop is not None and index == drop[0]:
            edges = edges[(edges < drop[1]) | (edges > drop[1] + 1.2 * PERIOD)]
        sets.append(edges)
    quiet = [(time, target is None) for time, (target, _, _, _) in zip(times, slots)]
    reference = (ring_noise.LEAD_IN * PERIOD, start)
    return sets, quiet, reference, np.array(truth), times


def test_kick_shifts_recover_known_shifts():
    sets, quiet, reference, truth, _ = synthetic_run()
    found = ring_noise.kick_shifts(sets, quiet, reference, ring_noise.AFTER_KICK, ring_noise.WINDOW)
    kicked = ~np.isnan(truth)
    assert np.all(np.isnan(found["shift_rad"][~kicked]))
    assert found["shift_rad"][kicked] == pytest.approx(truth[kicked], abs=5e-4 * np.nanmax(np.abs(truth)))
    assert found["period"] == pytest.approx(PERIOD * (1 + 3e-4), rel=2e-5)
    assert found["origin"] % PERIOD == pytest.approx(ORIGIN, abs=1e-3 * PERIOD)


def test_later_edges_are_a_negative_phase_shift():
    sets, quiet, reference, truth, times = synthetic_run()
    found = ring_noise.kick_shifts(sets, quiet, reference, ring_noise.AFTER_KICK, ring_noise.WINDOW)
    first = int(np.flatnonzero(~np.isnan(truth))[0])
    # 1 ps more delay after the first kick
    later = [edges + np.where(edges > times[first], 1e-12, 0.0) for edges in sets]
    moved = ring_noise.kick_shifts(later, quiet, reference, ring_noise.AFTER_KICK, ring_noise.WINDOW)
    assert moved["shift_rad"][first] - found["shift_rad"][first] == pytest.approx(-2 * math.pi * 1e-12 / PERIOD,
                                                                                  rel=1e-3)


def test_phases_follow_the_schedule():
    sets, quiet, reference, truth, _ = synthetic_run()
    found = ring_noise.kick_shifts(sets, quiet, reference, ring_noise.AFTER_KICK, ring_noise.WINDOW)
    planned = [phase for target, phase, _, repeat in ring_noise.plan() if target == "node"]
    measured = found["phase"][[index for index, (target, _, _, _) in enumerate(ring_noise.plan()) if target == "node"]]
    error = (measured - np.array(planned) + 0.5) % 1 - 0.5
    # the scheduled phases slip by the drift of 3e-4 of a period per period
    assert np.all(np.abs(error) < 0.02)


def test_missing_edges_fail():
    sets, quiet, reference, _, times = synthetic_run()
    with pytest.raises(measure.MeasureError, match="no edge"):
        hole = synthetic_run(drop=(3, times[5]))[0]
        ring_noise.kick_shifts(hole, quiet, reference, ring_noise.AFTER_KICK, ring_noise.WINDOW)
    with pytest.raises(measure.MeasureError, match="edge sets"):
        ring_noise.kick_shifts(sets[:7], quiet, reference, ring_noise.AFTER_KICK, ring_noise.WINDOW)
    garbled = [edges.copy() for edges in sets]
    garbled[2][40] = math.nan
    with pytest.raises(measure.MeasureError):
        ring_noise.kick_shifts(garbled, quiet, reference, ring_noise.AFTER_KICK, ring_noise.WINDOW)
    with pytest.raises(measure.MeasureError, match="reference"):
        ring_noise.kick_shifts(sets, quiet, (reference[0], reference[0] + 0.5 * PERIOD), ring_noise.AFTER_KICK,
                               ring_noise.WINDOW)
    with pytest.raises(measure.MeasureError, match="quiet slots"):
        ring_noise.kick_shifts(sets, [(time, False) for time, _ in quiet], reference, ring_noise.AFTER_KICK,
                               ring_noise.WINDOW)


def test_linearity_check():
    phases = np.arange(20) / 20
    shifts = 1e-3 * np.cos(2 * math.pi * phases)
    assert ring_noise.check_linearity(phases, shifts, 0.0, 2.06e-3) == pytest.approx(1.03)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.check_linearity(phases, shifts, 0.0, 2.2e-3)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.check_linearity(phases, shifts, 0.0, 1.0e-3)


def test_periodic_interpolation_wraps():
    points = [0.1, 0.35, 0.6, 0.85]
    values = [1.0, 2.0, 3.0, 4.0]
    assert ring_noise.periodic_interp([0.975, 0.1, 1.1], points, values) == pytest.approx([2.5, 1.0, 1.0])
    assert ring_noise.periodic_interp([0.3], [0.0, 0.125], [1.0, 3.0], period=0.25)[0] == pytest.approx(1.8)


BIAS = np.arange(24) / 24


def flat(level, columns=None):
    return np.full((BIAS.size, FREQ.size), level) if columns is None else np.tile(columns, (BIAS.size, 1))


def test_sinusoidal_isf_and_white_noise():
    # S_phi = nodes Gamma_1^2 / 2 W / (qmax^2 (2 pi f)^2)
    gamma = {"source": 0.8 * np.cos(2 * math.pi * BIAS)}
    white = {"source": flat(4e-24)}
    flicker = {"source": flat(0.0)}
    parts = ring_noise.combine(FREQ, gamma, white, flicker, QMAX)
    closed = 4 * 0.8 ** 2 / 2 * 4e-24 / (QMAX ** 2 * (2 * math.pi * FREQ) ** 2)
    assert parts["psd"] == pytest.approx(closed, rel=1e-9)
    assert parts["psd_flicker"] == pytest.approx(np.zeros_like(FREQ), abs=0)
    assert ring_noise.combine(FREQ, gamma, white, flicker, QMAX, nodes=1)["psd"] == pytest.approx(closed / 4, rel=1e-9)


def test_flicker_through_the_dc_of_the_isf():
    gamma = {"source": 0.3 + 1.2 * np.cos(2 * math.pi * BIAS)}
    white = {"source": flat(2e-24)}
    flicker = {"source": flat(None, 1e-17 / FREQ)}
    parts = ring_noise.combine(FREQ, gamma, white, flicker, QMAX)
    scale = 4 / (QMAX ** 2 * (2 * math.pi * FREQ) ** 2)
    assert parts["psd_flicker"] == pytest.approx(scale * 0.3 ** 2 * 1e-17 / FREQ, rel=1e-9)
    assert parts["psd_white"] == pytest.approx(scale * (0.3 ** 2 + 1.2 ** 2 / 2) * 2e-24, rel=1e-9)
    assert parts["corner_hz"] == pytest.approx(0.3 ** 2 * 1e-17 / ((0.3 ** 2 + 0.72) * 2e-24), rel=1e-9)
    rms, dc = ring_noise.effective_isf(gamma, white, flicker)
    assert rms == pytest.approx(math.sqrt(0.3 ** 2 + 0.72), rel=1e-9)
    assert dc == pytest.approx(0.3, rel=1e-9)


def test_cyclostationary_flicker_and_independent_sources():
    # noise only while cos > 0 turns a zero-mean ISF into a nonzero effective dc
    gamma = {"pull": np.cos(2 * math.pi * BIAS), "push": -np.cos(2 * math.pi * BIAS)}
    on = np.clip(np.cos(2 * math.pi * BIAS), 0, None) ** 2
    flicker = {"pull": on[:, None] * 1e-17 / FREQ, "push": on[:, None] * 1e-17 / FREQ}
    white = {"pull": flat(0.0), "push": flat(0.0)}
    parts = ring_noise.combine(FREQ, gamma, white, flicker, QMAX)
    dc = np.mean(np.cos(2 * math.pi * BIAS) * np.sqrt(on))
    scale = 4 / (QMAX ** 2 * (2 * math.pi * FREQ) ** 2)
    # two independent sources add as powers, never as amplitudes that would cancel
    assert parts["psd_flicker"] == pytest.approx(2 * scale * dc ** 2 * 1e-17 / FREQ, rel=1e-9)
    assert dc == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("change", ["nan", "negative", "shape", "missing", "qmax"])
def test_garbled_noise_fails(change):
    gamma = {"source": np.cos(2 * math.pi * BIAS)}
    white = {"source": flat(1e-24)}
    flicker = {"source": flat(None, 1e-17 / FREQ)}
    qmax = QMAX
    if change == "nan":
        white["source"][3, 4] = math.nan
    elif change == "negative":
        flicker["source"][0, 0] = -1e-20
    elif change == "shape":
        white["source"] = white["source"][:-1]
    elif change == "missing":
        del flicker["source"]
    else:
        qmax = 0.0
    with pytest.raises(measure.MeasureError):
        ring_noise.combine(FREQ, gamma, white, flicker, qmax)


RING = """* test ring
.subckt ring pbias p0 p90 p180 p270 vdd vss
Xp p0 p90 vcore vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18
Xn p0 p90 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.2
Xnext p270 p0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.2
.ends ring
"""


def test_devices_on_the_node(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(RING)
    assert ring_noise.node_devices(path) == [("xp", "sky130_fd_pr__pfet_01v8", "vcore"),
                                             ("xn", "sky130_fd_pr__nfet_01v8", "vss")]
    assert ring_noise.noise_vectors([("xp", "sky130_fd_pr__pfet_01v8", "vcore")]) == [
        "onoise.m.xring.xp.msky130_fd_pr__pfet_01v8", "onoise.m.xring.xp.msky130_fd_pr__pfet_01v8.1overf"]
    path.write_text(RING.replace("Xn p0 p90 vss", "Xn p0 p90 tail"))
    with pytest.raises(ring_noise.RingNoiseError, match="tail"):
        ring_noise.node_devices(path)
    path.write_text(RING.replace("ring", "oscillator"))
    with pytest.raises(ring_noise.RingNoiseError, match="no subcircuit"):
        ring_noise.node_devices(path)


def test_noise_table(tmp_path):
    devices = [("xp", "sky130_fd_pr__pfet_01v8", "vcore")]
    names = ["frequency", "onoise_spectrum", "inoise_spectrum"] + ring_noise.noise_vectors(devices)
    freq = np.array([1e3, 1e6, 3.16e9, 1e10])
    capacitance, conductance = 50e-15, 1e-4
    admittance2 = conductance ** 2 + (2 * math.pi * freq * capacitance) ** 2
    device = 2e-24 + 1e-17 / freq
    total = device + 1e-27
    rows = np.column_stack([freq, total, total / admittance2, device, 1e-17 / freq])
    path = tmp_path / "noise_0.data"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))
    table = ring_noise.read_noise(path, devices, freq.size)
    assert table["white"]["xp"] == pytest.approx(np.full(freq.size, 2e-24), rel=1e-6)
    assert table["rest"] == pytest.approx(np.full(freq.size, 1e-27), rel=1e-3)
    assert ring_noise.node_capacitance(freq, table["admittance2"]) == pytest.approx(capacitance, rel=1e-6)
    with pytest.raises(ring_noise.RingNoiseError, match="frequencies"):
        ring_noise.read_noise(path, devices, freq.size + 1)
    path.write_text(" ".join(names[:-1]) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row[:-1])
                                                           for row in rows))
    with pytest.raises(Exception, match="no column"):
        ring_noise.read_noise(path, devices, freq.size)


def test_printed_stop_is_never_early():
    for needed in (1.0644e-7, 9.99e-8, 4.5e-8, 1.2345e-7):
        stop = ring_noise._printed_stop(needed)
        assert stop >= needed
        assert float(f"{stop:.3g}") == stop
        assert stop - needed < 0.011 * needed


CELLS = "".join(f".subckt {name} a b\n.ends {name}\n" for name in ("bias", "v2i", "ring", "outbuf"))


class Written(Exception):
    pass


def settle_deck(tmp_path, monkeypatch, middle):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)

    def run(deck, *args, **kwargs):
        raise Written(Path(deck).read_text())

    monkeypatch.setattr(ring_noise.ngspice, "run", run)
    with pytest.raises(Written) as deck:
        ring_noise.settle(tmp_path / "header.spice", netlist, tmp_path, 1.8, 29, 0.55, middle=middle)
    return str(deck.value)


def test_settling_run_kicks_about_a_given_middle(tmp_path, monkeypatch):
    deck = settle_deck(tmp_path, monkeypatch, 0.4408)
    assert ".param kick_middle=0.4408" in deck
    assert "alterparam" not in deck
    assert "klu" not in deck


def test_settling_run_without_a_middle_finds_its_own(tmp_path, monkeypatch):
    deck = settle_deck(tmp_path, monkeypatch, None)
    assert "alterparam kick_middle = $&kick_level" in deck
    assert deck.count("reset") == 2
