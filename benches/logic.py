#!/usr/bin/env python3
"""logic bench: pll_ctrl in Icarus, its loops closed around the model's plant by cocotb."""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "benches" / "logic"

# the package first, then one module a file
SOURCES = ("pll_ctrl_pkg.sv", "mash111.sv", "fb_counter.sv", "band_cal.sv", "gain_trim.sv", "lock_detect.sv",
           "step_ctrl.sv", "sequencer.sv", "regs.sv", "pll_ctrl.sv")

EXPECTED_CASES = ("cold_start_tt", "cold_start_ss", "cold_start_ff", "refused_word", "steps", "upward_hop", "slip",
                  "constant_error", "reset_during_move", "calibration_failure", "temperature_tt", "temperature_ss",
                  "temperature_ff")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(workdir, only=None):
    from cocotb_tools.runner import get_runner

    missing = [name for name in SOURCES if not (ROOT / "rtl" / name).is_file()]
    if missing:
        raise RuntimeError(f"rtl holds no {', '.join(missing)}")
    results = workdir / "logic_results.json"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel="pll_ctrl",
                 build_dir=workdir / "sim_build", timescale=("1ns", "1ps"), always=True,
                 log_file=workdir / "build.log")
    python_path = os.pathsep.join([str(CASES), str(ROOT), os.environ.get("PYTHONPATH", "")])
    runner.test(hdl_toplevel="pll_ctrl", test_module="cases", test_dir=CASES, build_dir=workdir / "sim_build",
                extra_env={"LOGIC_RESULTS": str(results), "PYTHONPATH": python_path, "LOGIC_CASES": only or ""},
                seed=1,
                log_file=workdir / "sim.log", results_xml=str(workdir / "results.xml"))
    if not results.is_file():
        raise RuntimeError("the simulation wrote no results")
    return json.loads(results.read_text())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", help="run only the cases whose functions match this pattern, while working")
    options = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        found = run(workdir, options.cases)
    except Exception as error:  # noqa: BLE001
        print(f"logic: {error}".replace("=", ":"), file=sys.stderr)
        return 1

    cases, figures = found.get("cases", {}), found.get("figures", {})
    unfinished = [name for name in EXPECTED_CASES if not cases.get(name, {}).get("finished")]
    failures = 0
    for name in EXPECTED_CASES:
        entry = cases.get(name, {})
        failed = entry.get("failures", [])
        failures += len(failed)
        verdict = "did not finish" if name in unfinished else "pass" if not failed else "fail"
        print(f"case {name}: {verdict}, {entry.get('checks', 0)} checks, {len(failed)} failed", file=sys.stderr)
        for what in failed:
            print(f"  {what}", file=sys.stderr)

    print(f"failures = {failures}")
    for name, number in sorted(figures.items()):
        print(f"{name} = {number}")
    print(f"logic_cpu_s = {cpu_seconds():.0f}")
    if unfinished:
        print(f"logic: cases that never finished: {', '.join(unfinished)}", file=sys.stderr)
        return 1
    if not figures:
        print("logic: no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
