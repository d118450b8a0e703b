import math
from pathlib import Path

import numpy as np
import pytest

from coiquad import ngspice, v2i_noise

PFET = "sky130_fd_pr__pfet_01v8"
LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
ROOT = Path(__file__).resolve().parents[2]

RING = f"""* ring
.subckt ring pbias b0 b1 p0 p90 vdd vss
Xmain_p0 p90 p0 vcore vdd {PFET} w=8 l=0.18
Xmain_n0 p90 p0 vss vss {NFET} w=4 l=0.2
Xmain_p1 p0 p90 vcore vdd {PFET} w=8 l=0.18
Xmain_n1 p0 p90 vss vss {NFET} w=4 l=0.2
Xbit_p0 gate0 b0 vdd vdd {PFET} w=1 l=0.15
Xbit_n0 gate0 b0 vss vss {NFET} w=0.65 l=0.15
Xbit_p1 gate1 b1 vdd vdd {PFET} w=1 l=0.15
Xbit_n1 gate1 b1 vss vss {NFET} w=0.65 l=0.15
Xhead0 tail0 pbias vdd vdd {LVT} w=6 l=1  $ unit
Xswitch0 vcore gate0 tail0 vdd {PFET} w=4 l=0.15
Xhead1 tail1 pbias vdd vdd {LVT} w=6 l=1
Xswitch1 vcore gate1 tail1 vdd {PFET} w=4 l=0.15
Xhead2 tail2 pbias vdd vdd {LVT} w=6 l=1
Xswitch2 vcore gate1 tail2 vdd {PFET} w=4 l=0.15
Cw_vcore vcore vss 15f
Cw_gate0 gate0 vss 1.8f
Cw_p0 p0 vss 2f
.ends ring
"""


def table(path, freq, density, names=("frequency", "inoise_spectrum", "onoise_spectrum")):
    rows = np.column_stack([freq, density, 1e-3 * density])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def grid(points_per_decade=10):
    return np.logspace(3, 8, 5 * points_per_decade + 1)


LOG = "head_a = 2.4314991e-04\ngain_a_per_v = 3.1184859e-04\n"


def test_head_source_keeps_head_switches_and_bit_inverters():
    text, ports, core = v2i_noise.head_source(RING)
    assert core == "vcore"
    assert ports == ["pbias", "b0", "b1", "vdd", "vss"]
    assert text.splitlines()[0] == ".subckt head_source pbias b0 b1 vdd vss vcore"
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert sorted(names) == sorted(["Xhead0", "Xhead1", "Xhead2", "Xswitch0", "Xswitch1", "Xswitch2",
                                    "Xbit_p0", "Xbit_n0", "Xbit_p1", "Xbit_n1", "Cw_vcore", "Cw_gate0"])
    assert "main" not in text and "Cw_p0" not in text and "$" not in text


def test_head_source_of_the_project_ring():
    text, ports, core = v2i_noise.head_source((ROOT / "spice" / "ring.sp").read_text())
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert core == "vcore" and ports[0] == "pbias" and ports[-2:] == ["vdd", "vss"]
    assert sum(name.startswith("Xhead") for name in names) == 63
    assert sum(name.startswith("Xswitch") for name in names) == 63
    assert sum(name.startswith("Xbit_") for name in names) == 12
    assert not any(name.startswith(("Xmain", "Xforward")) for name in names)


def test_head_source_of_a_ring_without_head_raises():
    bare = "\n".join(line for line in RING.splitlines() if not line.startswith(("Xhead", "Xswitch")))
    with pytest.raises(v2i_noise.NoiseError, match="gated by pbias"):
        v2i_noise.head_source(bare)


def test_head_source_with_switches_to_two_nodes_raises():
    split = RING.replace("Xswitch2 vcore", "Xswitch2 vcore_b")
    with pytest.raises(v2i_noise.NoiseError, match="2 core nodes"):
        v2i_noise.head_source(split)


def test_head_source_without_ring_raises():
    with pytest.raises(v2i_noise.NoiseError, match="no subcircuit ring"):
        v2i_noise.head_source(".subckt other a b\n.ends\n")


