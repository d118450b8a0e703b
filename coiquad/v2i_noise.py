"""v2i noise referred to vctrl: bias, v2i and the ring's own head source in one .noise deck."""

import math
import re
from pathlib import Path

import numpy as np

from coiquad import netlist as netlists
from coiquad import ngspice

START_HZ = 1e3
STOP_HZ = 100e6
POINTS_PER_DECADE = 20

# loop used by the jitter estimate: type II, crossing over at 0.85 MHz, with the zero and poles
# of the built filter (R1 16 kohm, C1 50 pF, C2 2 pF, R3 16 kohm, C3 0.8 pF)
CROSSOVER_HZ = 0.85e6
ZERO_HZ = 1 / (2 * math.pi * 16e3 * 50e-12)
POLE_HZ = (50e-12 + 2e-12) / (2 * math.pi * 16e3 * 50e-12 * 2e-12)
OUTPUT_POLE_HZ = 1 / (2 * math.pi * 16e3 * 0.8e-12)


class NoiseError(RuntimeError):
    pass


def _mosfet(words):
    """Drain, gate, source and body of a kit transistor instance, or None for another line."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) == 5 and netlists.MOSFET.match(names[4]):
        return names[:4]
    return None


def head_source(text, cell="ring", name="head_source"):
    """A subcircuit holding the head units, their switches and bit inverters of `cell`, core node as a port.

    The head units are the transistors gated by the cell's first port (pbias). Their drains lead
    to switches, and the switches' other side must be one node, the core supply, which becomes
    the last port. The inverters that drive the switch gates and the wire loads of the kept nodes
    come along. Anything not found as expected raises.
    """
    cells = netlists.subcircuits(text)
    header = re.search(rf"^\s*\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if cell not in cells or not header:
        raise NoiseError(f"the netlist holds no subcircuit {cell}")
    ports = [word.lower() for word in header.group(1).split("$")[0].split() if "=" not in word]
    body = cells[cell]
    devices = [(words, [node.lower() for node in _mosfet(words)]) for words in body if _mosfet(words)]
    pbias = ports[0]

    heads = [(words, nodes) for words, nodes in devices if nodes[1] == pbias]
    if not heads:
        raise NoiseError(f"{cell} has no transistor gated by {pbias}")
    tails = {nodes[0] for _, nodes in heads}
    if tails & set(ports):
        raise NoiseError(f"a head unit of {cell} drives a port directly")
    switches = [(words, nodes) for words, nodes in devices
                if (nodes[0] in tails or nodes[2] in tails) and nodes[1] != pbias]
    cores = {nodes[2] if nodes[0] in tails else nodes[0] for _, nodes in switches}
    if not switches or len(cores) != 1:
        raise NoiseError(f"the switches of {cell} lead to {len(cores)} core nodes, not one")
    core = cores.pop()
    if core in ports:
        raise NoiseError(f"the core node {core} of {cell} is already a port")
    covered = {nodes[0] for _, nodes in switches} | {nodes[2] for _, nodes in switches}
    if not tails <= covered:
        raise NoiseError(f"a head unit of {cell} has no switch")
    gates = {nodes[1] for _, nodes in switches}
    drivers = [(words, nodes) for words, nodes in devices
               if (nodes[0] in gates or nodes[2] in gates) and (words, nodes) not in switches]
    driven = {nodes[0] for _, nodes in drivers} | {nodes[2] for _, nodes in drivers}
    for gate in gates - set(ports):
        if gate not in driven:
            raise NoiseError(f"switch gate {gate} of {cell} has no driver")

    kept = {core} | gates
    loads = [words for words in body if words[0].lower().startswith("cw_") and words[1].lower() in kept]
    lines = [words for words, _ in heads] + [words for words, _ in switches] + [words for words, _ in drivers]
    outer = [port for port in ports if any(port in nodes for _, nodes in heads + switches + drivers)]
    return "\n".join([f".subckt {name} {' '.join(outer + [core])}"] + [" ".join(words) for words in lines + loads]
                     + [f".ends {name}", ""]), outer, core


def write_deck(path, header, netlist, vdd, band_code, vctrl, core_v):
    if not 0 <= band_code <= 63:
        raise NoiseError(f"band code {band_code} is outside 0 to 63")
    path = Path(path)
    subcircuit, ports, _ = head_source(Path(netlist).read_text(errors="replace"))
    bits = {f"b{bit}": vdd if band_code >> bit & 1 else 0 for bit in range(6)}
    nodes = {"vdd": "vdd", "vss": "vss", "pbias": "pbias", **{key: key for key in bits}}
    for port in ports:
        if port not in nodes:
            raise NoiseError(f"the head source has a port {port} that the deck does not drive")
    data = path.with_suffix(".data").name
    lines = [
        f"* v2i noise: band {band_code}, vctrl {vctrl:.4f} V, core held at {core_v:.4f} V",
        f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", "", subcircuit,
        "* supplies, control and band code",
        "Vground vss 0 0", f"Vsupply vdd vss {vdd}", f"Vcontrol vctrl vss dc {vctrl:.6f} ac 1",
        *[f"V{key} {key} vss {value}" for key, value in bits.items()],
        "", "* bias, converter and head, core current read through a 1 ohm CCVS",
        "Xbias vdd vss vref_lo vref_hi nbias pcp ncp bias",
        "Xv2i vctrl nbias pbias vdd vss v2i",
        f"Xhead {' '.join(nodes[port] for port in ports)} vcore head_source",
        "Cw_pbias pbias vss 15f  $ about 150 um along the head-source array",
        f"Vcore vcore vss {core_v:.6f}",
        "Hsense sense vss Vcore 1",
        "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        "op",
        "let head_a = i(vcore)",
        "print head_a",
        f"dc Vcontrol {vctrl - 0.01:.6f} {vctrl + 0.01:.6f} 0.01",
        "let gain_a_per_v = (i(vcore)[2] - i(vcore)[0]) / 0.02",
        "print gain_a_per_v",
        f"noise v(sense) Vcontrol dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "setplot noise1",
        f"wrdata {data} inoise_spectrum onoise_spectrum",
        "quit 0", ".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return path


def read_spectrum(path):
    """Frequencies and the input-referred spectrum in V^2/Hz from the deck's wrdata file.

    ngspice writes amplitude densities (V/rtHz), which are squared here.
    """
    try:
        table = ngspice.read_table(path, ["frequency", "inoise_spectrum"])
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from error
    freq, density = table["frequency"], table["inoise_spectrum"]
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(density <= 0):
        raise NoiseError(f"{path}: not a rising frequency axis with a positive spectrum")
    if freq[0] > START_HZ * 1.001 or freq[-1] < STOP_HZ * 0.999:
        raise NoiseError(f"{path} covers {freq[0]:g} to {freq[-1]:g} Hz, not {START_HZ:g} to {STOP_HZ:g}")
    decades = math.log10(freq[-1] / freq[0])
    if freq.size < 10 * decades:
        raise NoiseError(f"{path} holds {freq.size} points over {decades:.1f} decades")
    return freq, density ** 2


def _printed(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise NoiseError(f"the noise log holds {len(found)} lines of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise NoiseError(f"{name} reads '{found[0]}', not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{name} reads '{found[0]}', not a number")
    return value


def parse(text, data):
    """The result dict from the deck's log and wrdata file."""
    head = _printed(text, "head_a")
    gain = _printed(text, "gain_a_per_v")
    if head <= 0 or gain <= 0:
        raise NoiseError(f"head current {head:g} A with gain {gain:g} A/V: not a running head source")
    freq, psd = read_spectrum(data)
    return {"kind": "vctrl", "freq_hz": freq.tolist(), "psd": psd.tolist(),
            "head_ua": 1e6 * head, "gain_ua_per_v": 1e6 * gain}


