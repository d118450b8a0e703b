#!/usr/bin/env python3
"""Writes a parameter set of tests/cases/logic from a model bench run and a vco bench run at one corner."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from coiquad import bands  # noqa: E402
import vco  # noqa: E402

TIME_DOMAIN = ("corner", "temperature_c", "vdd", "reference_hz", "window", "filter", "pump", "divider", "bands")

CODES_NOTE = ("The plant needs every band code from 1 to 63, and only the bands below were measured. Every other "
              "code runs at the nearest measured band's frequency times the ratio of the two codes, because the "
              "ring's frequency follows its head current, which is binary-weighted in the code.")


def command(bench, corner, folder):
    return f"signoff sim signoff/coiquad.toml {bench} --corner {corner} -j 1 --out {folder}"


def vco_table(run, corner):
    """The vco run's chosen codes at the corner and at the other ends of the temperature range, as
    {temperature: {code: (bottom, top)}}, read from its tuning decks."""
    folder = run / "spec" / "vco" / corner
    if not folder.is_dir():
        raise SystemExit(f"make_params: {folder} does not exist")
    found = {}
    for data in folder.glob("f_loaded_*.data"):
        parts = data.stem.split("_")
        code, vctrl = int(parts[2]), float(parts[3])
        temperature = float(parts[4][:-1]) if len(parts) > 4 else None
        time, phases = vco._waves(data)
        found.setdefault(temperature, {}).setdefault(code, []).append((vctrl, vco.ring_frequency(time, phases[0])))
    return found


def ends(points, low=None, high=None):
    """Bottom and top of a code: at the window ends when they are given, else the lowest and highest vctrl run."""
    points = sorted(points)
    if low is None:
        return points[0][1], points[-1][1]
    at = {round(vctrl, 3): value for vctrl, value in points}
    return at[round(low, 3)], at[round(high, 3)]


def drift(run, corner, codes, window):
    """Drift of the model's bands from the vco run: the other end of the temperature range where the
    bands keep least room, each model band paired with the vco run's nearest chosen code."""
    table = vco_table(run, corner)
    here = table.get(None, {})
    low, high = window
    best = None
    for temperature, codes_there in table.items():
        if temperature is None:
            continue
        # the drift decks run the chosen bands only
        chosen = sorted(codes_there)
        if not set(chosen) <= set(here):
            raise SystemExit(f"make_params: codes {chosen} at {temperature:g} C were not all run at {corner}")
        near = [bands.Band(code, *ends(here[code], low, high)) for code in chosen]
        far = [bands.Band(code, *ends(codes_there[code])) for code in chosen]
        room = bands.drift_room_pct(near, far)
        if best is None or room < best[0]:
            best = (room, temperature, near, far, chosen)
    if best is None:
        raise SystemExit(f"make_params: the vco run at {corner} holds no drift decks")
    room, temperature, near, far, chosen = best
    entries = []
    for code in codes:
        index = min(range(len(chosen)), key=lambda k: (abs(chosen[k] - code), chosen[k]))
        entries.append({"code": code, "vco_code": chosen[index], "bottom_hz": near[index].bottom,
                        "top_hz": near[index].top, "bottom_there_hz": far[index].bottom,
                        "top_there_hz": far[index].top})
    return {"temperature_c": temperature, "room_pct": round(room, 3), "bands": entries}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("model_run", type=Path, help="the model bench's --out folder")
    parser.add_argument("vco_run", type=Path, help="the vco bench's --out folder")
    parser.add_argument("--commit", required=True, help="the commit both runs were made on")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()

    source = options.model_run / "spec" / "model" / options.corner / "model_params.json"
    try:
        measured = json.loads(source.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"make_params: {source}: {error}")
    if measured.get("corner") != options.corner:
        raise SystemExit(f"make_params: {source} is for corner {measured.get('corner')}")
    model = {key: measured[key] for key in TIME_DOMAIN}
    vco_window = vco_window_of(options.vco_run, options.corner)
    moved = drift(options.vco_run, options.corner, [band["code"] for band in model["bands"]], vco_window)
    moved.update(command=command("vco", options.corner, options.vco_run), commit=options.commit)
    data = {
        "source": {"generator": "benches/logic/make_params.py", "corner": options.corner, "commit": options.commit,
                   "command": command("model", options.corner, options.model_run), "codes_note": CODES_NOTE},
        "model": model,
        "drift": moved,
    }
    options.out.write_text(json.dumps(data, indent=1) + "\n")
    return 0


def vco_window_of(run, corner):
    """vref_lo and vref_hi of the vco run, from its window deck."""
    log = run / "spec" / "vco" / corner / "window.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise SystemExit(f"make_params: {error}")
    return vco.parse_window(text)


if __name__ == "__main__":
    sys.exit(main())
