"""Every figure of one corner from its parameter set, and the phase noise by source."""

import math
import time

import numpy as np

from coiquad import bands as band_rule
from coiquad import control, mash
from model import loop, moves, noise, params as model_params, pump as pump_curve, transient, trim
from model.tuning import Tuning

POINT_WORDS = {"400": (8, 104858), "800": (15, 943718)}
CARRIER_TOLERANCE = 0.01

# time-domain noise runs: a settling lead-in, then 2^15 cycles in 2^14-cycle Welch segments
NOISE_LEAD_CYCLES = 1024
NOISE_CYCLES = 1 << 15
WELCH_SEGMENT = 1 << 14

# settle steps: integer and long-period fractional words, each 10% up and back down
SETTLE_BOUND_PPM = 100
SETTLE_LEAD_CYCLES = 150
SETTLE_RUN_CYCLES = 500
SETTLE_WORDS = ((10, 0), (8, 157287), (13, 314573))


def tenth_up(word):
    nint, frac = word
    scaled = int(round(1.1 * (nint * mash.MODULUS + frac)))
    return scaled >> mash.FRAC_BITS, scaled & (mash.MODULUS - 1)


def settle_steps():
    """(from, to) word pairs: each word up by 10% and the result back down by 1.1."""
    steps = []
    for word in SETTLE_WORDS:
        higher = tenth_up(word)
        steps += [(word, higher), (higher, word)]
    return steps


def ratio_of(word):
    return word[0] + word[1] / mash.MODULUS


# operating points

def window_band(tuning, window):
    return band_rule.Band(tuning.code, tuning.frequency(window.vref_lo_v), tuning.frequency(window.vref_hi_v))


class Operating:
    """One noise point: its word, band, trim and linear loop at its measured vctrl."""

    def __init__(self, params, point, constant=None):
        self.point = point
        self.word = POINT_WORDS[point.name]
        self.ratio = ratio_of(self.word)
        carrier = self.ratio * params.reference_hz
        if abs(point.freq_hz / carrier - 1) > CARRIER_TOLERANCE:
            raise ValueError(f"noise point {point.name}: carrier {point.freq_hz / 1e6:.2f} MHz is not "
                             f"N = {self.ratio:.6f} times the reference")
        tunings = [Tuning(band) for band in params.bands]
        chosen = tunings[band_rule.choose(carrier, [window_band(t, params.window) for t in tunings])]
        if chosen.code != point.band:
            raise ValueError(f"noise point {point.name}: the band rule picks band {chosen.code}, not {point.band}")
        self.tuning = chosen
        self.carrier_hz = carrier
        self.trim = trim.band_trim(chosen, params.window, params.reference_hz, self.word[0], constant)
        self.icp = self.trim.code
        self.pump_amp = pump_curve.incremental_amp(params.pump, self.icp)
        self.loop = loop.Loop(self.pump_amp / (2 * math.pi), chosen.kvco(point.vctrl_v), self.ratio, params.filter,
                              loop.loop_delay(params.reference_hz, params.divider.delay_s))


def linear_terms(params, operating):
    """Output phase PSD on the jitter grid and jitter in s of each linear source."""
    grid = noise.jitter_grid()
    gain = loop.open_loop(grid, operating.loop)
    terms = {}
    for name, spectrum in operating.point.sources.items():
        psd = noise.output_phase_psd(spectrum, grid, operating.loop, gain, operating.pump_amp, operating.icp)
        terms[name] = (psd, noise.jitter_s(noise.integrated_phase(grid, psd), operating.carrier_hz))
    return grid, terms


def locked_phase(params, operating, curve, cycles=NOISE_CYCLES, source="mash", dac_gain=None):
    """Output phase once a reference cycle in fractional lock, modulator and dither on, and the
    rms of the per-cycle average frequency in ppm."""
    start = transient.lock_start(params, operating.point.band, operating.ratio, operating.icp, curve)
    ratios = transient.RATIO_SOURCES[source](*operating.word, True)
    run = transient.simulate(params, operating.point.band, operating.icp, ratios, NOISE_LEAD_CYCLES + cycles, start,
                             curve, dac_gain=dac_gain)
    if run.slips:
        raise ValueError(f"noise point {operating.point.name}: {run.slips} cycle slips in lock")
    kept = slice(NOISE_LEAD_CYCLES, None)
    cycles = run.vco_cycles[kept] - operating.ratio * np.arange(run.vco_cycles.size)[kept]
    spread = (run.freq_hz[kept] / operating.carrier_hz - 1) * 1e6
    return 2 * math.pi * cycles, spread