def test_deck_holds_core_and_code(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(RING)
    deck = v2i_noise.write_deck(tmp_path / "noise.sp", tmp_path / "tt.spice", netlist, 1.8, 33, 0.84, 1.1)
    text = deck.read_text()
    assert "Vcore vcore vss 1.100000" in text and "Hsense sense vss Vcore 1" in text
    assert "Vb0 b0 vss 1.8" in text and "Vb1 b1 vss 0" in text
    assert "Xhead pbias b0 b1 vdd vss vcore head_source" in text
    assert "noise v(sense) Vcontrol dec 20 1000 1e+08" in text
    assert "klu" not in text.lower()
    with pytest.raises(v2i_noise.NoiseError):
        v2i_noise.write_deck(tmp_path / "noise.sp", tmp_path / "tt.spice", netlist, 1.8, 64, 0.84, 1.1)


def test_synthetic_table_read_back(tmp_path):
    freq = grid()
    density = 100e-9 * np.sqrt(1e6 / freq)
    result = v2i_noise.parse(LOG, table(tmp_path / "noise.data", freq, density))
    assert result["kind"] == "vctrl"
    assert result["head_ua"] == pytest.approx(243.14991)
    assert result["gain_ua_per_v"] == pytest.approx(311.84859)
    assert result["psd"][0] == pytest.approx((100e-9 * math.sqrt(1e3)) ** 2, rel=1e-6)
    figures = v2i_noise.figures(result)
    assert figures["noise_vctrl_10k_nv"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["noise_vctrl_1m_nv"] == pytest.approx(100.0, rel=1e-6)
    # between grid points the log interpolation of a 1/f spectrum is exact
    assert 1e9 * v2i_noise.density_at(result, 3e5) == pytest.approx(100 * math.sqrt(1 / 0.3), rel=1e-6)


def test_missing_or_garbled_output_raises(tmp_path):
    freq = grid()
    density = np.full(freq.size, 50e-9)
    data = table(tmp_path / "noise.data", freq, density)
    with pytest.raises(ngspice.SimulationError):
        v2i_noise.parse(LOG, tmp_path / "absent.data")
    with pytest.raises(v2i_noise.NoiseError, match="head_a"):
        v2i_noise.parse("gain_a_per_v = 3e-4\n", data)
    with pytest.raises(v2i_noise.NoiseError, match="not a number"):
        v2i_noise.parse(LOG.replace("2.4314991e-04", "nan"), data)
    with pytest.raises(v2i_noise.NoiseError, match="not a running"):
        v2i_noise.parse(LOG.replace("3.1184859e-04", "-3.1184859e-04"), data)
    garbled = tmp_path / "garbled.data"
    garbled.write_text(data.read_text().replace("5.000000000e-08", "five", 1))
    with pytest.raises(v2i_noise.NoiseError):
        v2i_noise.parse(LOG, garbled)
    with pytest.raises(ngspice.SimulationError, match="no column"):
        v2i_noise.parse(LOG, table(tmp_path / "names.data", freq, density, ("frequency", "onoise", "other")))


def test_short_or_coarse_spectrum_raises(tmp_path):
    freq = grid()
    density = np.full(freq.size, 50e-9)
    with pytest.raises(v2i_noise.NoiseError, match="covers"):
        v2i_noise.read_spectrum(table(tmp_path / "short.data", freq[:-5], density[:-5]))
    coarse = grid(5)
    with pytest.raises(v2i_noise.NoiseError, match="points"):
        v2i_noise.read_spectrum(table(tmp_path / "coarse.data", coarse, np.full(coarse.size, 50e-9)))
    with pytest.raises(v2i_noise.NoiseError, match="positive"):
        v2i_noise.read_spectrum(table(tmp_path / "zero.data", freq, np.where(freq > 1e6, 0.0, 50e-9)))


def test_density_of_another_kind_or_outside_raises():
    result = {"kind": "pump_current", "freq_hz": [1e3, 1e8], "psd": [1.0, 1.0]}
    with pytest.raises(v2i_noise.NoiseError, match="kind"):
        v2i_noise.figures(result)
    result["kind"] = "vctrl"
    with pytest.raises(v2i_noise.NoiseError, match="outside"):
        v2i_noise.density_at(result, 2e8)


def test_open_loop_crosses_over_once():
    assert abs(v2i_noise.open_loop(v2i_noise.CROSSOVER_HZ)) == pytest.approx(1.0)
    assert abs(v2i_noise.open_loop(0.5 * v2i_noise.CROSSOVER_HZ)) > 1.5
    assert abs(v2i_noise.open_loop(2 * v2i_noise.CROSSOVER_HZ)) < 0.7


def test_jitter_estimate_far_above_the_loop():
    # White vctrl noise far above the crossover goes straight to phase: the integral of
    # (Kvco Vn / f)^2 from f1 to f2 is (Kvco Vn)^2 (1/f1 - 1/f2).
    freq = grid()
    result = {"kind": "vctrl", "freq_hz": freq.tolist(), "psd": [(40e-9) ** 2] * freq.size}
    low, high = 20e6, 25e6
    expected = math.sqrt((780e6 * 40e-9) ** 2 * (1 / low - 1 / high)) / (2 * math.pi * 768.75e6)
    found = v2i_noise.jitter_estimate(result, 780e6, 768.75e6, low_hz=low, high_hz=high)
    assert found == pytest.approx(expected, rel=0.02)
    double = {**result, "psd": [(80e-9) ** 2] * freq.size}
    assert v2i_noise.jitter_estimate(double, 780e6, 768.75e6) == pytest.approx(
        2 * v2i_noise.jitter_estimate(result, 780e6, 768.75e6), rel=1e-9)
