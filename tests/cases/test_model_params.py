import copy
import json

import numpy as np
import pytest

from model import params as model_params
from model import trim
from model.params import ParameterError
from model.tuning import Tuning

REFERENCE_HZ = 50e6
VREF_LO = 0.504
VREF_HI = 1.198
BAND_CODES = (22, 25, 29, 33)
TUNING_VOLTS = np.round(np.arange(0.40, 1.301, 0.1), 3)
SPECTRUM_HZ = np.logspace(3, 8, 51)


def band_frequency(code, vctrl):
    """Band 33 runs 560 MHz at vref_lo and 1100 MHz at vref_hi, its local Kvco 0.75 to 1.25 of the mean."""
    mean = (1100e6 - 560e6) / (VREF_HI - VREF_LO)
    bow = 0.25 * mean / (VREF_HI - VREF_LO)
    f33 = 560e6 + mean * (vctrl - VREF_LO) + bow * (vctrl - VREF_LO) * (vctrl - VREF_HI)
    return f33 * code / 33


def pump_curve(lags, lock_offset=40e-12, up_gain=0.95, dn_gain=0.89, unit=0.4e-6, code=32):
    lag = np.asarray(lags) - lock_offset
    slope = np.where(lag > 0, up_gain, dn_gain) * unit * code
    return slope * lag + 2e-15 * (lag / 3e-9) ** 2


def spectrum(kind, psd, **extra):
    return dict({"kind": kind, "freq_hz": list(SPECTRUM_HZ), "psd": list(psd)}, **extra)


def sources():
    f = SPECTRUM_HZ
    return {
        "v2i": spectrum("vctrl", (124e-9) ** 2 + 4.75e-9 / f),
        "filter": spectrum("vctrl", np.full(f.size, (23e-9) ** 2)),
        "pump": spectrum("pump_current", (2e-12) ** 2 * (1 + 1e5 / f), code=32, duty=1.0),
        "ring": spectrum("vco_phase", 2e-10 * (1e6 / f) ** 2 * (1 + 1e5 / f)),
        "reference": spectrum("reference_phase", 2e-15 * (1 + 1e4 / f)),
    }


def typical():
    """A tt-like parameter set built from the design's typical values."""
    lags = np.arange(-24, 25) * 250e-12
    bands = [{"code": code, "vctrl_v": list(TUNING_VOLTS),
              "freq_hz": [band_frequency(code, v) for v in TUNING_VOLTS]} for code in BAND_CODES]
    points = []
    for name, band, ratio in (("400", 22, 8 + 104858 / 2**20), ("800", 33, 15 + 943718 / 2**20)):
        carrier = ratio * REFERENCE_HZ
        tuning = Tuning(model_params.Band(band, TUNING_VOLTS, np.array([band_frequency(band, v) for v in TUNING_VOLTS])))
        points.append({"name": name, "band": band, "vctrl_v": tuning.vctrl_for(carrier), "freq_hz": carrier,
                       "sources": sources()})
    return {
        "corner": "tt", "temperature_c": 27.0, "vdd": 1.8, "reference_hz": REFERENCE_HZ,
        "window": {"vref_lo_v": VREF_LO, "vref_hi_v": VREF_HI},
        "filter": {"r1_ohm": 16e3, "c1_f": 50e-12, "c2_f": 2e-12, "r3_ohm": 16e3, "c3_f": 0.8e-12},
        "pump": {"unit_amp": 0.4e-6, "code": 32, "lags_s": list(lags), "charges_c": list(pump_curve(lags)),
                 "reset_s": 450e-12},
        "divider": {"delay_s": 0.6e-9},
        "bands": bands,
        "noise_points": points,
    }