def modulator_terms(params, operating):
    """Quantisation through the loop with a straight pump, and with the measured one."""
    results = {}
    for label, curve in (("modulator", "straight"), ("total", "measured")):
        phase, spread = locked_phase(params, operating, curve)
        freq, psd = noise.sampled_phase_psd(phase, params.reference_hz, WELCH_SEGMENT)
        if freq[1] > noise.JITTER_LOW_HZ:
            raise ValueError(f"Welch bins of {freq[1]:.0f} Hz do not resolve {noise.JITTER_LOW_HZ:.0f} Hz")
        results[label] = {"freq_hz": freq, "psd": psd, "ppm_rms": float(np.std(spread)),
                          "ppm_peak": float(np.max(np.abs(spread))),
                          "jitter_s": noise.jitter_s(noise.integrated_phase(freq, psd), operating.carrier_hz)}
    total, alone = results["total"]["jitter_s"], results["modulator"]["jitter_s"]
    results["folding_s"] = math.sqrt(max(total**2 - alone**2, 0.0))
    return results


def analyse_point(params, point):
    operating = Operating(params, point)
    grid, linear = linear_terms(params, operating)
    modulated = modulator_terms(params, operating)
    return {"operating": operating, "grid": grid, "linear": linear, "modulated": modulated}


def point_figures(name, analysis):
    """Jitter terms of one point in ps; the point's total leaves the assumed reference out."""
    linear, modulated = analysis["linear"], analysis["modulated"]
    terms = {
        "modulator": modulated["modulator"]["jitter_s"],
        "folding": modulated["folding_s"],
        "v2i": linear["v2i"][1],
        "filter": linear["filter"][1],
        "pump": linear["pump"][1],
        "ring": linear["ring"][1],
    }
    total = math.sqrt(modulated["total"]["jitter_s"] ** 2
                      + sum(terms[key] ** 2 for key in ("v2i", "filter", "pump", "ring")))
    figures = {f"jitter_{name}_{key}_ps": value * 1e12 for key, value in terms.items()}
    figures[f"jitter_{name}_ps"] = total * 1e12
    figures[f"jitter_{name}_reference_ps"] = linear["reference"][1] * 1e12
    figures[f"icp_code_{name}"] = float(analysis["operating"].icp)
    figures[f"lock_ppm_rms_{name}"] = modulated["total"]["ppm_rms"]
    figures[f"lock_ppm_peak_{name}"] = modulated["total"]["ppm_peak"]
    return figures


def worst(figures, names, key):
    """The largest figure over the points, and the point that gave it."""
    values = [(figures[key.format(name)], name) for name in names]
    return max(values)


# settling

def word_of(pair):
    return control.word(*pair)


def settle_cases(params, slowest):
    """(band, from word, to word): the recorded steps in every band whose window holds both ends,
    and 10% up and down from the case of the lowest crossover (slowest, from loop.pm_min) where
    its band holds the target."""
    cases = []
    for band in params.bands:
        tuning = Tuning(band)
        low, high = tuning.frequency(params.window.vref_lo_v), tuning.frequency(params.window.vref_hi_v)
        for first, second in settle_steps():
            ends = [ratio_of(word) * params.reference_hz for word in (first, second)]
            if all(low < end < high for end in ends):
                cases.append((band.code, word_of(first), word_of(second)))
    if not cases:
        raise ValueError("no band holds both ends of any settle step")

    tuning = Tuning(params.band(slowest["band"]))
    counts = trim.band_counts(tuning, params.window, params.reference_hz)
    lowest, highest = moves.held_words(counts, tuning.frequency(params.window.vref_lo_v),
                                       tuning.frequency(params.window.vref_hi_v), params.reference_hz)
    first = min(max(round(slowest["ratio"] * control.WORD_ONE), lowest), highest)
    slow_cases = [(slowest["band"], first, second) for second in (moves.tenth_up(first), moves.tenth_down(first))
                  if lowest <= second <= highest]
    if not slow_cases:
        raise ValueError(f"band {slowest['band']} holds no 10% move from ratio {slowest['ratio']:.4f}")
    return cases, slow_cases


