import math

import numpy as np
import pytest

from model import figures, loop, noise, params
from model.params import ParameterError
from test_model_params import typical

TYPICAL = params.load(typical())


@pytest.mark.parametrize("first, second", [(30.0, 45.0), (45.0, 30.0)])
def test_worst_point_is_the_larger(first, second):
    values = {"jitter_400_ps": first, "jitter_800_ps": second}
    assert figures.worst(values, ("400", "800"), "jitter_{}_ps") == (45.0, "800" if second > first else "400")


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_and_where(monkeypatch, order):
    cases = list(loop.operating_loops(TYPICAL))
    margins = [60.0 + index for index in range(len(cases))][::order]
    crossovers = [1e6 + 1e3 * index for index in range(len(cases))][::-order]
    lowest = margins.index(min(margins))
    slowest = crossovers.index(min(crossovers))
    lookup = {id(case[3]): (margin, crossover) for case, margin, crossover in zip(cases, margins, crossovers)}
    monkeypatch.setattr(loop, "operating_loops", lambda params, constant=None: iter(cases))
    monkeypatch.setattr(loop, "phase_margin", lambda model: lookup[id(model)])
    result = loop.pm_min(TYPICAL)
    assert result["pm_deg"] == 60.0
    assert (result["band"], result["nint"], result["vctrl_v"]) == (cases[lowest][0], cases[lowest][1], cases[lowest][2])
    assert result["fc_min_hz"] == 1e6 and result["fc_max_hz"] == max(crossovers)
    found = result["slowest"]
    assert (found["band"], found["nint"], found["vctrl_v"], found["ratio"]) == \
        (cases[slowest][0], cases[slowest][1], cases[slowest][2], cases[slowest][3].ratio)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_settle_is_the_figure(monkeypatch, order):
    slowest = loop.pm_min(TYPICAL)["slowest"]
    cases, slow_cases = figures.settle_cases(TYPICAL, slowest)
    every = cases + slow_cases
    times = [1e-6 * (1 + index) for index in range(len(every))][::order]
    peaks = [1e-9 * (3 + index) for index in range(len(every))][::-order]
    slowest_index = times.index(max(times))
    table = {case: (time, peak) for case, time, peak in zip(every, times, peaks)}

    def fake(params, band, first, second, source="mash", dac_gain=None, constant=None):
        time, peak = table[(band, first, second)]
        return {"settle_s": time, "settled": True, "slips": 1 if (band, first, second) in slow_cases else 0,
                "peak_phase_error_s": peak, "icp": 10}

    monkeypatch.setattr(figures, "settle_run", fake)
    result = figures.settle_figures(TYPICAL, slowest=slowest)
    assert result["settle_us"] == pytest.approx(max(times) * 1e6)
    assert result["band"] == every[slowest_index][0]
    assert result["to_ratio"] == every[slowest_index][2] / 2**20
    assert result["peak_phase_ns"] == pytest.approx(max(peaks) * 1e9)
    slow_peaks = [table[case][1] for case in slow_cases]
    assert result["slowest_peak_phase_ns"] == pytest.approx(max(slow_peaks) * 1e9)
    assert result["slowest_slips"] == result["slips"] == len(slow_cases)


def test_lowest_crossover_moves_both_ways_inside_its_band():
    slowest = loop.pm_min(TYPICAL)["slowest"]
    _, slow_cases = figures.settle_cases(TYPICAL, slowest)
    first = round(slowest["ratio"] * 2**20)
    assert {case[0] for case in slow_cases} == {slowest["band"]}
    assert all(case[1] == first for case in slow_cases)
    for _, start, target in slow_cases:
        assert target / start == pytest.approx(1.1, rel=1e-6) or target / start == pytest.approx(1 / 1.1, rel=1e-6)


def test_lowest_crossover_outside_every_band_fails():
    slowest = dict(loop.pm_min(TYPICAL)["slowest"], band=40)
    with pytest.raises(ValueError, match="40"):
        figures.settle_cases(TYPICAL, slowest)


