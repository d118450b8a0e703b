#!/usr/bin/env python3
"""Run the behavioural development loop and print its settling, lock error and cost."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from coiquad import mash, measure, ngspice  # noqa: E402

DECK = ROOT / "benches/dev/behavioural_loop.sp"
TRACE = ROOT / "build/dev/behavioural_loop.txt"
LOG = ROOT / "build/dev/behavioural_loop.log"
BINARY = "build/cosim/mash_cosim.vvp"

N_INTEGER = 15
FRAC = 3 << 17
REFERENCE_PERIOD = 20e-9
LOCK_FREQUENCY = (N_INTEGER + FRAC / 2**20) / REFERENCE_PERIOD
LEAD = 2e-9

COST = {
    "cpu_s": r"Total analysis time \(seconds\) =\s*([0-9.eE+-]+)",
    "timepoints": r"Transient timepoints =\s*([0-9]+)",
    "accepted_timepoints": r"Accepted timepoints =\s*([0-9]+)",
    "rejected_timepoints": r"Rejected timepoints =\s*([0-9]+)",
}


def header(corner):
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    path = ROOT / f"build/headers/{corner}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = subprocess.run([sys.executable, str(ROOT / "benches/header.py"), corner],
                          check=True, capture_output=True, text=True).stdout
    path.write_text(text)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    subprocess.run(["tclsh", str(ROOT / "benches/cosim/build.tcl"), BINARY, str(N_INTEGER), str(FRAC), "0"],
                   cwd=ROOT, check=True)
    os.environ["SIGNOFF_HEADER"] = str(header(args.corner))
    TRACE.parent.mkdir(parents=True, exist_ok=True)
    TRACE.unlink(missing_ok=True)
    log = ngspice.run(DECK, log=LOG, cwd=ROOT)
    # d_cosim carries on with its outputs at 0 when Icarus cannot load the binary
    if "Unable to open input file" in log:
        raise ngspice.SimulationError(f"Icarus could not load {BINARY}; see {LOG}")

    table = ngspice.read_table(TRACE, ["time", "v(fb_clk)", "v(ref)", "v(vctrl)"])
    half = 0.5 * max(table["v(fb_clk)"])
    feedback = measure.crossings(table["time"], table["v(fb_clk)"], half, "rise")
    reference = measure.crossings(table["time"], table["v(ref)"], half, "rise")
    if feedback.size < 20 or reference.size < 20:
        raise measure.MeasureError("too few clock edges in the trace")

    # Each feedback period holds the count loaded at its first edge, which the modulator set at the
    # edge before, so the periods are the reference sequence one edge late behind the reset value.
    counts = np.diff(feedback) * LOCK_FREQUENCY
    if np.max(np.abs(counts - np.round(counts))) > 0.25:
        raise measure.MeasureError("a feedback period is not a whole number of oscillator cycles")
    after = mash.expected_after_release(N_INTEGER, FRAC, counts.size, reset_ratio=N_INTEGER)
    expected = np.concatenate([[N_INTEGER], after[:-1]])

    figures = {
        "divider_count_errors": mash.sequence_errors(np.round(counts).astype(int), expected),
        "start_lead_ns": (feedback[0] - reference[0]) * 1e9,
        "lock_ppm": measure.lock_error_ppm(feedback, REFERENCE_PERIOD),
        "settle_100ppm_us": mash.settle_time(feedback, REFERENCE_PERIOD, 100) * 1e6,
        "settle_10ppm_us": mash.settle_time(feedback, REFERENCE_PERIOD, 10) * 1e6,
        "vctrl_end_v": float(table["v(vctrl)"][-1]),
        "sim_time_us": float(table["time"][-1]) * 1e6,
    }
    if abs(figures["start_lead_ns"] * 1e-9 - LEAD) > 0.1e-9:
        raise measure.MeasureError(f"the run started {figures['start_lead_ns']:.3f} ns late, not {LEAD * 1e9} ns")
    for name, pattern in COST.items():
        found = re.search(pattern, log)
        if not found:
            raise ngspice.SimulationError(f"{name} missing from {LOG}")
        figures[name] = float(found.group(1))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if abs(figures["lock_ppm"]) <= 100 and figures["divider_count_errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