def settle_run(params, band, first, second, source="mash", dac_gain=None, constant=None):
    """One move from lock at the first word, slewed and with the code rewritten as the logic does
    it, counted from the register write."""
    tuning = Tuning(params.band(band))
    counts = trim.band_counts(tuning, params.window, params.reference_hz)
    icp = trim.icp_code(*counts, moves.nint_of(first), constant).code
    start = transient.lock_start(params, band, moves.ratio_of(first), icp)
    ratios = transient.RATIO_SOURCES[source](*moves.split(first), True)
    words, codes = moves.schedule(first, second, counts, SETTLE_LEAD_CYCLES, constant)
    run = transient.simulate(params, band, icp, ratios, SETTLE_LEAD_CYCLES + SETTLE_RUN_CYCLES, start,
                             dac_gain=dac_gain, words=words, codes=codes)
    target = moves.ratio_of(second) * params.reference_hz
    settle, settled = transient.settle_time(run, SETTLE_LEAD_CYCLES, target, SETTLE_BOUND_PPM)
    return {"settle_s": settle, "settled": settled,
            "slips": transient.edge_slips(run, SETTLE_LEAD_CYCLES, 1 / params.reference_hz),
            "peak_phase_error_s": transient.peak_phase_error(run, SETTLE_LEAD_CYCLES), "icp": icp}


def settle_figures(params, source="mash", dac_gain=None, constant=None, slowest=None):
    """Worst settle over the moves and where it occurred, the moves' largest phase error and
    their slips, and the same two over the moves at the lowest crossover alone."""
    if slowest is None:
        slowest = loop.pm_min(params, constant)["slowest"]
    cases, slow_cases = settle_cases(params, slowest)
    results = []
    for band, first, second in cases + slow_cases:
        result = settle_run(params, band, first, second, source, dac_gain, constant)
        results.append((result["settle_s"], band, first, second, result))
    settle, band, first, second, _ = max(results, key=lambda entry: entry[0])
    slow = results[len(cases):]
    return {
        "settle_us": settle * 1e6,
        "band": float(band),
        "from_ratio": moves.ratio_of(first),
        "to_ratio": moves.ratio_of(second),
        "peak_phase_ns": max(entry[4]["peak_phase_error_s"] for entry in results) * 1e9,
        "slips": float(sum(entry[4]["slips"] for entry in results)),
        "slowest_peak_phase_ns": max(entry[4]["peak_phase_error_s"] for entry in slow) * 1e9,
        "slowest_slips": float(sum(entry[4]["slips"] for entry in slow)),
        "unsettled": float(sum(not entry[4]["settled"] for entry in results)),
        "steps": float(len(results)),
    }


# all figures of a corner

