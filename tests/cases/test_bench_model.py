import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import model_bench  # noqa: E402

FILTER = """.subckt lpf in vctrl vss
XC2a in vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ half of C2
XR1 in mid vss sky130_fd_pr__res_high_po_0p35 l=15.11 $ zero
XC1u1 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
XR3 in vctrl vss sky130_fd_pr__res_high_po_0p35 l=15.11
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
Cw_mid mid vss 60f $ strap
.ends lpf
"""


def test_filter_elements_take_their_roles():
    roles = [(role, kind, name) for role, kind, name, _ in model_bench.filter_elements(FILTER)]
    assert roles == [("c2_f", "capacitor", "XC2a"), ("r1_ohm", "resistor", "XR1"), ("c1_f", "capacitor", "XC1u1"),
                     ("r3_ohm", "resistor", "XR3"), ("c3_f", "capacitor", "XC3"), ("c1_f", "capacitor", "Cw_mid")]


def test_filter_resistor_written_backwards_keeps_its_role():
    text = FILTER.replace("XR1 in mid", "XR1 mid in")
    assert model_bench.filter_elements(text)[1][0] == "r1_ohm"


def test_filter_without_an_element_fails():
    with pytest.raises(model_bench.BenchError, match="r3_ohm"):
        model_bench.filter_elements(FILTER.replace("XR3 in vctrl vss sky130_fd_pr__res_high_po_0p35 l=15.11\n", ""))


def test_filter_line_of_another_form_fails():
    with pytest.raises(model_bench.BenchError, match="not understood"):
        model_bench.filter_elements(FILTER.replace("Cw_mid mid vss 60f", "Lw mid vss 1n"))
    with pytest.raises(model_bench.BenchError, match="no lpf"):
        model_bench.filter_elements(FILTER.replace("lpf", "other"))


def test_filter_element_between_other_nodes_fails():
    with pytest.raises(model_bench.BenchError, match="no place"):
        model_bench.filter_elements(FILTER.replace("XR3 in vctrl", "XR3 mid vctrl"))


def test_vctrl_at_interpolates_between_points():
    curve = {"code": 30, "vctrl_v": [0.5, 0.7, 1.2], "freq_hz": [400e6, 500e6, 900e6]}
    assert model_bench.vctrl_at(curve, 450e6) == pytest.approx(0.6)
    assert model_bench.vctrl_at(curve, 700e6) == pytest.approx(0.95)


def test_vctrl_at_outside_the_band_fails():
    curve = {"code": 30, "vctrl_v": [0.5, 1.2], "freq_hz": [400e6, 900e6]}
    for target in (399e6, 901e6):
        with pytest.raises(model_bench.BenchError):
            model_bench.vctrl_at(curve, target)


def test_tuning_that_falls_fails():
    class Band:
        code = 12

    def measure(pairs):
        return [500e6, 520e6, 510e6, 600e6][:len(pairs)]

    with pytest.raises(model_bench.BenchError, match="does not rise"):
        model_bench.tuning(measure, [Band()], 0.5, 1.2)


def test_reference_assumption_is_its_table():
    spectrum = model_bench.reference_spectrum()
    assert spectrum["assumed"] is True
    freqs, psd = np.asarray(spectrum["freq_hz"]), np.asarray(spectrum["psd"])
    # L(10 kHz) = -145 dBc/Hz, and S_phi is twice L
    at = np.argmin(np.abs(freqs - 1e4))
    assert 10 * math.log10(psd[at] / 2) == pytest.approx(-145.0, abs=0.01)


def test_ratio_of_the_noise_points():
    assert model_bench.ratio(*model_bench.NOISE_POINTS["400"]) * 50e6 == pytest.approx(405e6, rel=1e-4)
    assert model_bench.ratio(*model_bench.NOISE_POINTS["800"]) * 50e6 == pytest.approx(795e6, rel=1e-4)


def point_terms(point, modulator, folding, v2i, ring, pump, filtered):
    return {f"jitter_{point}_modulator_ps": modulator, f"jitter_{point}_folding_ps": folding,
            f"jitter_{point}_v2i_ps": v2i, f"jitter_{point}_ring_ps": ring, f"jitter_{point}_pump_ps": pump,
            f"jitter_{point}_filter_ps": filtered}


def test_worst_terms_take_the_larger_point_in_either_order():
    low = point_terms("400", 15.0, 12.0, 80.0, 14.0, 3.0, 4.0)
    high = point_terms("800", 9.0, 13.0, 50.0, 10.0, 6.0, 8.0)
    for first, second in ((low, high), (high, low)):
        worst = model_bench.worst_terms({**first, **second})
        assert worst["jitter_modulator_worst_ps"] == 15.0
        assert worst["jitter_folding_worst_ps"] == 13.0
        assert worst["jitter_v2i_worst_ps"] == 80.0
        assert worst["jitter_ring_worst_ps"] == 14.0
        # pump and filter add in power: 5 at 400 MHz, 10 at 800 MHz
        assert worst["jitter_pump_filter_worst_ps"] == pytest.approx(10.0)


def test_worst_terms_with_a_missing_or_garbled_term_fail():
    figures = {**point_terms("400", 15.0, 12.0, 80.0, 14.0, 3.0, 4.0),
               **point_terms("800", 9.0, 13.0, 50.0, 10.0, 6.0, 8.0)}
    del figures["jitter_800_ring_ps"]
    with pytest.raises(model_bench.BenchError, match="jitter_800_ring_ps"):
        model_bench.worst_terms(figures)
    figures["jitter_800_ring_ps"] = float("nan")
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_terms(figures)


def test_charge_lags_keep_the_ends_and_both_sides():
    lags = np.array(model_bench.CHARGE_LAGS)
    measured = list(model_bench.pump.CURVE_LAGS)
    assert set(model_bench.CHARGE_LAGS) < set(measured)
    assert lags[0] == measured[0] and lags[-1] == measured[-1] and 0.0 in model_bench.CHARGE_LAGS
    assert np.count_nonzero(lags < 0) >= 3 and np.count_nonzero(lags > 0) >= 3
    for dropped in (2e-9, 3e-9):
        assert not np.any(np.isclose(np.abs(lags), dropped, rtol=0, atol=1e-12))
    assert len(lags) == len(measured) - 4

