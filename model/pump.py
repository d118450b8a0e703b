"""The pump's net charge per reference cycle against the fb lag."""

import bisect

import numpy as np

from coiquad import pump as pump_bench


class ChargeCurve:
    """Charge per cycle at icp_code `icp`, from the curve measured at the pump's own code.

    Between the points the charge is interpolated linearly, and beyond them it runs on with
    the end segments' slopes, so a slipping loop still sees a charge that grows with the lag.
    """

    def __init__(self, lags_s, charges_c, scale):
        self.lags = [float(x) for x in lags_s]
        self.charges = [float(q) * scale for q in charges_c]
        self.first_slope = (self.charges[1] - self.charges[0]) / (self.lags[1] - self.lags[0])
        self.last_slope = (self.charges[-1] - self.charges[-2]) / (self.lags[-1] - self.lags[-2])
        self.zero = self(0.0)
        # side currents: the chord from zero lag to each end
        self.up_amp = (self(self.lags[-1]) - self.zero) / self.lags[-1] if self.lags[-1] > 0 else self.last_slope
        self.dn_amp = (self.zero - self(self.lags[0])) / -self.lags[0] if self.lags[0] < 0 else self.first_slope

    def __call__(self, lag):
        if lag <= self.lags[0]:
            return self.charges[0] + self.first_slope * (lag - self.lags[0])
        if lag >= self.lags[-1]:
            return self.charges[-1] + self.last_slope * (lag - self.lags[-1])
        index = bisect.bisect_right(self.lags, lag) - 1
        share = (lag - self.lags[index]) / (self.lags[index + 1] - self.lags[index])
        return self.charges[index] + share * (self.charges[index + 1] - self.charges[index])


def scale(pump, icp):
    return icp / pump.code


def measured_curve(pump, icp):
    return ChargeCurve(pump.lags_s, pump.charges_c, scale(pump, icp))


def straight_curve(pump, icp):
    """Least-squares line through every measured point, the curve with its nonlinearity taken out."""
    slope, intercept = np.polyfit(pump.lags_s, pump.charges_c, 1)
    ends = np.array([pump.lags_s[0], pump.lags_s[-1]])
    return ChargeCurve(ends, slope * ends + intercept, scale(pump, icp))


def balance(pump):
    """Lock offset and incremental gain as the pump bench defines them."""
    try:
        return pump_bench.balance(pump.lags_s, pump.charges_c, pump.unit_amp, pump.code)
    except ValueError as error:
        raise ValueError(f"pump curve: {error}") from error


def incremental_amp(pump, icp):
    """Charge per second of lag around the lock offset at icp_code icp, in A."""
    return balance(pump)["gain"] * pump.unit_amp * icp
