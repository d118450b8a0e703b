"""Figures of one corner from its parameter set: python3 -m model PARAMS.json [--plot PNG] [--attempts]."""

import argparse
import sys

from model import attempts, figures, params


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase-domain model figures of one corner.")
    parser.add_argument("parameters", help="JSON parameter set of the corner")
    parser.add_argument("--plot", help="write the phase noise by source to this PNG")
    parser.add_argument("--attempts", action="store_true", help="also run the three settle attempts")
    args = parser.parse_args(argv)
    try:
        loaded = params.load(args.parameters)
        analyses = {}
        result = figures.evaluate(loaded, analyses)
        if args.plot:
            figures.plot_phase_noise(loaded, args.plot, analyses)
        if args.attempts:
            result.update(attempts.run_attempts(loaded))
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
