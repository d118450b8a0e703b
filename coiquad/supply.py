"""Supply branches by block: a subcircuit copied with each element's supply node renamed after its owner."""

import re


class SupplyError(ValueError):
    pass


def _logical_lines(text):
    """Lines with their '+' continuations joined, comments and blank lines kept as they are."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _body(text, name):
    lines = _logical_lines(text)
    start = end = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            start = index
        elif start is not None and fields and fields[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise SupplyError(f"no complete subcircuit {name}")
    return lines[start], lines[start + 1:end]


def owner(element, owners):
    """The block that owns an element: an exact name first, then the longest matching prefix."""
    element = element.lower()
    if element in owners:
        return owners[element]
    prefixes = [key for key in owners if key.endswith("*") and element.startswith(key[:-1])]
    if not prefixes:
        return None
    return owners[max(prefixes, key=len)]


def split(text, name, new_name, owners, port="vdd", renames=None):
    """A copy of subcircuit `name` as `new_name`, with one supply port per owner block.

    owners maps element names (lower case, a trailing '*' for a prefix) to a block name, or to a
    list of block names for an instance of a subcircuit that is itself split, whose supply port
    is followed by that list of branch nets, as in the split copy. Each block's net is `{port}_{block}`, and the new ports
    follow the old supply port, which stays so that anything left on it shows as a difference
    between the whole supply and the sum of the branches. renames maps instantiated subcircuit
    names to their split copies. An element on the supply that no owner claims raises.
    Returns the text and the list of blocks in port order.
    """
    renames = {key.lower(): value for key, value in (renames or {}).items()}
    header, body = _body(text, name)
    blocks = []
    copied = []
    for line in body:
        code, _, comment = line.partition("$")
        fields = code.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            copied.append(line)
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if fields[0].lower().startswith("x"):
            nodes = nodes[:-1]
        if not any(node.lower() == port for node in nodes):
            copied.append(line)
            continue
        block = owner(fields[0], owners)
        if block is None:
            raise SupplyError(f"{name}: {fields[0]} is on {port} and no block owns it")
        nested = isinstance(block, list)
        nets = [f"{port}_{item}" for item in (block if nested else [block])]
        for item in (block if nested else [block]):
            if item not in blocks:
                blocks.append(item)
        if nested:
            nets.insert(0, port)
        replaced = [fields[0]]
        for index, field in enumerate(fields[1:], start=1):
            if "=" not in field and field.lower() == port and index <= len(nodes):
                replaced.extend(nets)
            elif fields[0].lower().startswith("x") and index == len(nodes) + 1 and field.lower() in renames:
                replaced.append(renames[field.lower()])
            else:
                replaced.append(field)
        copied.append(" ".join(replaced) + (f" ${comment}" if comment else ""))
    ports = header.split()[2:]
    if port not in [item.lower() for item in ports]:
        raise SupplyError(f"{name} has no port {port}")
    at = [item.lower() for item in ports].index(port)
    ports = ports[:at + 1] + [f"{port}_{block}" for block in blocks] + ports[at + 1:]
    text = "\n".join([f".subckt {new_name} " + " ".join(ports)] + copied + [f".ends {new_name}"]) + "\n"
    return text, blocks


def nets(blocks, port="vdd"):
    return [f"{port}_{block}" for block in blocks]

