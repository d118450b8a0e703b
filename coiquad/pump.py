"""The charge pump behind the pfd: charge per cycle against lag, gain around the lock offset, output noise."""

import os
from pathlib import Path

import numpy as np

from coiquad import ngspice

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PERIOD = 20e-9
FIRST_EDGE = 5e-9
EDGE = 200e-12
SETTLE_CYCLES = 2
LAGS = tuple(step * 200e-12 for step in range(-4, 4))
SPAN = 300e-12

# charge curve over two VCO periods at 400 MHz either side, 125 ps apart near zero
CURVE_LAGS = tuple(step * 1e-9 for step in (-5, -3, -2, -1, -0.5, -0.25, -0.125, 0, 0.125, 0.25, 0.5, 1, 2, 3, 5))
CURVE_SETTLE_CYCLES = 1
CURVE_FIRST_EDGE = 10e-9
CURVE_BEFORE = 6e-9
CURVE_QUIET = 8e-9
CURVE_MAX_STEP = 20e-12
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 100e6


def balance(lags, charges, unit_amp, code, span=SPAN):
    """Lock offset and incremental gain from the net charge per reference cycle against the fb lag.

    The offset is the lag where the charge crosses zero, by linear interpolation between the
    points either side. The gain is the slope between the charges interpolated at `span` before
    and after the offset, over the DC unit current times the code.
    """
    lags = np.asarray(lags, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if lags.ndim != 1 or lags.shape != charges.shape or lags.size < 3:
        raise ValueError("lags and charges must be two equal lists of at least three points")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(charges))):
        raise ValueError("a lag or a charge is not a number")
    if not np.all(np.diff(lags) > 0):
        raise ValueError("lags must rise")
    if not (np.isfinite(unit_amp) and unit_amp > 0 and code >= 1):
        raise ValueError(f"unit current {unit_amp} A at code {code} is not a pump current")

    rising = np.nonzero((charges[:-1] < 0) & (charges[1:] >= 0))[0]
    falling = np.nonzero((charges[:-1] > 0) & (charges[1:] <= 0))[0]
    if falling.size:
        raise ValueError("net charge falls as fb gets later, so UP and DN are swapped")
    if rising.size != 1:
        raise ValueError(f"net charge crosses zero {rising.size} times over the lags")
    low = rising[0]
    offset = lags[low] - charges[low] * (lags[low + 1] - lags[low]) / (charges[low + 1] - charges[low])
    if offset - span < lags[0] or offset + span > lags[-1]:
        raise ValueError(f"offset {offset * 1e12:.0f} ps leaves no {span * 1e12:.0f} ps either side in the lags")

    slope = (np.interp(offset + span, lags, charges) - np.interp(offset - span, lags, charges)) / (2 * span)
    if slope <= 0:
        raise ValueError("net charge does not rise through the offset")
    return {"gain": slope / (unit_amp * code), "unit_amp": unit_amp, "offset_s": offset}


def fb_source(lags, vdd, first_edge=FIRST_EDGE, settle=SETTLE_CYCLES):
    """PWL of the fb clock: `settle` cycles at the first lag, then one cycle at each lag."""
    steps = [lags[0]] * settle + list(lags)
    points = ["0 0"]
    for cycle, lag in enumerate(steps):
        rise = first_edge + cycle * PERIOD + lag
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall - EDGE:.6e} {vdd}", f"{fall:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def charge_windows(lags):
    """Start and end of each measured reference cycle, from 3 ns before its ref edge."""
    starts = [FIRST_EDGE + (SETTLE_CYCLES + index) * PERIOD - 3e-9 for index in range(len(lags))]
    return [(start, start + PERIOD) for start in starts]


def _preamble(header, netlist):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    return f".include {header}\n.include {kit}\n.include {netlist}\n"


def _codes(code):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(6))


def unit_deck(header, netlist, vdd):
    return f"""* pump unit current at code 1
{_preamble(header, netlist)}
Vdd vdd 0 {vdd}
xbias vdd 0 vref_lo vref_hi nbias pcp ncp bias
xcp vdd 0 0 vdd vdd vdd 0 0 0 0 0 pcp ncp out vdd 0 cp
Vout out 0 {17 / 36 * vdd:.4f}
.control
set num_threads=1
op
let unit_up = i(Vout)
print unit_up
quit 0
.endc
.end
"""


