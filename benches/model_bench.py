#!/usr/bin/env python3
"""model bench: the blocks measured at one corner, then the phase-domain model on them."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from coiquad import bands, ngspice, pump, ring_noise, v2i_noise, vco_sweep  # noqa: E402
from coiquad.meter import Meter  # noqa: E402
import vco  # noqa: E402

REFERENCE_HZ = 50e6
FRAC_BITS = 20

# Operating points of the jitter row, dither on: near the two ends of the range, fractional.
NOISE_POINTS = {"400": (8, 104858), "800": (15, 943718)}

# tuning points of each chosen band, as shares of the window
TUNING_SHARES = (0.0, 0.25, 0.5, 0.75, 1.0)

# The pump's charge curve without its points at 2 and 3 ns either side. The curve is straight from 1 to
# 5 ns, where interpolation read within 0.03 fC of those points at tt and ff, and each point dropped
# is one reference cycle less in the deck.
CHARGE_LAGS = tuple(lag for lag in pump.CURVE_LAGS
                    if not any(abs(abs(lag) - dropped) < 1e-12 for dropped in (2e-9, 3e-9)))

NOISE_SWEEP = "dec 10 1k 100Meg"
FILTER_PROBE_HZ = 1e6

# The reference is not part of the IP. Its phase noise is an assumption, a 50 MHz crystal oscillator of
# ordinary grade, and its jitter term is printed apart from the row's figure.
REFERENCE_ASSUMED_DBC = ((1e3, -130.0), (1e4, -145.0), (1e5, -152.0), (1e6, -155.0), (1e8, -155.0))

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(RuntimeError):
    pass


def run(workdir, name, text):
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(text)
    return ngspice.run(deck, cwd=workdir)


# loop filter

def subcircuit(netlist_text, name):
    body = re.search(rf"^\.subckt\s+{name}\b([^\n]*)\n(.*?)^\.ends", netlist_text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError(f"the netlist holds no {name} subcircuit")
    ports = body.group(1).split()
    lines = []
    for line in body.group(2).splitlines():
        line = line.split("$")[0].strip()
        if line and not line.startswith("*"):
            lines.append(line)
    return ports, lines


FILTER_ROLES = {("resistor", ("in", "mid")): "r1_ohm", ("resistor", ("in", "vctrl")): "r3_ohm",
                ("capacitor", ("in",)): "c2_f", ("capacitor", ("mid",)): "c1_f",
                ("capacitor", ("vctrl",)): "c3_f"}


def filter_elements(netlist_text):
    """Each element of the lpf subcircuit as (role, line with its nodes as {0} {1} ...).

    Resistors are kit subcircuits of three terminals (the last the body on vss), capacitors kit MIM
    subcircuits of two or plain wire-load capacitors. A line of any other form fails, since the
    filter's values would then be wrong.
    """
    ports, lines = subcircuit(netlist_text, "lpf")
    if ports[:3] != ["in", "vctrl", "vss"]:
        raise BenchError(f"lpf ports {ports} are not in vctrl vss")
    elements = []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head.startswith("x") and "res_" in words[4].lower() and words[3].lower() == "vss":
            nodes, rest, kind = words[1:3], words[4:], "resistor"
        elif head.startswith("x") and "cap_mim" in words[3].lower() and words[2].lower() == "vss":
            nodes, rest, kind = words[1:2], words[3:], "capacitor"
        elif head.startswith("c") and len(words) == 4 and words[2].lower() == "vss":
            nodes, rest, kind = words[1:2], words[3:], "capacitor"
        else:
            raise BenchError(f"lpf line not understood: {line}")
        role = FILTER_ROLES.get((kind, tuple(sorted(node.lower() for node in nodes))))
        if role is None:
            raise BenchError(f"lpf {kind} on {nodes} has no place in the filter")
        elements.append((role, kind, words[0], rest))
    found = {role for role, *_ in elements}
    if found != set(FILTER_ROLES.values()):
        raise BenchError(f"the lpf has no {sorted(set(FILTER_ROLES.values()) - found)}")
    return elements


def filter_deck(header, netlist, elements, vctrl):
    lines = [f"* model: every loop filter element alone, resistors at {vctrl:.3f} V", f".include {header}",
             f".include {netlist}"]
    for index, (role, kind, name, rest) in enumerate(elements):
        if kind == "resistor":
            lines += [f"{name}_{index} ra{index} rb{index} 0 {' '.join(rest)}",
                      f"Vra{index} ra{index} 0 {vctrl + 0.005:.4f}", f"Vrb{index} rb{index} 0 {vctrl - 0.005:.4f}"]
        else:
            lines += [f"{name}_{index} c{index} 0 {' '.join(rest)}", f"Vc{index} c{index} 0 dc {vctrl:.4f} ac 1"]
    lines += [".control", "set num_threads=1", "op"]
    resistors = [index for index, element in enumerate(elements) if element[1] == "resistor"]
    capacitors = [index for index, element in enumerate(elements) if element[1] == "capacitor"]
    for index in resistors:
        lines += [f"let r{index} = 0.01 / i(vrb{index})", f"echo \"element_{index} = $&r{index}\""]
    lines += [f"ac lin 1 {FILTER_PROBE_HZ:g} {FILTER_PROBE_HZ:g}"]
    for index in capacitors:
        lines += [f"let c{index} = -imag(i(vc{index})) / (2 * pi * {FILTER_PROBE_HZ:g})",
                  f"echo \"element_{index} = $&c{index}\""]
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def filter_values(header, netlist, workdir, vctrl):
    """R1, C1, C2, R3 and C3 of the loop filter at this corner, each element simulated alone."""
    elements = filter_elements(Path(netlist).read_text(errors="replace"))
    log = run(workdir, "filter_values", filter_deck(header, netlist, elements, vctrl))
    values = ngspice.measures(log, [f"element_{index}" for index in range(len(elements))])
    totals = dict.fromkeys(FILTER_ROLES.values(), 0.0)
    for index, (role, kind, *_) in enumerate(elements):
        value = values[f"element_{index}"]
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"lpf element {index} ({role}) reads {value}")
        if kind == "resistor" and totals[role]:
            raise BenchError(f"the lpf has two resistors as {role}")
        totals[role] += value
    return totals


def filter_noise(header, netlist, workdir, vctrl):
    """The filter's own noise at vctrl with the pump open, V^2/Hz."""
    text = f"""* model: loop filter noise at vctrl with the pump open
.include {header}
.include {netlist}
* The pump is a current source, so the filter's input is driven by a current here. The shunt option
* gives its nodes a DC path, and the current is scaled once to set them at the lock point.
Iin 0 in dc 1e-12 ac 1
xlpf in vctrl 0 lpf
.control
set num_threads=1
option rshunt=1e12
op
let scaled = 1e-12 * {vctrl:.4f} / v(vctrl)
alter iin dc = $&scaled
op
let vctrl_op = v(vctrl)
echo "vctrl_op = $&vctrl_op"
noise v(vctrl) iin {NOISE_SWEEP}
setplot previous
set wr_singlescale
wrdata filter_noise.data onoise_spectrum
quit 0
.endc
.end
"""
    log = run(workdir, "filter_noise", text)
    where = ngspice.measures(log, ["vctrl_op"])["vctrl_op"]
    if abs(where - vctrl) > 0.1:
        raise BenchError(f"the filter noise deck sat at {where:.3f} V, not near {vctrl:.3f} V")
    table = np.loadtxt(Path(workdir) / "filter_noise.data", ndmin=2)
    if table.shape[0] < 20 or table.shape[1] != 2:
        raise BenchError("filter noise data is not a spectrum")
    return {"kind": "vctrl", "freq_hz": table[:, 0].tolist(), "psd": (table[:, 1] ** 2).tolist()}


