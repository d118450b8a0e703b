import numpy as np
import pytest
from scipy.special import jv

from coiquad import spur
from coiquad.spur import SpurError

CARRIER_HZ = 800e6
REFERENCE_HZ = 50e6


def modulated_edges(phase, cycles=8, per_cycle=16, start=1.3e-9, carrier=CARRIER_HZ):
    """Rising edges of cos(2 pi f t + phase(t)), each solved where the whole phase reaches 2 pi n."""
    count = np.arange(cycles * per_cycle)
    times = start + count / carrier
    for _ in range(50):
        times = (count + 1.3e-9 * carrier - phase(times) / (2 * np.pi)) / carrier
    return times


def sinusoid(beta, offset=0.4):
    return lambda t: beta * np.sin(2 * np.pi * REFERENCE_HZ * t + offset)


def expected_dbc(beta):
    return 20 * np.log10(jv(1, beta) / jv(0, beta))


# sinusoidal phase modulation at the reference frequency

def test_a_known_modulation_gives_its_sidebands():
    beta = 2 * 10 ** (-50 / 20)
    found = spur.spur_dbc(modulated_edges(sinusoid(beta)), 16)
    assert found["upper"] == pytest.approx(expected_dbc(beta), abs=0.05)
    assert found["lower"] == pytest.approx(expected_dbc(beta), abs=0.05)
    assert found["worst"] == pytest.approx(-50.0, abs=0.05)


def test_twice_the_modulation_is_six_db_more():
    beta = 2 * 10 ** (-50 / 20)
    once = spur.spur_dbc(modulated_edges(sinusoid(beta)), 16)["worst"]
    twice = spur.spur_dbc(modulated_edges(sinusoid(2 * beta)), 16)["worst"]
    assert twice - once == pytest.approx(20 * np.log10(2), abs=0.05)


def test_a_large_modulation_follows_the_bessel_functions():
    found = spur.spur_dbc(modulated_edges(sinusoid(0.3), cycles=16), 16)
    assert found["worst"] == pytest.approx(expected_dbc(0.3), abs=0.05)
    assert found["worst"] != pytest.approx(20 * np.log10(0.3), abs=0.5)


def test_a_clean_clock_has_no_spur_and_the_figure_is_negative():
    clean = spur.spur_dbc(modulated_edges(lambda t: 0 * t), 16)
    assert clean["worst"] < -150
    assert spur.spur_dbc(modulated_edges(sinusoid(0.01)), 16)["worst"] < 0


def test_modulation_at_another_frequency_is_not_the_reference_spur():
    beta = 0.01
    other = spur.spur_dbc(modulated_edges(lambda t: beta * np.sin(2 * np.pi * 2 * REFERENCE_HZ * t)), 16)
    assert other["worst"] < -150


def test_a_settling_drift_and_a_frequency_error_leave_the_spur():
    beta = 2 * 10 ** (-50 / 20)
    span = 8 / REFERENCE_HZ
    drifting = modulated_edges(lambda t: sinusoid(beta)(t) + 2 * np.pi * CARRIER_HZ * 20e-12 * (t / span) ** 2,
                               carrier=CARRIER_HZ * (1 + 1e-3))
    assert spur.spur_dbc(drifting, 16)["worst"] == pytest.approx(-50.0, abs=0.2)


def test_the_floor_shows_noise_and_a_transient_but_not_the_spur():
    beta = 2 * 10 ** (-50 / 20)
    clean = spur.spur_dbc(modulated_edges(sinusoid(beta)), 16)
    assert clean["floor"] < -150
    edges = modulated_edges(sinusoid(beta)) + np.random.default_rng(5).normal(0, 0.3e-12, 128)
    noisy = spur.spur_dbc(edges, 16)
    assert -90 < noisy["floor"] < -60
    assert noisy["worst"] == pytest.approx(-50.0, abs=0.5)
    settling = modulated_edges(lambda t: sinusoid(beta)(t) + 0.05 * np.exp(-t / 30e-9))
    assert spur.spur_dbc(settling, 16)["floor"] > -70


# unequal sidebands, both ways round

def continuous_sidebands(phase):
    """Sidebands of exp(j phase) at plus and minus the reference, from a dense grid over one period."""
    time = np.arange(20000) / 20000 / REFERENCE_HZ
    signal = np.exp(1j * phase(time))
    carrier = abs(np.mean(signal))
    return [20 * np.log10(abs(np.mean(signal * np.exp(-2j * np.pi * sign * REFERENCE_HZ * time))) / carrier)
            for sign in (1, -1)]