def sweep_deck(header, netlist, vdd, code, lags):
    windows = charge_windows(lags)
    stop = windows[-1][1] + 1e-9
    measures = "\n".join(f"meas tran charge{index} integ i(Vmeter) from={start:.4e} to={end:.4e}"
                         for index, (start, end) in enumerate(windows))
    clears = " ".join(f"v(xpfd.xflop_{side}.a_1108_47#)=0 v(xpfd.xflop_{side}.a_1283_21#)={vdd}" for side in ("up", "dn"))
    return f"""* pump charge per reference cycle against the fb lag, code {code}
{_preamble(header, netlist)}
Vdd vdd 0 {vdd}

* clocks through 50 ohm with 200 ps edges
Vref ref_source 0 pulse(0 {vdd} {FIRST_EDGE:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
Rref ref_source ref 50
Vfb fb_source 0 {fb_source(lags, vdd)}
Rfb fb_source fb 50

* pump behind its own pfd and bias, out held mid-window
xbias vdd 0 vref_lo vref_hi nbias pcp ncp bias
xpfd ref fb vdd up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vdd {_codes(code)} pcp ncp out vdd 0 cp
Vmeter out hold 0
Vhold hold 0 {out_v:.4f}
.ic {clears}

.control
set num_threads=1
tran 20p {stop:.4e}
{measures}
quit 0
.endc
.end
"""


def _inputs(header, netlist, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise ngspice.SimulationError(f"no file {path}")
    return header, netlist, workdir


def unit_current(header, netlist, workdir, vdd):
    """DC current of one UP unit, from the unit deck."""
    unit = workdir / "pump_unit.sp"
    unit.write_text(unit_deck(header, netlist, vdd))
    return ngspice.measures(ngspice.run(unit, cwd=workdir), ["unit_up"])["unit_up"]


def incremental_gain(header, netlist, workdir, vdd, code=32, lags=LAGS, span=SPAN):
    """Run the unit and sweep decks in workdir and return gain, unit_amp and offset_s."""
    header, netlist, workdir = _inputs(header, netlist, workdir)
    unit_amp = unit_current(header, netlist, workdir, vdd)

    sweep = workdir / "pump_sweep.sp"
    sweep.write_text(sweep_deck(header, netlist, vdd, code, lags))
    names = [f"charge{index}" for index in range(len(lags))]
    values = ngspice.measures(ngspice.run(sweep, cwd=workdir), names)
    charges = [values[name] for name in names]

    result = balance(lags, charges, unit_amp, code, span)
    result["charges_c"] = charges
    return result


def _curve(lags, charges):
    lags = np.asarray(lags, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if lags.ndim != 1 or lags.shape != charges.shape or lags.size < 3:
        raise ValueError("lags and charges must be two equal lists of at least three points")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(charges))):
        raise ValueError("a lag or a charge is not a number")
    if not np.all(np.diff(lags) > 0):
        raise ValueError("lags must rise")
    return lags, charges


def straight_line(lags, charges):
    """Least-squares slope (A) and the curve's largest departure from that line, as lag (s)."""
    lags, charges = _curve(lags, charges)
    slope, intercept = np.polyfit(lags, charges, 1)
    if slope <= 0:
        raise ValueError("net charge does not rise with the lag, so UP and DN are swapped or dead")
    departure = charges - (slope * lags + intercept)
    return {"slope": slope, "nonlinearity_s": float(np.max(np.abs(departure)) / slope)}


def side_slopes(lags, charges):
    """Least-squares slopes of the DN side (lag <= 0) and the UP side (lag >= 0), in A."""
    lags, charges = _curve(lags, charges)
    slopes = {}
    for side, chosen in (("dn", lags <= 0), ("up", lags >= 0)):
        if np.count_nonzero(chosen) < 3:
            raise ValueError(f"fewer than three lags on the {side} side of zero")
        slopes[side] = float(np.polyfit(lags[chosen], charges[chosen], 1)[0])
        if slopes[side] <= 0:
            raise ValueError(f"net charge falls with the lag on the {side} side")
    return slopes


