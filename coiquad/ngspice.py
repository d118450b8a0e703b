"""Run ngspice decks in batch and read back what they wrote."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

# ngspice exits 0 after a failed measure or a lost vector, so the log is read as well
FAILURE = re.compile(
    r"failed!|^\s*error\b|\bERROR\b|checkvalid|timestep too small"
    r"|simulation\(s\) aborted|could not find a valid modelname|unknown subckt|no such vector"
    r"|unable to open input file",
    re.IGNORECASE | re.MULTILINE,
)

MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def run(deck, log=None, cwd=None, allow=(), stop_on=None, poll_s=2.0):
    """Run one deck with `ngspice -b`; return the log text.

    Raises SimulationError when ngspice exits non-zero or its log shows a failed
    measure, a missing vector, a convergence failure or a missing model. `allow`
    holds regular expressions for log lines that a deck expects to fail. `stop_on`,
    a regular expression, ends the run as soon as a log line matches it, and fails it.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"no deck {deck}")
    log = Path(log) if log else deck.with_suffix(".log")
    cwd = Path(cwd) if cwd else deck.parent
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(deck.resolve())], cwd=cwd,
                                   stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=_environment())
        while True:
            try:
                returncode = process.wait(timeout=poll_s if stop_on else None)
                break
            except subprocess.TimeoutExpired:
                found = re.search(stop_on, log.read_text(errors="replace"), re.MULTILINE)
                if found:
                    process.kill()
                    process.wait()
                    raise SimulationError(f"{deck.name}: stopped at '{found.group(0).strip()}' (log {log})")
    text = log.read_text(errors="replace")
    if stop_on:
        found = re.search(stop_on, text, re.MULTILINE)
        if found:
            raise SimulationError(f"{deck.name}: stopped at '{found.group(0).strip()}' (log {log})")
    if returncode != 0:
        raise SimulationError(f"ngspice exited {returncode} on {deck}; see {log}")
    for match in FAILURE.finditer(text):
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        if not any(re.search(pattern, line) for pattern in allow):
            raise SimulationError(f"{deck.name}: {line.strip()} (log {log})")
    return text


def measures(text, names):
    """Values printed as `name = value` in a log, for every name asked; a missing one raises."""
    found = {}
    for key, value in MEASURE.findall(text):
        found[key.lower()] = float(value)
    values = {}
    for name in names:
        if name.lower() not in found:
            raise SimulationError(f"measure {name} missing from the log")
        values[name] = found[name.lower()]
    return values


def read_table(path, columns):
    """Read a `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the names asked for; time is 'time'.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    with open(path) as stream:
        header = stream.readline().split()
    if not header:
        raise SimulationError(f"{path} is empty")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header):
        raise SimulationError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not a number")
    lower = [name.lower() for name in header]
    table = {}
    for name in columns:
        if name.lower() not in lower:
            raise SimulationError(f"{path} has no column {name}")
        table[name] = data[:, lower.index(name.lower())]
    return table


def nodesets(path, skip=()):
    """`.nodeset` lines from the last row of a `wrdata ... all` file (wr_vecnames, wr_singlescale).

    The first column is the sweep. Branch currents and device-internal nodes (names with
    '#') are left out, as are the nodes named in `skip` (lower case). A file without a node
    or with a value that is not a number raises.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    with open(path) as stream:
        names = stream.readline().split()[1:]
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error
    if data.size == 0 or data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {data.shape[1] if data.size else 0} columns under {len(names) + 1} names")
    last = data[-1, 1:]
    lines = []
    for name, value in zip(names, last):
        name = name.lower()
        if "#" in name or name in skip:
            continue
        if not np.isfinite(value):
            raise SimulationError(f"{path}: node {name} is not a number")
        lines.append(f".nodeset v({name})={value:.6g}\n")
    if not lines:
        raise SimulationError(f"{path} holds no node voltage to set")
    return "".join(lines)


def _environment():
    env = dict(os.environ)
    env.setdefault("SPICE_NO_DATASEG_CHECK", "1")
    return env


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Run one deck from the project's root and fail on any failed measure.")
    parser.add_argument("deck")
    parser.add_argument("--log", help="log file (default: build/decks/DECK.log)")
    args = parser.parse_args(argv)
    log = Path(args.log) if args.log else Path("build/decks") / (Path(args.deck).stem + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        text = run(args.deck, log=log, cwd=Path.cwd())
    except SimulationError as error:
        raise SystemExit(f"FAIL {args.deck}: {error}")
    lines = [line for line in text.splitlines() if MEASURE.match(line)]
    print("\n".join(f"  {line.strip()}" for line in lines))
    print(f"ok {args.deck} (log {log})")


if __name__ == "__main__":
    main()
