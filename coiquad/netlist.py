"""Small reads of SPICE netlists: subcircuits and their transistor counts."""

import re

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)
KIT_DEVICE = re.compile(r"^sky130_fd_pr__", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def _lines(text):
    """Logical lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Map of subcircuit name to its body's lines."""
    cells = {}
    current = None
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            cells[current].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return cells


def _instance_cell(words):
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


def _single(words):
    """Every instance must stand for one device or block."""
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() in ("mult", "m") and value and float(value) != 1:
            # the kit's subcircuits pass mult only into their mismatch term, and ngspice
            # can drop m on a subcircuit, so either would simulate one unit
            raise NetlistError(f"{words[0]} has {word}: repeat the instance instead")
    return 1


def transistors(text, top):
    """Transistors under `top`, counting every instance of every subcircuit.

    A subcircuit that is neither defined nor a kit transistor raises, so a
    missing block is never counted as zero, and so does an instance with a
    multiplier, which would simulate as one.
    """
    cells = subcircuits(text)
    memo = {}

    def count(name, path):
        if name in path:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        if name in memo:
            return memo[name]
        if name not in cells:
            raise NetlistError(f"subcircuit {name} is not defined")
        total = 0
        for words in cells[name]:
            if words[0][0].lower() == "m":
                total += _single(words)
            elif words[0][0].lower() == "x":
                cell = _instance_cell(words)
                if MOSFET.match(cell):
                    total += _single(words)
                elif KIT_DEVICE.match(cell):
                    _single(words)
                else:
                    total += count(cell, path | {name})
        memo[name] = total
        return total

    return count(top.lower(), frozenset())
