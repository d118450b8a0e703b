import math

import numpy as np
import pytest

from model import loop, params
from test_model_params import spread_sets, typical

# pump and R1 C1 alone, no delay: G = a (1 + s tau) / s^2
KPD = 10e-6 / (2 * math.pi)
KVCO = 800e6
RATIO = 15
R1, C1 = 8e3, 50e-12
SECOND_ORDER = params.Filter(R1, C1, 0.0, 0.0, 0.0)


def second_order(delay=0.0):
    return loop.Loop(KPD, KVCO, RATIO, SECOND_ORDER, delay)


def closed_form():
    a = KPD * 2 * math.pi * KVCO / (RATIO * C1)
    tau = R1 * C1
    omega = math.sqrt((a**2 * tau**2 + math.sqrt(a**4 * tau**4 + 4 * a**2)) / 2)
    return math.degrees(math.atan(omega * tau)), omega / (2 * math.pi), a, tau


def test_second_order_margin_in_closed_form():
    margin, crossover = loop.phase_margin(second_order())
    expected_margin, expected_crossover, _, _ = closed_form()
    assert margin == pytest.approx(expected_margin, abs=0.01)
    assert crossover == pytest.approx(expected_crossover, rel=1e-5)


def test_delay_takes_its_phase_at_crossover():
    margin, crossover = loop.phase_margin(second_order(delay=10e-9))
    expected_margin, expected_crossover, _, _ = closed_form()
    assert crossover == pytest.approx(expected_crossover, rel=1e-5)
    assert margin == pytest.approx(expected_margin - 360 * expected_crossover * 10e-9, abs=0.01)


def test_second_order_step_response():
    _, _, a, tau = closed_form()
    natural = math.sqrt(a)
    damping = tau * natural / 2
    assert damping < 1
    damped = natural * math.sqrt(1 - damping**2)
    times = np.linspace(0, 5e-6, 501)
    expected = np.exp(-damping * natural * times) * (
        np.cos(damped * times) - damping / math.sqrt(1 - damping**2) * np.sin(damped * times))
    response = loop.phase_error_step(second_order(), times)
    assert np.max(np.abs(response - expected)) < 1e-6
    assert response[0] == pytest.approx(1.0)


def test_built_filter_at_tt_gives_its_crossover():
    loaded = params.load(typical())
    result = loop.pm_min(loaded)
    assert 50 < result["pm_deg"] < 65
    assert 0.4e6 < result["fc_min_hz"] < result["fc_max_hz"] < 1.2e6
    assert result["trim_clamps"] == 0


def test_more_gain_moves_the_crossover_up():
    low = loop.Loop(KPD, KVCO, RATIO, params.Filter(16e3, 50e-12, 2e-12, 16e3, 0.8e-12), 10.6e-9)
    high = loop.Loop(2 * KPD, KVCO, RATIO, low.filter, low.delay_s)
    assert loop.phase_margin(high)[1] > 1.5 * loop.phase_margin(low)[1]


@pytest.mark.parametrize("order", [1, -1])
def test_pump_constant_with_the_most_margin_over_the_spreads(order):
    # too little gain loses margin on the slow sets, too much on the fast ones
    sets = [params.load(entry) for entry in spread_sets()]
    candidates = [250, 330, 450, 700][::order]
    least = {constant: min(loop.pm_min(entry, constant)["pm_deg"] for entry in sets) for constant in candidates}
    constant, margin = loop.most_margin_constant(sets, candidates)
    assert constant == 450
    assert margin == pytest.approx(least[450])
    assert margin > max(least[250], least[330], least[700]) + 3


@pytest.mark.parametrize("peak", [437, 263])
def test_constant_search_finds_the_integer_peak(monkeypatch, peak):
    from model import constant

    # margin falls away from the peak, a little faster on the first set
    monkeypatch.setattr(loop, "pm_min", lambda entry, value: {"pm_deg": 60.0 - (1 + entry) * abs(value - peak) / 100})
    assert constant.search([0, 1], 200, 700, 10) == (peak, 60.0)


@pytest.mark.parametrize("low, high, step", [(500, 400, 10), (0, 400, 10), (300, 400, 0)])
def test_constant_search_refuses_an_empty_range(low, high, step):
    from model import constant

    with pytest.raises(ValueError):
        constant.search([], low, high, step)