def test_steps_are_ten_percent_both_ways():
    for first, second in figures.settle_steps():
        ratio = figures.ratio_of(second) / figures.ratio_of(first)
        assert ratio == pytest.approx(1.1, abs=1e-6) or ratio == pytest.approx(1 / 1.1, abs=1e-6)


def test_noise_point_in_the_wrong_band_raises():
    garbled = typical()
    garbled["noise_points"][1]["band"] = 29
    with pytest.raises(ValueError, match="band rule picks band 33"):
        figures.Operating(params.load(garbled), params.load(garbled).noise_points["800"])


def test_missing_source_fails_the_evaluation():
    garbled = typical()
    del garbled["noise_points"][0]["sources"]["pump"]
    with pytest.raises(ParameterError, match="sources.pump"):
        figures.evaluate(garbled)


def test_evaluation_of_the_typical_set(tmp_path):
    analyses = {}
    result = figures.evaluate(TYPICAL, analyses)
    wanted = ["jitter_ps", "jitter_400_ps", "jitter_800_ps", "jitter_reference_ps", "settle_us", "settle_free_us",
              "settle_peak_phase_ns", "settle_slips", "settle_fc_min_peak_phase_ns", "settle_fc_min_slips",
              "settle_free_peak_phase_ns", "settle_free_fc_min_peak_phase_ns", "pm_min_deg", "pm_min_band",
              "pm_min_nint", "pm_min_vctrl_v", "fc_min_mhz", "fc_max_mhz", "fc_min_band", "fc_min_ratio", "fc_min_nint",
              "icp_code_400", "icp_code_800", "model_cpu_s"]
    for name in ("400", "800"):
        wanted += [f"jitter_{name}_{source}_ps" for source in ("modulator", "folding", "v2i", "filter", "pump", "ring")]
    for key in wanted:
        assert isinstance(result[key], float) and math.isfinite(result[key]), key
    assert result["jitter_ps"] == max(result["jitter_400_ps"], result["jitter_800_ps"])
    terms = [result[f"jitter_800_{source}_ps"] for source in ("modulator", "folding", "v2i", "filter", "pump", "ring")]
    assert result["jitter_800_ps"] == pytest.approx(math.sqrt(sum(term**2 for term in terms)), rel=1e-6)
    # the free run settles, the modulated one does not (R1)
    assert result["settle_free_us"] < result["settle_us"]
    assert result["model_cpu_s"] < 60
    path = tmp_path / "phase_noise.png"
    figures.plot_phase_noise(TYPICAL, path, analyses)
    assert path.stat().st_size > 10_000


def test_modulator_term_matches_the_shaped_quantisation():
    # a MASH 1-1-1 moves the fb edge by (1 - z^-1)^2 e VCO periods, e uniform with variance 1/12,
    # so the output phase is 2 pi times that through G / (1 + G), one-sided
    operating = figures.Operating(TYPICAL, TYPICAL.noise_points["800"])
    pump_ = TYPICAL.pump
    slope = np.polyfit(pump_.lags_s, pump_.charges_c, 1)[0] * operating.icp / pump_.code
    vctrl = operating.tuning.vctrl_for(operating.carrier_hz)
    linear = loop.Loop(slope / (2 * math.pi), operating.tuning.kvco(vctrl), operating.ratio, TYPICAL.filter,
                       operating.loop.delay_s)
    freq = noise.jitter_grid()
    gain = loop.open_loop(freq, linear)
    shaped = ((2 * math.pi) ** 2 * 2 / (12 * TYPICAL.reference_hz) * (2 * np.sin(math.pi * freq / TYPICAL.reference_hz)) ** 4
              * np.abs(gain / (1 + gain)) ** 2)
    expected = noise.jitter_s(noise.integrated_phase(freq, shaped), operating.carrier_hz)
    phase, _ = figures.locked_phase(TYPICAL, operating, "straight")
    found = noise.sampled_jitter_s(phase, TYPICAL.reference_hz, operating.carrier_hz, figures.WELCH_SEGMENT)
    assert found == pytest.approx(expected, rel=0.15)