@pytest.mark.parametrize("second", [0.12, -0.12])
def test_the_worse_sideband_is_reported_on_either_side(second):
    def phase(t):
        return 0.2 * np.cos(2 * np.pi * REFERENCE_HZ * t) + second * np.sin(4 * np.pi * REFERENCE_HZ * t)

    upper, lower = continuous_sidebands(phase)
    assert abs(upper - lower) > 1.0
    found = spur.spur_dbc(modulated_edges(phase, cycles=16), 16)
    assert found["upper"] == pytest.approx(upper, abs=0.2)
    assert found["lower"] == pytest.approx(lower, abs=0.2)
    assert found["worst"] == max(found["upper"], found["lower"])
    assert (found["upper"] > found["lower"]) == (upper > lower)


# missing or garbled edges

def test_garbled_edges_fail():
    edges = modulated_edges(sinusoid(0.01))
    with pytest.raises(SpurError):
        spur.spur_dbc(edges[:-3], 16)
    with pytest.raises(SpurError):
        spur.spur_dbc(np.delete(edges, [40, 60]), 16)
    with pytest.raises(SpurError):
        spur.spur_dbc(np.where(np.arange(edges.size) == 5, np.nan, edges), 16)
    with pytest.raises(SpurError):
        spur.spur_dbc(edges[::-1], 16)
    with pytest.raises(SpurError):
        spur.spur_dbc(edges[:16], 16)
    with pytest.raises(SpurError):
        spur.spur_dbc([], 16)


def test_a_doubled_edge_fails():
    edges = modulated_edges(sinusoid(0.01))
    doubled = np.sort(np.concatenate([edges[:-2], [edges[30] + 0.1e-9, edges[31] + 0.1e-9]]))
    with pytest.raises(SpurError):
        spur.spur_dbc(doubled, 16)


# supply power

def pulsed_current(base, peak, duty, period=20e-9, cycles=3):
    """A current of base with peak added for a share duty of each period, on uneven time points."""
    time = np.unique(np.concatenate([np.linspace(0, cycles * period, 7001),
                                     np.sort(np.random.default_rng(3).uniform(0, cycles * period, 500))]))
    current = np.where((time % period) < duty * period, base + peak, base)
    return time, current


def test_average_of_a_known_current():
    time, current = pulsed_current(1e-3, 2e-3, 0.25)
    assert spur.average(time, current, 0.0, 60e-9) == pytest.approx(1.5e-3, rel=2e-3)
    assert spur.average(time, current, 20e-9, 40e-9) == pytest.approx(1.5e-3, rel=2e-3)


def test_power_by_block_from_known_currents():
    time, pulsed = pulsed_current(1e-3, 2e-3, 0.25)
    steady = np.full(time.size, 0.5e-3)
    for first, second in ((pulsed, steady), (steady, pulsed)):
        found = spur.block_powers(time, {"ring": first, "bias": second}, first + second, 1.8, 0.0, 60e-9)
        ring = 2.7e-3 if first is pulsed else 0.9e-3
        bias = 3.6e-3 - ring
        assert found["blocks"]["ring"] == pytest.approx(ring, rel=2e-3)
        assert found["blocks"]["bias"] == pytest.approx(bias, rel=2e-3)
        assert found["total"] == pytest.approx(3.6e-3, rel=2e-3)
        assert found["shares"]["ring"] == pytest.approx(ring / 3.6e-3, rel=2e-3)


def test_branches_that_miss_part_of_the_supply_fail():
    time, current = pulsed_current(1e-3, 2e-3, 0.25)
    with pytest.raises(SpurError):
        spur.block_powers(time, {"ring": current}, current * 1.01, 1.8, 0.0, 60e-9)


def test_garbled_currents_fail():
    time, current = pulsed_current(1e-3, 2e-3, 0.25)
    with pytest.raises(SpurError):
        spur.average(time, current, 0.0, 61e-9)
    with pytest.raises(SpurError):
        spur.average(time, current, 30e-9, 20e-9)
    with pytest.raises(SpurError):
        spur.average(time, np.where(time > 10e-9, np.nan, current), 0.0, 60e-9)
    with pytest.raises(SpurError):
        spur.average(time[::-1], current, 0.0, 60e-9)
    with pytest.raises(SpurError):
        spur.average(time, current[:-1], 0.0, 60e-9)
    with pytest.raises(SpurError):
        spur.block_powers(time, {"ring": current}, current, 0.0, 0.0, 60e-9)
    with pytest.raises(SpurError):
        spur.block_powers(time, {}, current, 1.8, 0.0, 60e-9)