def spread_set(name, r_scale, c_scale, up_gain, dn_gain, span, bottom_33):
    """A corner-like set: filter R and C scaled, the pump's unit current following 1 / R, band 33
    running from bottom_33 at vref_lo to span times that at vref_hi, bands by the band rule."""
    from coiquad import bands as band_rule

    def frequency(code, vctrl):
        mean = bottom_33 * (span - 1) / (VREF_HI - VREF_LO)
        bow = 0.25 * mean / (VREF_HI - VREF_LO)
        return (bottom_33 + mean * (vctrl - VREF_LO) + bow * (vctrl - VREF_LO) * (vctrl - VREF_HI)) * code / 33

    chosen = band_rule.search(lambda pairs: [frequency(code, VREF_LO if end == "low" else VREF_HI)
                                             for code, end in pairs])
    result = typical()
    result["corner"] = name
    result["bands"] = [{"code": band.code, "vctrl_v": list(TUNING_VOLTS),
                        "freq_hz": [frequency(band.code, v) for v in TUNING_VOLTS]} for band in chosen]
    for point, ratio in zip(result["noise_points"], (8 + 104858 / 2**20, 15 + 943718 / 2**20)):
        band = chosen[band_rule.choose(ratio * REFERENCE_HZ, chosen)].code
        tuning = Tuning(model_params.Band(band, TUNING_VOLTS, np.array([frequency(band, v) for v in TUNING_VOLTS])))
        point.update(band=band, vctrl_v=tuning.vctrl_for(ratio * REFERENCE_HZ))
    unit = 0.4e-6 / r_scale
    result["pump"]["unit_amp"] = unit
    result["pump"]["charges_c"] = list(pump_curve(result["pump"]["lags_s"], up_gain=up_gain, dn_gain=dn_gain, unit=unit))
    for key in ("r1_ohm", "r3_ohm"):
        result["filter"][key] *= r_scale
    for key in ("c1_f", "c2_f", "c3_f"):
        result["filter"][key] *= c_scale
    return result


def spread_sets():
    """tt and four sets at the ends of the corners' spreads of R, C, pump gain and Kvco/f."""
    return [typical(),
            spread_set("slow", 1.2, 1.1, 0.72, 0.66, 2.52, 500e6),
            spread_set("fast", 0.8, 0.9, 0.95, 0.89, 1.83, 600e6),
            spread_set("slow, fast pump", 1.2, 1.1, 0.95, 0.89, 2.52, 500e6),
            spread_set("fast, slow pump", 0.8, 0.9, 0.72, 0.66, 1.83, 600e6)]


# loading

def test_typical_set_loads():
    loaded = model_params.load(typical())
    assert loaded.corner == "tt"
    assert [band.code for band in loaded.bands] == list(BAND_CODES)
    assert set(loaded.noise_points) == {"400", "800"}


def test_loads_from_json(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(typical()))
    assert model_params.load(path).filter.r1_ohm == 16e3


def test_missing_json_file_raises(tmp_path):
    with pytest.raises(ParameterError, match="nothing.json"):
        model_params.load(tmp_path / "nothing.json")


@pytest.mark.parametrize("path, field", [
    (("filter", "c1_f"), "filter.c1_f"),
    (("pump", "lags_s"), "pump.lags_s"),
    (("divider", "delay_s"), "divider.delay_s"),
    (("corner",), "corner.*missing"),
])
def test_missing_field_is_named(path, field):
    garbled = typical()
    holder = garbled
    for key in path[:-1]:
        holder = holder[key]
    del holder[path[-1]]
    with pytest.raises(ParameterError, match=field):
        model_params.load(garbled)


def test_missing_source_is_named():
    garbled = typical()
    del garbled["noise_points"][1]["sources"]["ring"]
    with pytest.raises(ParameterError, match=r"noise_points\[1\].sources.ring"):
        model_params.load(garbled)


def test_missing_noise_point_raises():
    garbled = typical()
    del garbled["noise_points"][0]
    with pytest.raises(ParameterError, match="'400' missing"):
        model_params.load(garbled)


