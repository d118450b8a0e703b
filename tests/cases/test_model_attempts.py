import pytest

from model import attempts, params, trim
from test_model_params import typical

TYPICAL = params.load(typical())


def test_filter_attempt_allows_the_built_loops_settle(monkeypatch):
    # every candidate keeps the margin; a lower constant settles later and has the lower floor
    monkeypatch.setattr(attempts.loop, "pm_min", lambda entry, constant=None: {
        "pm_deg": 55.0, "fc_min_hz": 0.5e6, "fc_max_hz": 0.8e6})

    def settle(entry, source="mash", dac_gain=None, constant=None, slowest=None):
        scale = (constant or trim.PUMP_CONSTANT) / trim.PUMP_CONSTANT
        return {"settle_us": 6.6 / scale if source == "average" else 10.0}

    def floors(entry, constant=None, source="mash", dac_gain=None):
        value = float(constant)
        return {"400": value, "800": value / 2, "400_peak": 3 * value, "800_peak": value}

    monkeypatch.setattr(attempts.figures, "settle_figures", settle)
    monkeypatch.setattr(attempts, "floor_ppm", floors)
    result = attempts.attempt_filter(TYPICAL)
    # the row's 5 us alone would leave only the constant 1.2 times the built one
    assert result["attempt_a_settle_bound_us"] == pytest.approx(6.6)
    assert result["attempt_a_pump_constant"] == pytest.approx(trim.PUMP_CONSTANT)
    assert result["attempt_a_lowest_floor_400_ppm"] == pytest.approx(0.35 * trim.PUMP_CONSTANT)