def evaluate(params, analyses=None):
    """Every figure of the corner as plain floats."""
    started = time.process_time()
    params = model_params.load(params)
    figures = {}

    margin = loop.pm_min(params)
    slowest = margin["slowest"]
    figures.update({
        "pm_min_deg": margin["pm_deg"], "pm_min_band": float(margin["band"]), "pm_min_nint": float(margin["nint"]),
        "pm_min_vctrl_v": margin["vctrl_v"], "fc_min_mhz": margin["fc_min_hz"] / 1e6,
        "fc_max_mhz": margin["fc_max_hz"] / 1e6, "fc_min_band": float(slowest["band"]),
        "fc_min_ratio": slowest["ratio"], "fc_min_nint": float(slowest["nint"]),
        "fc_min_vctrl_v": slowest["vctrl_v"], "margin_cases": float(margin["cases"]),
        "trim_clamps": float(margin["trim_clamps"]),
    })

    analyses = analyses if analyses is not None else {}
    for name in model_params.NOISE_POINT_NAMES:
        if name not in analyses:
            analyses[name] = analyse_point(params, params.noise_points[name])
        figures.update(point_figures(name, analyses[name]))
    names = model_params.NOISE_POINT_NAMES
    figures["jitter_ps"], worst_name = worst(figures, names, "jitter_{}_ps")
    figures["jitter_worst_point"] = float(worst_name)
    figures["jitter_reference_ps"], _ = worst(figures, names, "jitter_{}_reference_ps")

    modulated = settle_figures(params, "mash", slowest=slowest)
    free = settle_figures(params, "average", slowest=slowest)
    figures.update({
        "settle_us": modulated["settle_us"],
        "settle_band": modulated["band"],
        "settle_from_ratio": modulated["from_ratio"],
        "settle_to_ratio": modulated["to_ratio"],
        "settle_unsettled_steps": modulated["unsettled"],
        "settle_steps": modulated["steps"],
        "settle_peak_phase_ns": modulated["peak_phase_ns"],
        "settle_slips": modulated["slips"],
        "settle_fc_min_peak_phase_ns": modulated["slowest_peak_phase_ns"],
        "settle_fc_min_slips": modulated["slowest_slips"],
        "settle_free_us": free["settle_us"],
        "settle_free_band": free["band"],
        "settle_free_from_ratio": free["from_ratio"],
        "settle_free_to_ratio": free["to_ratio"],
        "settle_free_peak_phase_ns": free["peak_phase_ns"],
        "settle_free_slips": free["slips"],
        "settle_free_fc_min_peak_phase_ns": free["slowest_peak_phase_ns"],
        "settle_free_fc_min_slips": free["slowest_slips"],
    })
    figures["model_cpu_s"] = time.process_time() - started
    return figures


# phase noise by source

SOURCE_LABELS = {
    "modulator": "modulator, straight pump",
    "total": "modulator with pump folding",
    "v2i": "v2i and bias",
    "filter": "filter resistors",
    "pump": "pump current",
    "ring": "ring",
    "reference": "reference (assumed)",
}


def log_bins(freq, psd, per_decade=20):
    """Mean PSD in log-spaced bins, for display only."""
    edges = np.logspace(math.log10(noise.JITTER_LOW_HZ), math.log10(noise.JITTER_HIGH_HZ),
                        int(per_decade * math.log10(noise.JITTER_HIGH_HZ / noise.JITTER_LOW_HZ)) + 1)
    index = np.digitize(freq, edges)
    centres, means = [], []
    for bin_index in range(1, edges.size):
        inside = index == bin_index
        if np.any(inside):
            centres.append(math.sqrt(edges[bin_index - 1] * edges[bin_index]))
            means.append(float(np.mean(psd[inside])))
    return np.array(centres), np.array(means)


def plot_phase_noise(params, path, analyses=None):
    """Output phase noise by source at the worst noise point, as a small PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = model_params.load(params)
    analyses = analyses if analyses is not None else {}
    for name in model_params.NOISE_POINT_NAMES:
        if name not in analyses:
            analyses[name] = analyse_point(params, params.noise_points[name])
    figures = {}
    for name in model_params.NOISE_POINT_NAMES:
        figures.update(point_figures(name, analyses[name]))
    _, name = worst(figures, model_params.NOISE_POINT_NAMES, "jitter_{}_ps")
    analysis = analyses[name]

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for label in ("modulator", "total"):
        spectrum = analysis["modulated"][label]
        freq, psd = log_bins(spectrum["freq_hz"], spectrum["psd"])
        axis.semilogx(freq, 10 * np.log10(psd / 2), linewidth=0.8, label=SOURCE_LABELS[label])
    for source, (psd, _) in analysis["linear"].items():
        axis.semilogx(analysis["grid"], 10 * np.log10(psd / 2), linewidth=0.8, label=SOURCE_LABELS[source],
                      linestyle="--" if source == "reference" else "-")
    carrier = analysis["operating"].carrier_hz
    axis.set_xlim(noise.JITTER_LOW_HZ, noise.JITTER_HIGH_HZ)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"coiquad {params.corner}: output phase noise by source at {carrier / 1e6:.1f} MHz\n"
                   "model estimate from simulated device noise", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return name