def spectrum(header, netlist, workdir, vdd, band_code, vctrl, core_v, name=None):
    """The head current's noise referred to vctrl, V^2/Hz from 1 kHz to 100 MHz, with the head's current and gain."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = write_deck(workdir / f"{name or f'v2i_noise_{band_code}'}.sp", header, netlist, vdd, band_code,
                      vctrl, core_v)
    text = ngspice.run(deck, log=deck.with_suffix(".log"))
    return parse(text, deck.with_suffix(".data"))


def density_at(result, freq_hz):
    """Amplitude density in V/rtHz at freq_hz, interpolated on log scales."""
    if result.get("kind") != "vctrl":
        raise NoiseError(f"a spectrum of kind {result.get('kind')}, not vctrl")
    freq = np.asarray(result["freq_hz"], dtype=float)
    psd = np.asarray(result["psd"], dtype=float)
    if freq.size != psd.size or freq.size < 2:
        raise NoiseError("a spectrum whose axes do not match")
    if not freq[0] <= freq_hz <= freq[-1]:
        raise NoiseError(f"{freq_hz:g} Hz is outside the spectrum")
    return math.sqrt(10 ** np.interp(math.log10(freq_hz), np.log10(freq), np.log10(psd)))


def figures(result):
    """Noise referred to vctrl at 10 kHz and 1 MHz, nV/rtHz."""
    return {"noise_vctrl_10k_nv": 1e9 * density_at(result, 1e4), "noise_vctrl_1m_nv": 1e9 * density_at(result, 1e6)}


def open_loop(freq_hz):
    """Open-loop gain of the estimate's type-II loop, scaled to 1 at CROSSOVER_HZ."""
    def shape(f):
        s = 1j * np.asarray(f, dtype=float)
        return (1 + s / ZERO_HZ) / (s ** 2 * (1 + s / POLE_HZ) * (1 + s / OUTPUT_POLE_HZ))
    return shape(freq_hz) / abs(shape(CROSSOVER_HZ))


def jitter_estimate(result, kvco_hz_per_v, carrier_hz, low_hz=1e4, high_hz=25e6):
    """rms jitter in s from this vctrl noise alone through the estimate's loop, from low_hz to high_hz.

    S_phi(f) = (Kvco Vn(f) / f)^2 |1 / (1 + G(jf))|^2, integrated on a log grid. It is a quick
    estimate from a simulated noise spectrum, not the phase-domain model.
    """
    freq = np.logspace(math.log10(low_hz), math.log10(high_hz), 400)
    density = np.array([density_at(result, f) for f in freq])
    phase = (kvco_hz_per_v * density / freq) ** 2 * np.abs(1 / (1 + open_loop(freq))) ** 2
    return math.sqrt(np.trapezoid(phase, freq)) / (2 * math.pi * carrier_hz)