def curve_windows(lags):
    """Charge and tail windows of each measured cycle; the tail is what flows once every pulse is over."""
    windows = []
    for index in range(len(lags)):
        edge = CURVE_FIRST_EDGE + (CURVE_SETTLE_CYCLES + index) * PERIOD
        windows.append((edge - CURVE_BEFORE, edge + PERIOD - CURVE_BEFORE, edge + CURVE_QUIET))
    return windows


def curve_deck(header, netlist, vdd, code, lags, out_v=None):
    out_v = 17 / 36 * vdd if out_v is None else out_v
    if not 0 < out_v < vdd:
        raise ValueError(f"out held at {out_v} V is outside the supply")
    if max(abs(lag) for lag in lags) > CURVE_BEFORE - 0.5e-9 or max(lags) + 1.5e-9 > CURVE_QUIET:
        raise ValueError("a lag leaves its pulse outside the cycle's window")
    windows = curve_windows(lags)
    stop = windows[-1][1] + 0.5e-9
    cycles = CURVE_SETTLE_CYCLES + len(lags)
    lines = []
    for index, (start, end, quiet) in enumerate(windows):
        lines.append(f"meas tran charge{index} integ i(Vmeter) from={start:.6e} to={end:.6e}")
        lines.append(f"meas tran tail{index} integ i(Vmeter) from={quiet:.6e} to={end:.6e}")
    # the shorter pulse is the reset pulse: UP at the earliest fb, DN at the latest
    lines.append(f"meas tran reset_up trig v(up) val={vdd / 2} rise={CURVE_SETTLE_CYCLES + 1} "
                 f"targ v(up) val={vdd / 2} fall={CURVE_SETTLE_CYCLES + 1}")
    lines.append(f"meas tran reset_dn trig v(dn) val={vdd / 2} rise={cycles} targ v(dn) val={vdd / 2} fall={cycles}")
    lines.append(f"meas tran pump_current avg i(Vpump) from={windows[0][0]:.6e} to={windows[-1][1]:.6e}")
    clears = " ".join(f"v(xpfd.xflop_{side}.a_1108_47#)=0 v(xpfd.xflop_{side}.a_1283_21#)={vdd}" for side in ("up", "dn"))
    vref = fb_source([0.0] * len(lags), vdd, CURVE_FIRST_EDGE - EDGE / 2, CURVE_SETTLE_CYCLES)
    return f"""* pump charge per reference cycle over the modulator's swing, code {code}
{_preamble(header, netlist)}
Vbias vdd_bias 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vpump vdd_pump 0 {vdd}

* clocks through 50 ohm with 200 ps edges
Vref ref_source 0 {vref}
Rref ref_source ref 50
Vfb fb_source 0 {fb_source(lags, vdd, CURVE_FIRST_EDGE - EDGE / 2, CURVE_SETTLE_CYCLES)}
Rfb fb_source fb 50

* pump behind its own pfd and bias, out held mid-window
xbias vdd_bias 0 vref_lo vref_hi nbias pcp ncp bias
xpfd ref fb vdd_logic up upb dn dnb vdd_logic 0 pfd
xcp up upb dn dnb vdd_logic {_codes(code).replace("vdd", "vdd_logic")} pcp ncp out vdd_pump 0 cp
Vmeter out hold 0
Vhold hold 0 {out_v:.4f}
.ic {clears}
* At the default truncation error the charge per cycle scattered by about 0.3 fC at ff.
.options trtol=1 klu

.control
set num_threads=1
tran 20p {stop:.4e} 0 {CURVE_MAX_STEP:.4e}
{chr(10).join(lines)}
quit 0
.endc
.end
"""


