"""Closed-loop shaping of each noise source and the jitter it integrates to."""

import math

import numpy as np
from scipy import signal

from model.loop import open_loop

JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 25e6
GRID_POINTS = 2001


def jitter_grid():
    return np.logspace(math.log10(JITTER_LOW_HZ), math.log10(JITTER_HIGH_HZ), GRID_POINTS)


def resample(spectrum, freq_hz):
    """The source's PSD at freq_hz, interpolated on log-log axes."""
    return np.exp(np.interp(np.log(freq_hz), np.log(spectrum.freq_hz), np.log(spectrum.psd)))


def error_transfer(open_loop):
    return 1 / (1 + open_loop)


def input_transfer(open_loop, ratio):
    """Output phase over input-referred phase: N G / (1 + G)."""
    return ratio * open_loop / (1 + open_loop)


def pump_current_as_phase(psd, pump_amp, icp, code, duty):
    """Input-referred phase PSD of the pump's noise current, 2 pi i / Icp.

    The current PSD was measured at icp_code `code` and grows in proportion to the code, and
    it reaches the filter only for the share `duty` of each reference period.
    """
    return (2 * math.pi / pump_amp) ** 2 * psd * (icp / code) * duty


def output_phase_psd(spectrum, freq_hz, loop_model, open_loop, pump_amp=None, icp=None):
    """Output phase PSD in rad^2/Hz at the carrier from one source."""
    psd = resample(spectrum, freq_hz)
    if spectrum.kind == "vctrl":
        vco = 2 * math.pi * loop_model.kvco / (2 * math.pi * freq_hz)
        return psd * vco**2 * np.abs(error_transfer(open_loop)) ** 2
    if spectrum.kind == "vco_phase":
        return psd * np.abs(error_transfer(open_loop)) ** 2
    if spectrum.kind == "pump_current":
        if pump_amp is None or icp is None:
            raise ValueError("a pump noise current needs the pump's incremental current and its code")
        phase = pump_current_as_phase(psd, pump_amp, icp, spectrum.code, spectrum.duty)
        return phase * np.abs(input_transfer(open_loop, loop_model.ratio)) ** 2
    if spectrum.kind == "reference_phase":
        return psd * np.abs(input_transfer(open_loop, loop_model.ratio)) ** 2
    raise ValueError(f"unknown noise kind {spectrum.kind!r}")


def integrated_phase(freq_hz, psd, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
    """Integral of a one-sided phase PSD from low to high, rad^2, by the trapezoid on the given grid."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq_hz[0] > low * (1 + 1e-9) or freq_hz[-1] < high * (1 - 1e-9):
        raise ValueError(f"spectrum runs {freq_hz[0]:.3g} to {freq_hz[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    inside = (freq_hz >= low) & (freq_hz <= high)
    grid = np.concatenate([[low], freq_hz[inside], [high]])
    values = np.interp(grid, freq_hz, psd)
    return float(np.trapezoid(values, grid))


def jitter_s(phase_rad2, carrier_hz):
    return math.sqrt(phase_rad2) / (2 * math.pi * carrier_hz)


def source_jitter_s(spectrum, loop_model, carrier_hz, pump_amp=None, icp=None):
    grid = jitter_grid()
    psd = output_phase_psd(spectrum, grid, loop_model, open_loop(grid, loop_model), pump_amp, icp)
    return jitter_s(integrated_phase(grid, psd), carrier_hz)


def sampled_phase_psd(phase_rad, sample_hz, segment):
    """One-sided Welch PSD of a phase sampled once a reference cycle, linear trend removed."""
    phase = np.asarray(phase_rad, dtype=float)
    if phase.size < 2 * segment:
        raise ValueError(f"{phase.size} samples are too few for Welch segments of {segment}")
    freq, psd = signal.welch(phase, fs=sample_hz, window="hann", nperseg=segment, detrend="linear",
                             return_onesided=True, scaling="density")
    return freq, psd


def sampled_jitter_s(phase_rad, sample_hz, carrier_hz, segment):
    freq, psd = sampled_phase_psd(phase_rad, sample_hz, segment)
    if freq[1] > JITTER_LOW_HZ:
        raise ValueError(f"Welch bins of {freq[1]:.0f} Hz do not resolve {JITTER_LOW_HZ:.0f} Hz")
    return jitter_s(integrated_phase(freq, psd), carrier_hz)
