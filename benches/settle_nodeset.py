#!/usr/bin/env python3
"""Settled-state nodesets for a DC operating point"""

import math
import sys
from array import array


class RawError(Exception):
    pass


def read_last_point(path):
    """Names, types and values of the last point of a real ngspice binary raw file."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    kinds = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawError(f"unreadable variable line {line!r}")
            names.append(parts[1])
            kinds.append(parts[2])
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path} has no variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path} holds complex data")
    if len(names) != count:
        raise RawError(f"{path} lists {len(names)} variables, not {count}")
    payload = data[marker + len(b"Binary:\n"):]
    if len(payload) % 8:
        raise RawError(f"{path} is cut off inside a value")
    values = array("d")
    values.frombytes(payload)
    if sys.byteorder != "little":
        values.byteswap()
    if points < 1 or len(values) != count * points:
        raise RawError(f"{path} holds {len(values)} values, not {count} x {points}")
    last = values[-count:]
    if not all(math.isfinite(value) for value in last):
        raise RawError(f"{path} holds a value that is not finite")
    # The first vector is the plot's scale (time, or the swept source), never a net
    return {name: (kind, value) for name, kind, value in zip(names[1:], kinds[1:], last[1:])}


def node_voltages(point):
    """Circuit nets of a point, without device-internal nodes, currents or other vectors."""
    nets = {}
    for name, (kind, value) in point.items():
        if kind != "voltage" or "#" in name:
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        nets[name] = value
    if not nets:
        raise RawError("the raw file holds no node voltage")
    return nets


def settled_deck(deck_text, nets, flag=None):
    """The deck with a nodeset for every net placed just before its .end line.

    A flag (NAME or NAME=VALUE), if given, is set in a control section of its
    own after the title line, so that the deck's main control section can tell
    the pass it is in.
    """
    lines = deck_text.rstrip("\n").split("\n")
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise RawError("the deck does not close with .end")
    nodesets = [f".nodeset v({name})={value:.12g}" for name, value in sorted(nets.items())]
    head = [lines[0]]
    if flag is not None:
        name, _, value = flag.partition("=")
        if not name.isidentifier() or (value and not value.isidentifier()):
            raise RawError(f"unusable flag {flag!r}")
        setting = f"set {name} = {value}" if value else f"set {name}"
        head += [".control", setting, ".endc"]
    return "\n".join(head + lines[1:-1] + nodesets + [lines[-1]]) + "\n"


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: settle_nodeset.py RAW DECK OUTPUT [FLAG]", file=sys.stderr)
        return 2
    raw, deck, output = argv[1:4]
    flag = argv[4] if len(argv) == 5 else None
    try:
        nets = node_voltages(read_last_point(raw))
        with open(deck) as handle:
            text = settled_deck(handle.read(), nets, flag)
    except (RawError, OSError) as error:
        print(f"settle_nodeset: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    print(f"settle_nodeset: {len(nets)} nodesets written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