# divider delay

def divider_delay(header, netlist, workdir, vdd, clock_hz=800e6):
    """Delay from the phase-0 tap's rising edge to fb_clk, through retime into the pfd's input."""
    period = 1 / clock_hz
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    text = f"""* model: retime clock to fb_clk, loaded by the pfd
.include {header}
.include {kit}
.include {netlist}
Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})
Rclk clk_source tap 50
Vd d_source 0 pulse(0 {vdd} {1e-9 + 2.5 * period:.4e} 100p 100p {4 * period:.4e} {8 * period:.4e})
Rd d_source d 50
xretime d tap fb vdd 0 retime
xpfd ref fb vdd up upb dn dnb vdd 0 pfd
Vref ref 0 0
Cw_fb fb 0 5f
.control
set num_threads=1
tran 5p {1e-9 + 12 * period:.4e}
let delay_s = -1
meas tran delay_s trig v(tap) val={vdd / 2} rise=4 targ v(fb) val={vdd / 2} rise=1
if delay_s <= 0
  echo FAIL: no fb_clk edge after the tap's
  quit 1
end
echo "divider_delay_s = $&delay_s"
quit 0
.endc
.end
"""
    delay = ngspice.measures(run(workdir, "divider_delay", text), ["divider_delay_s"])["divider_delay_s"]
    if not 0 < delay < period:
        raise BenchError(f"retime delay {delay:.3e} s is not within one clock period")
    return delay


