"""A band's tuning curve f(vctrl), monotone between the measured points."""

import bisect

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq


class Tuning:
    """PCHIP through the band's points; straight lines with the end slopes beyond them.

    Evaluation is plain Python on the cubic's coefficients, because the time domain asks for
    a handful of values at a time and a scipy call costs more than the arithmetic.
    """

    def __init__(self, band):
        self.code = band.code
        self.volts = np.asarray(band.vctrl_v, dtype=float)
        self.freqs = np.asarray(band.freq_hz, dtype=float)
        self.curve = PchipInterpolator(self.volts, self.freqs, extrapolate=False)
        self.slope_curve = self.curve.derivative()
        self.knots = [float(v) for v in self.volts]
        self.coefficients = [tuple(float(c) for c in self.curve.c[:, piece])
                             for piece in range(self.volts.size - 1)]
        self.low_v, self.high_v = self.knots[0], self.knots[-1]
        self.low_hz, self.high_hz = float(self.freqs[0]), float(self.freqs[-1])
        self.low_slope = float(self.slope_curve(self.low_v))
        self.high_slope = float(self.slope_curve(self.high_v))

    def frequency(self, vctrl):
        if vctrl <= self.low_v:
            return self.low_hz + self.low_slope * (vctrl - self.low_v)
        if vctrl >= self.high_v:
            return self.high_hz + self.high_slope * (vctrl - self.high_v)
        piece = bisect.bisect_right(self.knots, vctrl) - 1
        a, b, c, d = self.coefficients[piece]
        x = vctrl - self.knots[piece]
        return ((a * x + b) * x + c) * x + d

    def kvco(self, vctrl):
        """Local slope df/dvctrl in Hz/V."""
        if vctrl <= self.low_v:
            return self.low_slope
        if vctrl >= self.high_v:
            return self.high_slope
        return float(self.slope_curve(vctrl))

    def vctrl_for(self, freq_hz):
        """vctrl where the band runs at freq_hz, inside the measured points."""
        if not self.low_hz < freq_hz < self.high_hz:
            raise ValueError(f"band {self.code} runs {self.low_hz / 1e6:.1f} to {self.high_hz / 1e6:.1f} MHz, "
                             f"not {freq_hz / 1e6:.1f} MHz")
        return brentq(lambda v: self.frequency(v) - freq_hz, self.low_v, self.high_v, xtol=1e-12)
