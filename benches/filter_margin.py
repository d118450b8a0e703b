#!/usr/bin/env python3
"""filter bench: least phase margin with the loop filter as simulated at the corner and the rest of the loop from its parameter set."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from coiquad import ngspice  # noqa: E402
from coiquad.meter import Meter  # noqa: E402
from model import loop, params as model_params  # noqa: E402
import model_bench  # noqa: E402
import plant  # noqa: E402

PARAMETER_SETS = ROOT / "tests" / "cases" / "logic"


def parameter_set(corner):
    """The corner's committed parameter set as the model's time-domain fields."""
    path = PARAMETER_SETS / f"{corner}.json"
    if not path.is_file():
        raise model_bench.BenchError(f"no parameter set for corner {corner} ({path.relative_to(ROOT)})")
    try:
        source = json.loads(path.read_text())
        parameters, _, _ = plant.load(source)
    except (json.JSONDecodeError, plant.PlantError) as error:
        raise model_bench.BenchError(f"{path.name}: {error}") from error
    return source["model"], parameters


def margin(model_fields, elements):
    """Least margin over the phase margin row's cases with these filter elements in place."""
    fields = dict(model_fields, filter=dict(elements), noise_points=[])
    return loop.pm_min(model_params.load(fields, noise=False))


def main():
    header, netlist, workdir, _, corner = model_bench.corner_environment()
    workdir.mkdir(parents=True, exist_ok=True)
    meter = Meter("filter", corner)
    try:
        fields, parameters = parameter_set(corner)
        window = parameters.window
        with meter.part("elements", "loop filter elements"):
            elements = model_bench.filter_values(header, netlist, workdir,
                                                 0.5 * (window.vref_lo_v + window.vref_hi_v))
        committed = loop.pm_min(parameters)
        built = margin(fields, elements)
    except (model_bench.BenchError, ngspice.SimulationError, model_params.ParameterError, ValueError) as error:
        raise SystemExit(f"filter: {error}".replace("=", ":"))
    figures = {f"{role}": value for role, value in elements.items()}
    figures.update({"pm_min_deg": built["pm_deg"], "fc_hz": built["fc_hz"],
                    "pm_committed_deg": committed["pm_deg"], "cpu_s": meter.used()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