# reference

def reference_spectrum():
    offsets = np.logspace(3, 8, 51)
    levels = np.interp(np.log10(offsets), [math.log10(f) for f, _ in REFERENCE_ASSUMED_DBC],
                       [level for _, level in REFERENCE_ASSUMED_DBC])
    return {"kind": "reference_phase", "freq_hz": offsets.tolist(), "psd": (2 * 10 ** (levels / 10)).tolist(),
            "assumed": True}


# oscillator

def tuning(oscillator, chosen, low, high):
    """Tuning points of every chosen band over the window."""
    volts = [low + share * (high - low) for share in TUNING_SHARES]
    pairs = [(band.code, v) for band in chosen for v in volts]
    found = oscillator(pairs)
    curves = []
    for index, band in enumerate(chosen):
        freqs = found[index * len(volts):(index + 1) * len(volts)]
        if any(b <= a for a, b in zip(freqs, freqs[1:])):
            raise BenchError(f"band {band.code} does not rise over the window: {freqs}")
        curves.append({"code": band.code, "vctrl_v": volts, "freq_hz": [float(f) for f in freqs]})
    return curves


def vctrl_at(curve, target):
    """vctrl of a band's tuning curve at target, by linear interpolation between its points."""
    freqs, volts = np.asarray(curve["freq_hz"]), np.asarray(curve["vctrl_v"])
    if not freqs[0] < target < freqs[-1]:
        raise BenchError(f"band {curve['code']} does not hold {target / 1e6:.2f} MHz")
    return float(np.interp(target, freqs, volts))


def spectrum_of(result, keys=()):
    """The part of a measurement that the model reads: kind, frequencies, PSD and named extras."""
    return {key: result[key] for key in ("kind", "freq_hz", "psd") + tuple(keys)}


def ratio(nint, frac):
    return nint + frac / 2**FRAC_BITS


# jitter budget terms, each the root sum of squares of its sources, worst over the noise points
BUDGET_TERMS = {"modulator": ("modulator",), "folding": ("folding",), "v2i": ("v2i",), "ring": ("ring",),
                "pump_filter": ("pump", "filter")}


def worst_terms(figures, points=tuple(NOISE_POINTS)):
    worst = {}
    for term, sources in BUDGET_TERMS.items():
        values = []
        for point in points:
            names = [f"jitter_{point}_{source}_ps" for source in sources]
            missing = [name for name in names if name not in figures]
            if missing:
                raise BenchError(f"the model printed no {', '.join(missing)}")
            parts = [figures[name] for name in names]
            if not all(math.isfinite(part) and part >= 0 for part in parts):
                raise BenchError(f"jitter term {term} at {point}: {parts} is not a jitter")
            values.append(math.sqrt(sum(part * part for part in parts)))
        worst[f"jitter_{term}_worst_ps"] = max(values)
    return worst


def corner_environment():
    try:
        return (str(Path(os.environ["SIGNOFF_HEADER"]).resolve()), str(Path(os.environ["SIGNOFF_NETLIST"]).resolve()),
                Path(os.environ["SIGNOFF_DIR"]).resolve(),
                float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "?"))
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set; run this bench through signoff")


