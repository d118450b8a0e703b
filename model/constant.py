"""The pump constant with the most margin over corners: python3 -m model.constant PARAMS.json ..."""

import argparse
import sys

from model import loop, params


def search(param_sets, low, high, step):
    """A coarse pass over low..high, then every integer around its best."""
    if not 0 < low < high or step < 1:
        raise ValueError(f"no candidates from {low} to {high} in steps of {step}")
    constant, _ = loop.most_margin_constant(param_sets, range(low, high + 1, step))
    fine = range(max(low, constant - step), min(high, constant + step) + 1)
    return loop.most_margin_constant(param_sets, fine)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="+", help="JSON parameter set of each corner")
    parser.add_argument("--low", type=int, default=200)
    parser.add_argument("--high", type=int, default=900)
    parser.add_argument("--step", type=int, default=10)
    args = parser.parse_args(argv)
    try:
        sets = [params.load(path) for path in args.parameters]
        constant, margin = search(sets, args.low, args.high, args.step)
        results = [(entry.corner, loop.pm_min(entry, constant)) for entry in sets]
    except ValueError as error:
        print(f"model.constant: {error}", file=sys.stderr)
        return 2
    print(f"pump_constant = {constant}")
    print(f"pm_least_deg = {margin:.6g}")
    for corner, result in results:
        print(f"pm_min_deg_{corner} = {result['pm_deg']:.6g}")
        print(f"fc_min_mhz_{corner} = {result['fc_min_hz'] / 1e6:.6g}")
        print(f"fc_max_mhz_{corner} = {result['fc_max_hz'] / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
