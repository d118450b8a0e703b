#!/usr/bin/env python3
"""pump bench: supply power of the charge pump and its bias block, enabled at full code and disabled."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from coiquad import ngspice  # noqa: E402
from coiquad.meter import Meter  # noqa: E402
import vco  # noqa: E402

STATES = ("on", "off")
SUPPLIES = ("bias", "cp")

# Every unit of the pump runs whichever way it is steered, so code 63 with UP and DN parked draws
# the most that the pump can draw in lock.
CODE = 63


class BenchError(RuntimeError):
    pass


def deck(path, header, netlist, vdd, temp):
    """Bias block and pump with out held at mid supply, solved from 27 C to temp with en high, then low."""
    bits = " ".join(f"icp{bit}" for bit in range(6))
    levels = "\n".join(f"Ricp{bit} {'high' if CODE >> bit & 1 else 'low'} icp{bit} 1k" for bit in range(6))
    sweep = vco.temperature_sweep(temp)
    lines = [f"* pump: supply power of cp and bias at code {CODE}, en high and low",
             f".include {header}", f".include {netlist}", "",
             "* supplies, one a block, and the logic's own",
             f"Vbias vdd_bias 0 {vdd}", f"Vcp vdd_cp 0 {vdd}", f"Vlogic logic 0 {vdd}", "",
             "* logic levels through 1 kohm, UP and DN parked",
             "Rhigh logic high 1k", "Rlow low 0 1k",
             "Venable enable_source 0 0", "Ren enable_source en 1k",
             "Rup low up 1k", "Rupb high upb 1k", "Rdn low dn 1k", "Rdnb high dnb 1k",
             levels, "",
             "Xbias vdd_bias 0 vref_lo vref_hi nbias pcp ncp bias",
             f"Xcp up upb dn dnb en {bits} pcp ncp out vdd_cp 0 cp", "",
             "* out held by the filter's meter at mid supply",
             f"Vout out 0 {vdd / 2:.4g}", "",
             "* wire loads as in pll_core",
             "Cw_out out 0 6f", "Cw_nbias nbias 0 20f", "Cw_vref_lo vref_lo 0 10f", "Cw_vref_hi vref_hi 0 10f",
             "Cw_up up 0 2f", "Cw_upb upb 0 2f", "Cw_dn dn 0 2f", "Cw_dnb dnb 0 2f", "",
             ".control", "set num_threads=1"]
    lines += ["set wr_singlescale", "set wr_vecnames"]
    for state, level in zip(STATES, (vdd, 0.0)):
        lines += [f"alter venable dc={level:g}", sweep, "let bias_a = -i(vbias)", "let cp_a = -i(vcp)",
                  f"wrdata pump_{state}.data bias_a cp_a"]
    lines += ["quit 0", ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def currents(workdir):
    """Supply currents by block and state at the corner, the last point of each temperature sweep."""
    found = {}
    for state in STATES:
        table = ngspice.read_table(Path(workdir) / f"pump_{state}.data", [f"{block}_a" for block in SUPPLIES])
        for block in SUPPLIES:
            found[f"{block}_{state}_a"] = table[f"{block}_a"][-1]
    return found


def powers(currents, vdd):
    """Figures in mW from the supply currents by state and block; the row's figure is the larger state.

    currents maps '{block}_{state}_a' to the current drawn from that block's supply. A current
    that is missing, not a number or flows back into its supply raises.
    """
    figures = {}
    totals = {}
    for state in STATES:
        totals[state] = 0.0
        for block in SUPPLIES:
            name = f"{block}_{state}_a"
            if name not in currents:
                raise BenchError(f"no supply current {name}")
            current = float(currents[name])
            if not current == current or current < 0:
                raise BenchError(f"{name} = {current}: the block feeds its supply")
            figures[f"{block}_{state}_power_mw"] = current * vdd * 1e3
            totals[state] += current * vdd * 1e3
        figures[f"{state}_power_mw"] = totals[state]
    figures["power_mw"] = max(totals.values())
    return figures


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"pump: {missing} is not set; run this bench through signoff")
    workdir.mkdir(parents=True, exist_ok=True)
    meter = Meter("pump", os.environ.get("SIGNOFF_CORNER", "?"))
    try:
        missing = {"bias", "cp"} - vco.cells(netlist)
        if missing:
            raise BenchError(f"{netlist} holds no subcircuit {', '.join(sorted(missing))}")
        with meter.part("power", "cp and bias, en high and low"):
            path = deck(workdir / "pump.sp", header, netlist, vdd, vco.corner_temp(header))
            ngspice.run(path)
        figures = powers(currents(workdir), vdd)
    except (BenchError, vco.BenchError, ngspice.SimulationError) as error:
        raise SystemExit(f"pump: {error}") from error
    figures["cpu_s"] = meter.used()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