def measure_blocks(header, netlist, workdir, vdd, corner, meter):
    """The model's parameter set for this corner, and the bench's own figures of its measurements.

    Every entry comes from a simulation at this corner, except the reference's phase noise, which is
    an assumption (REFERENCE_ASSUMED_DBC) and is printed apart from the jitter row's figure.
    """
    from model import trim

    workdir = Path(workdir)
    blocks = workdir / "blocks"
    blocks.mkdir(parents=True, exist_ok=True)
    temperature = vco.corner_temp(header)

    with meter.part("window", "control window from the bias block"):
        low, high = vco.window(header, netlist, blocks)
    with meter.part("oscillator_state", f"oscillator operating point, 27 C to {temperature:g} C"):
        guess = vco.operating_point(header, netlist, blocks, vdd, 0.5 * (low + high), temperature)
    oscillator = vco_sweep.CountedOscillator(header, netlist, blocks, vdd, (low, high), nodeset=guess)
    with meter.part("bands", "band rule and tuning points"):
        try:
            chosen = bands.search(bands.Table(oscillator))
        except bands.BandError as error:
            raise BenchError(f"band rule: {error}") from error
        curves = tuning(oscillator, chosen, low, high)
    meter.say(f"bands {[band.code for band in chosen]} from {len(oscillator.known)} oscillator decks, "
              f"{oscillator.found} of them finding their own middle")

    with meter.part("filter", "loop filter elements"):
        values = filter_values(header, netlist, blocks, 0.5 * (low + high))
    with meter.part("pump", "pump charge against lag"):
        curve = pump.charge_curve(header, netlist, blocks / "pump", vdd, lags=CHARGE_LAGS)
    with meter.part("divider", "retime delay"):
        delay = divider_delay(header, netlist, blocks, vdd)

    params = {
        "corner": corner, "temperature_c": temperature, "vdd": vdd, "reference_hz": REFERENCE_HZ,
        "window": {"vref_lo_v": low, "vref_hi_v": high},
        "filter": values,
        "pump": {"unit_amp": curve["unit_amp"], "code": curve["code"], "lags_s": list(curve["lags_s"]),
                 "charges_c": list(curve["charges_c"]), "reset_s": curve["reset_s"]},
        "divider": {"delay_s": delay},
        "bands": curves,
        "noise_points": [],
    }
    extra = {}
    with meter.part("filter_noise", "filter noise"):
        filtered = filter_noise(header, netlist, blocks, 0.5 * (low + high))
    for name, (nint, frac) in NOISE_POINTS.items():
        target = ratio(nint, frac) * REFERENCE_HZ
        picked = chosen[bands.choose(target, chosen)]
        curve_here = next(entry for entry in curves if entry["code"] == picked.code)
        vctrl = vctrl_at(curve_here, target)
        counts = [trim.count(picked.bottom, REFERENCE_HZ), trim.count(picked.top, REFERENCE_HZ)]
        code = trim.icp_code(*counts, nint).code
        # The ring's running middle from the band's tuning decks spares the settling run its own kick run.
        middle = vco_sweep.expected_middle(oscillator.middles, picked.code, vctrl)
        with meter.part(f"ring_{name}", f"ring phase noise at {target / 1e6:.1f} MHz, band {picked.code}, {vctrl:.3f} V"):
            ring = ring_noise.phase_noise(header, netlist, blocks / f"ring_{name}", vdd, picked.code, vctrl,
                                          nodeset=guess, middle=middle)
        with meter.part(f"noise_{name}", f"v2i and pump noise at {target / 1e6:.1f} MHz, icp_code {code}"):
            v2i = v2i_noise.spectrum(header, netlist, blocks / f"v2i_{name}", vdd, picked.code, vctrl, ring["core_v"])
            lags = pump.modulator_lags(nint, frac, target)
            charge = pump.noise_current(header, netlist, blocks / f"pump_{name}", vdd, code, vctrl, curve=curve,
                                        mean_abs_lag=float(np.mean(np.abs(lags))))
        sources = {"v2i": spectrum_of(v2i), "filter": filtered, "pump": spectrum_of(charge, ("code", "duty")),
                   "ring": spectrum_of(ring), "reference": spectrum_of(reference_spectrum())}
        params["noise_points"].append({"name": name, "band": picked.code, "vctrl_v": vctrl, "freq_hz": target,
                                       "sources": sources})
        levels = v2i_noise.figures(v2i)
        extra[name] = {"v2i_noise_10k_nv": levels["noise_vctrl_10k_nv"], "v2i_noise_1m_nv": levels["noise_vctrl_1m_nv"],
                       "ring_isf_rms": ring["isf_rms"], "ring_isf_dc": ring["isf_dc"], "core_v": ring["core_v"],
                       "pump_duty": charge["duty"], "icp_code": code}
    return params, extra


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the phase noise by source to this PNG")
    args = parser.parse_args()

    header, netlist, workdir, vdd, corner = corner_environment()
    workdir.mkdir(parents=True, exist_ok=True)
    meter = Meter("model", corner)
    try:
        params, extra = measure_blocks(header, netlist, workdir, vdd, corner, meter)
    except (BenchError, bands.BandError, ngspice.SimulationError, vco.BenchError, ValueError) as error:
        raise SystemExit(f"model: {error}".replace("=", ":"))
    (workdir / "model_params.json").write_text(json.dumps(params, indent=1))

    from model import figures as model_figures
    with meter.part("model", "phase-domain model"):
        analyses = {}
        figures = model_figures.evaluate(params, analyses)
        try:
            figures.update(worst_terms(figures))
        except BenchError as error:
            raise SystemExit(f"model: {error}".replace("=", ":"))
        model_figures.plot_phase_noise(params, args.plot or workdir / f"phase_noise_{corner}.png", analyses)
    for point, values in extra.items():
        for name, value in values.items():
            figures[f"{name}_{point}"] = value
    for name, value in meter.parts.items():
        figures[f"cpu_{name}_s"] = value
    figures["cpu_total_s"] = sum(meter.parts.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