def charge_curve(header, netlist, workdir, vdd, code=32, lags=CURVE_LAGS, span=SPAN, out_v=None):
    """One transient of the pump behind its pfd and bias over the modulator's swing of fb lag.

    out is held mid-window (17/36 of vdd) unless out_v is given.
    """
    header, netlist, workdir = _inputs(header, netlist, workdir)
    unit_amp = unit_current(header, netlist, workdir, vdd)

    deck = workdir / "pump_curve.sp"
    deck.write_text(curve_deck(header, netlist, vdd, code, lags, out_v))
    names = [f"{kind}{index}" for index in range(len(lags)) for kind in ("charge", "tail")]
    values = ngspice.measures(ngspice.run(deck, cwd=workdir), names + ["reset_up", "reset_dn", "pump_current"])
    return curve_figures(lags, [values[f"charge{index}"] for index in range(len(lags))],
                         [values[f"tail{index}"] for index in range(len(lags))],
                         (values["reset_up"], values["reset_dn"]), unit_amp, code,
                         -values["pump_current"], span)


def curve_figures(lags, charges, tails, resets, unit_amp, code, supply_amp=None, span=SPAN):
    """Figures of a measured charge curve; the tail is the largest charge left flowing after the pulses."""
    lags, charges = _curve(lags, charges)
    tails = np.asarray(tails, dtype=float)
    if tails.shape != charges.shape or not np.all(np.isfinite(tails)):
        raise ValueError("one tail charge a lag is needed")
    resets = np.asarray(resets, dtype=float)
    if resets.size < 1 or not np.all(np.isfinite(resets)) or np.any(resets <= 0) or np.any(resets > PERIOD / 4):
        raise ValueError(f"reset pulse {resets} s is not a pfd reset pulse")
    result = balance(lags, charges, unit_amp, code, span)
    fit = straight_line(lags, charges)
    slopes = side_slopes(lags, charges)
    result.update({
        "code": code,
        "lags_s": [float(lag) for lag in lags],
        "charges_c": [float(charge) for charge in charges],
        "tail_c": float(tails[np.argmax(np.abs(tails))]),
        "reset_s": float(np.mean(resets)),
        "nonlinearity_ps": fit["nonlinearity_s"] * 1e12,
        "slope_a": fit["slope"],
        "slope_up_a": slopes["up"],
        "slope_dn_a": slopes["dn"],
    })
    if supply_amp is not None:
        result["supply_a"] = float(supply_amp)
    return result


def duty(curve, mean_abs_lag=0.0):
    """Share of the reference period in which the sources' noise reaches the filter at lock.

    Both sources conduct into the filter during the reset pulse, one of them for a further |lag|
    each cycle, and the tail stands for the time at full current that carries the same charge.
    Counting the lag at both sources' noise overstates that part by up to two, which we accept.
    The lag is the mean |lag| about the lock offset over the modulator's sequence (0 without it).
    """
    for key in ("reset_s", "offset_s", "tail_c", "unit_amp", "code"):
        if key not in curve or not np.isfinite(curve[key]):
            raise ValueError(f"charge curve has no {key}")
    if not (np.isfinite(mean_abs_lag) and mean_abs_lag >= 0):
        raise ValueError(f"mean |lag| {mean_abs_lag} s is not a lag")
    full = curve["unit_amp"] * curve["code"]
    if not full > 0 or not curve["reset_s"] > 0:
        raise ValueError("charge curve has no pump current or no reset pulse")
    time = curve["reset_s"] + abs(curve["offset_s"]) + mean_abs_lag + abs(curve["tail_c"]) / full
    return min(1.0, time / PERIOD)


def modulator_lags(nint, frac, carrier_hz, cycles=20000, dither=True, skip=1000):
    """fb lag each reference cycle about its mean, from the bit-true modulator's ratios.

    A cycle divided by more than the mean ratio ends one VCO period per unit later, so the lag is
    the running sum of the ratio's excess over the mean, in VCO periods.
    """
    from coiquad import mash

    if not (np.isfinite(carrier_hz) and carrier_hz > 0):
        raise ValueError(f"carrier {carrier_hz} Hz is not a frequency")
    if not (isinstance(cycles, int) and isinstance(skip, int) and 0 <= skip < cycles):
        raise ValueError("cycles must exceed the cycles skipped")
    ratios = nint + mash.outputs(frac, cycles, dither)[skip:]
    lags = np.cumsum(ratios - (nint + frac / mash.MODULUS)) / carrier_hz
    return lags - lags.mean()