@pytest.mark.parametrize("change, field", [
    (lambda p: p["filter"].update(r1_ohm=-16e3), "filter.r1_ohm"),
    (lambda p: p["filter"].update(c2_f="2p"), "filter.c2_f"),
    (lambda p: p["filter"].update(c3_f=float("nan")), "filter.c3_f"),
    (lambda p: p["pump"].update(code=32.0), "pump.code"),
    (lambda p: p["pump"]["lags_s"].reverse(), "pump.lags_s"),
    (lambda p: p["pump"]["charges_c"].pop(), "pump.charges_c"),
    (lambda p: p["bands"][1].update(code=22), r"bands\[1\].code"),
    (lambda p: p["bands"][0]["freq_hz"].reverse(), r"bands\[0\].freq_hz"),
    (lambda p: p["bands"][2].update(vctrl_v=p["bands"][2]["vctrl_v"][2:], freq_hz=p["bands"][2]["freq_hz"][2:]),
     r"bands\[2\].vctrl_v.*does not cover"),
    (lambda p: p["window"].update(vref_hi_v=0.4), "window.vref_hi_v"),
    (lambda p: p.update(extra=1), "parameters.extra"),
    (lambda p: p["pump"].update(gain=0.9), "pump.gain"),
    (lambda p: p["noise_points"][0]["sources"]["pump"].update(duty=1.5), "sources.pump.duty"),
    (lambda p: p["noise_points"][0]["sources"]["v2i"].update(kind="vco_phase"), "sources.v2i.kind"),
    (lambda p: p["noise_points"][1]["sources"]["v2i"].update(freq_hz=list(SPECTRUM_HZ[10:]),
                                                            psd=p["noise_points"][1]["sources"]["v2i"]["psd"][10:]),
     "sources.v2i.freq_hz.*does not cover"),
    (lambda p: p["noise_points"][1].update(band=30), r"noise_points\[1\].band"),
])
def test_garbled_field_is_named(change, field):
    garbled = copy.deepcopy(typical())
    change(garbled)
    with pytest.raises(ParameterError, match=field):
        model_params.load(garbled)


# gain trim

def test_counts_by_hand():
    # 560 MHz / 8 over 256 cycles of 20 ns is 358.4 edges, 1100 MHz gives 704
    assert trim.count(560e6, 50e6) == 358
    assert trim.count(1100e6, 50e6) == 704
    assert trim.count(400e6 - 1, 50e6) == 255


def test_trim_by_hand():
    # 403 * 15 / 346 = 17.47
    setting = trim.icp_code(358, 704, 15, constant=403)
    assert setting.code == 17 and not setting.clamped
    # 425 * 15 / 346 = 18.42 and 425 * 8 / 231 = 14.72
    assert trim.icp_code(358, 704, 15, constant=425).code == 18
    assert trim.icp_code(238, 469, 8, constant=425).code == 15
    # 425 * 10 / 340 = 12.5 rounds up
    assert trim.icp_code(100, 440, 10, constant=425).code == 13


def test_trim_clamps_are_reported():
    high = trim.icp_code(100, 110, 16)
    low = trim.icp_code(100, 10000, 8)
    assert (high.code, high.clamped) == (63, True)
    assert (low.code, low.clamped) == (1, True)


def test_trim_refuses_counts_that_do_not_rise():
    with pytest.raises(ValueError):
        trim.icp_code(400, 400, 10)


def test_band_trim_reads_the_window_ends():
    loaded = model_params.load(typical())
    tuning = Tuning(loaded.band(33))
    setting = trim.band_trim(tuning, loaded.window, REFERENCE_HZ, 15)
    assert (setting.count_lo, setting.count_hi) == (358, 704)


def test_time_domain_set_may_leave_out_the_noise_points():
    value = typical()
    value["noise_points"] = []
    assert model_params.load(value, noise=False).noise_points == {}
    with pytest.raises(ParameterError, match="noise_points"):
        model_params.load(value)
