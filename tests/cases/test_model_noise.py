import math

import numpy as np
import pytest

from model import loop, noise, params

LPF = params.Filter(16e3, 50e-12, 2e-12, 16e3, 0.8e-12)
RATIO = 15.9
KVCO = 780e6
PUMP_AMP = 8e-6
LOOP = loop.Loop(PUMP_AMP / (2 * math.pi), KVCO, RATIO, LPF, 10.6e-9)
GRID = np.logspace(3, 8, 101)


def white(kind, level, **extra):
    return params.Spectrum(kind, GRID, np.full(GRID.size, level), **extra)


def shaped(spectrum, freq, **kwargs):
    return noise.output_phase_psd(spectrum, np.array([freq]), LOOP, loop.open_loop(np.array([freq]), LOOP),
                                  **kwargs)[0]


def test_reference_phase_in_band_is_multiplied_by_n_squared():
    assert shaped(white("reference_phase", 1e-14), 2e3) == pytest.approx(RATIO**2 * 1e-14, rel=0.01)


def test_reference_phase_far_out_is_filtered():
    assert shaped(white("reference_phase", 1e-14), 80e6) < 1e-3 * RATIO**2 * 1e-14


@pytest.mark.parametrize("icp, code, duty", [(20, 20, 1.0), (20, 40, 1.0), (20, 20, 0.25)])
def test_pump_current_is_an_input_phase_of_2pi_i_over_icp(icp, code, duty):
    phase = 1e-14
    current = phase * (PUMP_AMP / (2 * math.pi)) ** 2
    output = shaped(white("pump_current", current, code=code, duty=duty), 2e3, pump_amp=PUMP_AMP, icp=icp)
    assert output == pytest.approx(RATIO**2 * phase * (icp / code) * duty, rel=0.01)


def test_pump_current_needs_the_pump():
    with pytest.raises(ValueError):
        shaped(white("pump_current", 1e-24, code=32, duty=1.0), 2e3)


def test_vctrl_noise_beyond_the_loop_is_kvco_over_f():
    freq = 60e6
    expected = (KVCO / freq) ** 2 * 1e-16
    gain = abs(loop.open_loop(freq, LOOP))
    assert gain < 0.01
    assert shaped(white("vctrl", 1e-16), freq) == pytest.approx(expected, rel=0.03)


def test_vctrl_noise_in_band_is_suppressed_to_the_pump_side():
    # far inside the loop the output is the vctrl noise referred back through Kpd Z N
    freq = 2e3
    s = 2j * math.pi * freq
    expected = 1e-16 * RATIO**2 / abs(LOOP.kpd * loop.transimpedance(s, LPF)) ** 2
    assert shaped(white("vctrl", 1e-16), freq) == pytest.approx(expected, rel=0.02)


def test_ring_phase_passes_above_the_loop_and_is_suppressed_below():
    assert shaped(white("vco_phase", 1e-12), 60e6) == pytest.approx(1e-12, rel=0.02)
    assert shaped(white("vco_phase", 1e-12), 2e3) < 1e-4 * 1e-12


def test_integrated_white_phase():
    level = 1e-12
    carrier = 800e6
    freq = np.logspace(3, 8, 11)
    phase = noise.integrated_phase(freq, np.full(freq.size, level))
    assert phase == pytest.approx(level * (25e6 - 10e3), rel=1e-9)
    assert noise.jitter_s(phase, carrier) == pytest.approx(math.sqrt(level * 24.99e6) / (2 * math.pi * carrier))


def test_integration_refuses_a_short_spectrum():
    with pytest.raises(ValueError):
        noise.integrated_phase(np.logspace(5, 8, 11), np.ones(11))


def test_sampled_white_phase_integrates_to_its_variance():
    rng = np.random.default_rng(5)
    sigma = 1e-3
    phase = rng.normal(0, sigma, 2**15)
    # the 10 kHz to 25 MHz band holds all but 0.04% of a white sequence's power at 50 MHz
    jitter = noise.sampled_jitter_s(phase, 50e6, 800e6, 2**13)
    assert jitter == pytest.approx(sigma / (2 * math.pi * 800e6), rel=0.03)
