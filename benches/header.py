#!/usr/bin/env python3
"""Write a model header for one corner of the limits file, as signoff writes it for its benches."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

LEVELS = {"typ": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


def header(corner, pdk_root):
    combined = Path(pdk_root) / "sky130A/libs.tech/combined"
    if not combined.is_dir():
        raise SystemExit(f"no kit models under {combined}")
    process = corner["process"]
    res, res_name = LEVELS[corner.get("res", "typ")]
    cap, cap_name = LEVELS[corner.get("cap", "typ")]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res_name}__cap_{cap_name}.spice",
        f"rescap/res_{res_name}__cap_{cap_name}__lin.spice",
    ]
    lines = [f"* {corner['name']}"]
    lines += [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise SystemExit(f"missing kit file {path}")
        lines.append(f".include {path}")
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--limits", default="signoff/coiquad.limits.toml")
    args = parser.parse_args()
    corners = {entry["name"]: entry for entry in tomllib.loads(Path(args.limits).read_text())["corner"]}
    if args.corner not in corners:
        raise SystemExit(f"no corner {args.corner} in {args.limits}")
    sys.stdout.write(header(corners[args.corner], os.environ.get("PDK_ROOT", "/opt/pdk")))


if __name__ == "__main__":
    main()
