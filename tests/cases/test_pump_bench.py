import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import pump  # noqa: E402

from coiquad import ngspice  # noqa: E402

VDD = 1.8


def currents(bias_on=60e-6, cp_on=40e-6, bias_off=55e-6, cp_off=5e-6):
    return {"bias_on_a": bias_on, "cp_on_a": cp_on, "bias_off_a": bias_off, "cp_off_a": cp_off}


def test_known_currents_give_their_power():
    figures = pump.powers(currents(), VDD)
    assert figures["on_power_mw"] == pytest.approx(0.18)
    assert figures["off_power_mw"] == pytest.approx(0.108)
    assert figures["cp_on_power_mw"] == pytest.approx(0.072)
    assert figures["bias_off_power_mw"] == pytest.approx(0.099)
    assert figures["power_mw"] == pytest.approx(0.18)


def test_the_larger_state_is_taken_either_way():
    assert pump.powers(currents(cp_on=1e-6, cp_off=25e-3), VDD)["power_mw"] == pytest.approx(45.099)
    assert pump.powers(currents(cp_on=25e-3, cp_off=1e-6), VDD)["power_mw"] == pytest.approx(45.108)


def test_a_current_into_its_supply_fails():
    with pytest.raises(pump.BenchError):
        pump.powers(currents(cp_on=-40e-6), VDD)


def test_a_missing_or_garbled_current_fails():
    values = currents()
    del values["bias_off_a"]
    with pytest.raises(pump.BenchError):
        pump.powers(values, VDD)
    with pytest.raises(pump.BenchError):
        pump.powers(currents(bias_on=float("nan")), VDD)


def write_sweep(path, rows):
    path.write_text("temp-sweep bias_a cp_a\n" + "".join(" ".join(map(str, row)) + "\n" for row in rows))


def test_the_last_point_of_each_sweep_is_read(tmp_path):
    write_sweep(tmp_path / "pump_on.data", [(27, 1e-3, 1e-3), (20, 60e-6, 40e-6)])
    write_sweep(tmp_path / "pump_off.data", [(27, 1e-3, 1e-3), (20, 55e-6, 5e-6)])
    assert pump.currents(tmp_path) == currents()


def test_a_missing_sweep_or_column_fails(tmp_path):
    write_sweep(tmp_path / "pump_on.data", [(27, 60e-6, 40e-6)])
    with pytest.raises(ngspice.SimulationError):
        pump.currents(tmp_path)
    (tmp_path / "pump_off.data").write_text("temp-sweep bias_a\n27 55e-6\n")
    with pytest.raises(ngspice.SimulationError):
        pump.currents(tmp_path)


def test_the_deck_solves_both_states_at_the_corner(tmp_path):
    text = pump.deck(tmp_path / "pump.sp", "header.spice", "cells.spice", VDD, -40).read_text()
    assert text.count("dc temp 27 -40") == 2
    assert "alter venable dc=1.8" in text and "alter venable dc=0" in text
    assert text.index("alter venable dc=1.8") < text.index("alter venable dc=0")
    assert "Ricp5 high icp5 1k" in text and "Ricp0 high icp0 1k" in text
    assert "wrdata pump_on.data bias_a cp_a" in text and "wrdata pump_off.data bias_a cp_a" in text
    assert "set num_threads=1" in text
