"""Parameter set of one corner, as the block benches measure it."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DEFAULT_RESET_S = 450e-12
LEAST_TUNING_POINTS = 5
NOISE_POINT_NAMES = ("400", "800")

# every noise point carries these sources, each of one kind
SOURCE_KINDS = {
    "v2i": "vctrl",
    "filter": "vctrl",
    "pump": "pump_current",
    "ring": "vco_phase",
    "reference": "reference_phase",
}
SPECTRUM_LOW_HZ = 1e3
SPECTRUM_HIGH_HZ = 100e6


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Window:
    vref_lo_v: float
    vref_hi_v: float


@dataclass(frozen=True)
class Filter:
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float


@dataclass(frozen=True)
class Pump:
    unit_amp: float
    code: int
    lags_s: np.ndarray
    charges_c: np.ndarray
    reset_s: float


@dataclass(frozen=True)
class Divider:
    delay_s: float


@dataclass(frozen=True)
class Band:
    code: int
    vctrl_v: np.ndarray
    freq_hz: np.ndarray


@dataclass(frozen=True)
class Spectrum:
    kind: str
    freq_hz: np.ndarray
    psd: np.ndarray
    code: int = None
    duty: float = None


@dataclass(frozen=True)
class NoisePoint:
    name: str
    band: int
    vctrl_v: float
    freq_hz: float
    sources: dict


@dataclass(frozen=True)
class Parameters:
    corner: str
    temperature_c: float
    vdd: float
    reference_hz: float
    window: Window
    filter: Filter
    pump: Pump
    divider: Divider
    bands: tuple
    noise_points: dict

    def band(self, code):
        for band in self.bands:
            if band.code == code:
                return band
        raise ParameterError(f"bands: no band with code {code}")


# field checks

def _mapping(value, name, required, optional=()):
    if not isinstance(value, dict):
        raise ParameterError(f"{name}: expected a mapping, got {type(value).__name__}")
    missing = [key for key in required if key not in value]
    if missing:
        raise ParameterError(f"{name}.{missing[0]}: missing")
    unknown = sorted(set(value) - set(required) - set(optional))
    if unknown:
        raise ParameterError(f"{name}.{unknown[0]}: unknown field")
    return value


def _number(value, name, sign=None):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError(f"{name}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name}: {value} is not finite")
    if sign == "positive" and not value > 0:
        raise ParameterError(f"{name}: {value} must be positive")
    if sign == "nonnegative" and not value >= 0:
        raise ParameterError(f"{name}: {value} must not be negative")
    return value


def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ParameterError(f"{name}: expected an integer, got {value!r}")
    if not low <= value <= high:
        raise ParameterError(f"{name}: {value} is outside {low} to {high}")
    return int(value)


def _text(value, name):
    if not isinstance(value, str) or not value:
        raise ParameterError(f"{name}: expected a name, got {value!r}")
    return value


def _array(value, name, least=2, rising=False, positive=False):
    if not isinstance(value, (list, tuple, np.ndarray)):
        raise ParameterError(f"{name}: expected a list, got {type(value).__name__}")
    values = [_number(item, f"{name}[{index}]") for index, item in enumerate(value)]
    array = np.array(values, dtype=float)
    if array.size < least:
        raise ParameterError(f"{name}: {array.size} points, at least {least} needed")
    if rising and not np.all(np.diff(array) > 0):
        raise ParameterError(f"{name}: values must rise")
    if positive and not np.all(array > 0):
        raise ParameterError(f"{name}: values must be positive")
    return array


def _same_length(first, second, name):
    if first.size != second.size:
        raise ParameterError(f"{name}: {second.size} values against {first.size}")


# sections

def _window(value):
    value = _mapping(value, "window", ("vref_lo_v", "vref_hi_v"))
    low = _number(value["vref_lo_v"], "window.vref_lo_v", "positive")
    high = _number(value["vref_hi_v"], "window.vref_hi_v", "positive")
    if not high > low:
        raise ParameterError(f"window.vref_hi_v: {high} V is not above vref_lo_v {low} V")
    return Window(low, high)


def _filter(value):
    names = ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")
    value = _mapping(value, "filter", names)
    return Filter(*(_number(value[key], f"filter.{key}", "positive") for key in names))


def _pump(value):
    value = _mapping(value, "pump", ("unit_amp", "code", "lags_s", "charges_c"), ("reset_s",))
    lags = _array(value["lags_s"], "pump.lags_s", least=5, rising=True)
    charges = _array(value["charges_c"], "pump.charges_c", least=5)
    _same_length(lags, charges, "pump.charges_c")
    reset = _number(value.get("reset_s", DEFAULT_RESET_S), "pump.reset_s", "positive")
    return Pump(_number(value["unit_amp"], "pump.unit_amp", "positive"),
                _integer(value["code"], "pump.code", 1, 63), lags, charges, reset)


def _divider(value):
    value = _mapping(value, "divider", ("delay_s",))
    return Divider(_number(value["delay_s"], "divider.delay_s", "nonnegative"))


def _bands(value, window):
    if not isinstance(value, (list, tuple)) or not value:
        raise ParameterError("bands: expected a list of at least one band")
    bands = []
    for index, entry in enumerate(value):
        name = f"bands[{index}]"
        entry = _mapping(entry, name, ("code", "vctrl_v", "freq_hz"))
        code = _integer(entry["code"], f"{name}.code", 1, 63)
        vctrl = _array(entry["vctrl_v"], f"{name}.vctrl_v", least=LEAST_TUNING_POINTS, rising=True)
        freq = _array(entry["freq_hz"], f"{name}.freq_hz", least=LEAST_TUNING_POINTS, rising=True, positive=True)
        _same_length(vctrl, freq, f"{name}.freq_hz")
        if vctrl[0] > window.vref_lo_v or vctrl[-1] < window.vref_hi_v:
            raise ParameterError(f"{name}.vctrl_v: {vctrl[0]:.3f} to {vctrl[-1]:.3f} V does not cover the window")
        inside = np.count_nonzero((vctrl >= window.vref_lo_v) & (vctrl <= window.vref_hi_v))
        if inside < 2:
            raise ParameterError(f"{name}.vctrl_v: only {inside} points inside the window")
        if bands and code <= bands[-1].code:
            raise ParameterError(f"{name}.code: {code} does not rise from {bands[-1].code}")
        bands.append(Band(code, vctrl, freq))
    return tuple(bands)


def _spectrum(value, name, kind):
    extra = ("code", "duty") if kind == "pump_current" else ()
    value = _mapping(value, name, ("kind", "freq_hz", "psd") + extra)
    if value["kind"] != kind:
        raise ParameterError(f"{name}.kind: {value['kind']!r}, expected {kind!r}")
    freq = _array(value["freq_hz"], f"{name}.freq_hz", rising=True, positive=True)
    psd = _array(value["psd"], f"{name}.psd", positive=True)
    _same_length(freq, psd, f"{name}.psd")
    if freq[0] > SPECTRUM_LOW_HZ * (1 + 1e-9) or freq[-1] < SPECTRUM_HIGH_HZ * (1 - 1e-9):
        raise ParameterError(f"{name}.freq_hz: {freq[0]:.3g} to {freq[-1]:.3g} Hz does not cover "
                             f"{SPECTRUM_LOW_HZ:.0e} to {SPECTRUM_HIGH_HZ:.0e} Hz")
    if kind != "pump_current":
        return Spectrum(kind, freq, psd)
    duty = _number(value["duty"], f"{name}.duty", "positive")
    if duty > 1:
        raise ParameterError(f"{name}.duty: {duty} is above 1")
    return Spectrum(kind, freq, psd, _integer(value["code"], f"{name}.code", 1, 63), duty)


def _noise_points(value, bands, required=True):
    if not isinstance(value, (list, tuple)):
        raise ParameterError("noise_points: expected a list")
    if not value and not required:
        return {}
    points = {}
    codes = {band.code for band in bands}
    for index, entry in enumerate(value):
        name = f"noise_points[{index}]"
        entry = _mapping(entry, name, ("name", "band", "vctrl_v", "freq_hz", "sources"))
        label = _text(entry["name"], f"{name}.name")
        if label not in NOISE_POINT_NAMES:
            raise ParameterError(f"{name}.name: {label!r} is not one of {NOISE_POINT_NAMES}")
        if label in points:
            raise ParameterError(f"{name}.name: {label!r} given twice")
        band = _integer(entry["band"], f"{name}.band", 1, 63)
        if band not in codes:
            raise ParameterError(f"{name}.band: code {band} is not among the bands")
        sources = _mapping(entry["sources"], f"{name}.sources", tuple(SOURCE_KINDS))
        spectra = {source: _spectrum(sources[source], f"{name}.sources.{source}", kind)
                   for source, kind in SOURCE_KINDS.items()}
        points[label] = NoisePoint(label, band, _number(entry["vctrl_v"], f"{name}.vctrl_v", "positive"),
                                   _number(entry["freq_hz"], f"{name}.freq_hz", "positive"), spectra)
    for label in NOISE_POINT_NAMES:
        if label not in points:
            raise ParameterError(f"noise_points: point {label!r} missing")
    return points


FIELDS = ("corner", "temperature_c", "vdd", "reference_hz", "window", "filter", "pump", "divider",
          "bands", "noise_points")


def load(source, noise=True):
    """A Parameters from a dict, a JSON text's path, or a Parameters (returned as it is).

    With noise False the set may hold no noise points, for the time domain alone.
    """
    if isinstance(source, Parameters):
        return source
    if isinstance(source, (str, Path)):
        path = Path(source)
        try:
            source = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: {error}") from error
    value = _mapping(source, "parameters", FIELDS)
    window = _window(value["window"])
    bands = _bands(value["bands"], window)
    return Parameters(
        corner=_text(value["corner"], "corner"),
        temperature_c=_number(value["temperature_c"], "temperature_c"),
        vdd=_number(value["vdd"], "vdd", "positive"),
        reference_hz=_number(value["reference_hz"], "reference_hz", "positive"),
        window=window,
        filter=_filter(value["filter"]),
        pump=_pump(value["pump"]),
        divider=_divider(value["divider"]),
        bands=bands,
        noise_points=_noise_points(value["noise_points"], bands, noise),
    )
