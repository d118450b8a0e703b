"""Incremental gain of the charge pump behind the pfd, around its lock offset."""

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


def fb_source(lags, vdd):
    """PWL of the fb clock: two cycles at the first lag, then one cycle at each lag."""
    steps = [lags[0]] * SETTLE_CYCLES + list(lags)
    points = ["0 0"]
    for cycle, lag in enumerate(steps):
        rise = FIRST_EDGE + cycle * PERIOD + lag
        fall = rise + PERIOD / 2
        points += [f"{rise:.4e} 0", f"{rise + EDGE:.4e} {vdd}", f"{fall - EDGE:.4e} {vdd}", f"{fall:.4e} 0"]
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
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vdd {_codes(code)} pcp ncp out vdd 0 cp
Vmeter out hold 0
Vhold hold 0 {17 / 36 * vdd:.4f}
.ic {clears}

.control
set num_threads=1
tran 20p {stop:.4e}
{measures}
quit 0
.endc
.end
"""


def incremental_gain(header, netlist, workdir, vdd, code=32, lags=LAGS, span=SPAN):
    """Run the unit and sweep decks in workdir and return gain, unit_amp and offset_s."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise ngspice.SimulationError(f"no file {path}")

    unit = workdir / "pump_unit.sp"
    unit.write_text(unit_deck(header, netlist, vdd))
    unit_amp = ngspice.measures(ngspice.run(unit, cwd=workdir), ["unit_up"])["unit_up"]

    sweep = workdir / "pump_sweep.sp"
    sweep.write_text(sweep_deck(header, netlist, vdd, code, lags))
    names = [f"charge{index}" for index in range(len(lags))]
    values = ngspice.measures(ngspice.run(sweep, cwd=workdir), names)
    charges = [values[name] for name in names]

    result = balance(lags, charges, unit_amp, code, span)
    result["charges_c"] = charges
    return result


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Print the pump's incremental gain and lock offset at one corner.")
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("workdir")
    parser.add_argument("vdd", type=float)
    parser.add_argument("--code", type=int, default=32)
    args = parser.parse_args(argv)
    try:
        result = incremental_gain(args.header, args.netlist, args.workdir, args.vdd, args.code)
    except (ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"FAIL: {error}")
    print(f"pump_gain = {result['gain']:.4f}")
    print(f"pump_unit_ua = {result['unit_amp'] * 1e6:.4f}")
    print(f"pump_offset_ps = {result['offset_s'] * 1e12:.1f}")
    for lag, charge in zip(LAGS, result["charges_c"]):
        print(f"  lag {lag * 1e12:6.0f} ps  charge {charge * 1e15:8.3f} fC")


if __name__ == "__main__":
    main()
