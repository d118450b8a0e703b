import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import loop  # noqa: E402


def geometric_bands(centre, count=8, spacing=1.15, half_span=1.3):
    return {index: (centre * spacing ** (index - 3) / half_span, centre * spacing ** (index - 3) * half_span)
            for index in range(count)}


def oscillator_of(bands):
    def oscillator(band, vctrl):
        bottom, top = bands[band]
        return bottom if vctrl == 0.5 else top
    return oscillator


def best_by_search(bands):
    target = loop.TARGET_HZ
    return max(bands, key=lambda band: min(math.log(target / bands[band][0]), math.log(bands[band][1] / target)))


@pytest.mark.parametrize("centre", [500e6, 640e6, 768e6, 1000e6, 1200e6])
def test_band_walk_finds_the_most_room_on_either_side(centre):
    bands = geometric_bands(centre)
    band, _ = loop.choose_band(oscillator_of(bands), list(range(8)), 0.5, 1.2)
    assert band == best_by_search(bands)


def test_no_band_holding_the_target_fails():
    with pytest.raises(SystemExit):
        loop.choose_band(oscillator_of(geometric_bands(250e6)), list(range(8)), 0.5, 1.2)


def test_pump_code_follows_the_loop_equation():
    kvco = 420e6
    unit = 0.39e-6
    current = 2 * math.pi * loop.FC_HZ * loop.DIVIDE / (loop.R1_OHM * kvco)
    assert loop.pump_code(kvco, unit) == round(current / unit)
    assert loop.pump_code(2 * kvco, unit) == pytest.approx(loop.pump_code(kvco, unit) / 2, abs=1)


def test_pump_code_out_of_range_fails():
    with pytest.raises(SystemExit):
        loop.pump_code(1e6, 0.39e-6)


def test_phase_errors_pair_edges_with_sign():
    reference = np.arange(40) * loop.REFERENCE_PERIOD
    late = reference + 2e-9
    times, errors = loop.phase_errors(reference, late)
    assert errors == pytest.approx(np.full(40, 2e-9))
    times, errors = loop.phase_errors(reference, reference - 1e-9)
    assert errors == pytest.approx(np.full(40, -1e-9))


def test_phase_errors_need_enough_cycles():
    reference = np.arange(5) * loop.REFERENCE_PERIOD
    with pytest.raises(SystemExit):
        loop.phase_errors(reference, reference)


def test_cost_reads_the_run_statistics():
    log = "Total analysis time (seconds) = 12.5\nTransient timepoints = 3400\n"
    assert loop.cost(log) == {"cpu_s": 12.5, "timesteps": 3400.0}


def test_cost_without_statistics_fails():
    with pytest.raises(SystemExit):
        loop.cost("Transient timepoints = 3400\n")