def noise_deck(header, netlist, vdd, code, out_v):
    return f"""* pump output noise current with UP and DN both on, code {code}
{_preamble(header, netlist)}
Vdd vdd 0 {vdd}
xbias vdd 0 vref_lo vref_hi nbias pcp ncp bias
xcp vdd 0 vdd 0 vdd {_codes(code)} pcp ncp out vdd 0 cp
Vmeter out 0 dc {out_v:.4f} ac 0
Hout current 0 Vmeter 1
Vinput input 0 dc 0 ac 1
Rinput input 0 1k
.control
set num_threads=1
op
let out_amp = i(Vmeter)
print out_amp
noise v(current) Vinput dec 10 {NOISE_START_HZ:.4e} {NOISE_STOP_HZ:.4e}
setplot noise1
wrdata pump_noise.txt onoise_spectrum
quit 0
.endc
.end
"""


def noise_spectrum(path):
    """Frequency and output noise PSD (A^2/Hz) from the noise deck's table."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"no noise table {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ngspice.SimulationError(f"{path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise ngspice.SimulationError(f"{path} holds no noise spectrum")
    freq, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(freq) > 0) and np.all(density > 0)):
        raise ngspice.SimulationError(f"{path}: a frequency or a density is not usable")
    if freq[0] > NOISE_START_HZ * 1.001 or freq[-1] < NOISE_STOP_HZ * 0.999:
        raise ngspice.SimulationError(f"{path} covers {freq[0]:.3g} to {freq[-1]:.3g} Hz only")
    return freq, density ** 2


def noise_current(header, netlist, workdir, vdd, code, out_v, curve=None, mean_abs_lag=0.0):
    """Output noise current of the pump with its sources connected, and the duty it reaches the filter.

    The duty comes from a charge curve (`charge_curve`'s result), which is run here when none is given.
    """
    if not (np.isfinite(out_v) and 0 < out_v < vdd):
        raise ValueError(f"out held at {out_v} V is outside the supply")
    if not (isinstance(code, (int, np.integer)) and 1 <= code <= 63):
        raise ValueError(f"code {code} is not a pump code")
    header, netlist, workdir = _inputs(header, netlist, workdir)

    deck = workdir / "pump_noise.sp"
    deck.write_text(noise_deck(header, netlist, vdd, code, out_v))
    table = workdir / "pump_noise.txt"
    table.unlink(missing_ok=True)
    ngspice.run(deck, cwd=workdir)
    freq, psd = noise_spectrum(table)
    if curve is None:
        curve = charge_curve(header, netlist, workdir, vdd, code)
    return {"kind": "pump_current", "freq_hz": freq.tolist(), "psd": psd.tolist(), "code": int(code),
            "duty": duty(curve, mean_abs_lag)}


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Print the pump's gain and lock offset, or its charge curve, at one corner.")
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("workdir")
    parser.add_argument("vdd", type=float)
    parser.add_argument("--code", type=int, default=32)
    parser.add_argument("--curve", action="store_true", help="the charge curve over the modulator's swing")
    args = parser.parse_args(argv)
    measure = charge_curve if args.curve else incremental_gain
    try:
        result = measure(args.header, args.netlist, args.workdir, args.vdd, args.code)
    except (ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"FAIL: {error}")
    print(f"pump_gain = {result['gain']:.4f}")
    print(f"pump_unit_ua = {result['unit_amp'] * 1e6:.4f}")
    print(f"pump_offset_ps = {result['offset_s'] * 1e12:.1f}")
    if args.curve:
        full = result["unit_amp"] * args.code
        print(f"nonlinearity_ps = {result['nonlinearity_ps']:.1f}")
        print(f"slope_dn = {result['slope_dn_a'] / full:.4f}")
        print(f"slope_up = {result['slope_up_a'] / full:.4f}")
        print(f"tail_fc = {result['tail_c'] * 1e15:.3f}")
        print(f"reset_ps = {result['reset_s'] * 1e12:.0f}")
        print(f"pump_supply_ua = {result['supply_a'] * 1e6:.2f}")
    lags = result.get("lags_s", LAGS)
    for lag, charge in zip(lags, result["charges_c"]):
        print(f"  lag {lag * 1e12:6.0f} ps  charge {charge * 1e15:8.3f} fC")


if __name__ == "__main__":
    main()
