#!/usr/bin/env python3
"""Estimated wire loads of the leaf cells"""

import argparse
import pathlib
import re
import sys

BASE_F = 1.0e-15
PER_TERMINAL_F = 0.5e-15
PER_FINGER_F = 0.1e-15
HEADING = "* Estimate the wire loads (written by tools/wire_load.py)"
PREFIX = "cwire_"

# Terminals that carry a wire, by device, in netlist order
WIRED = {
    "sg13_lv_nmos": (True, True, True, False),
    "sg13_lv_pmos": (True, True, True, False),
    "sg13_hv_nmos": (True, True, True, False),
    "sg13_hv_pmos": (True, True, True, False),
    "rhigh": (True, True, False),
    "cap_cmim": (True, True),
}


class NetlistError(Exception):
    pass


def parse_cell(text):
    """Name, ports and device lines of the one subcircuit in a cell file."""
    lines = [line for line in text.splitlines()]
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("a cell file must hold exactly one subcircuit")
    header = lines[starts[0]].split()
    if len(header) < 3:
        raise NetlistError("the subcircuit has no ports")
    devices = []
    for line in lines[starts[0] + 1:ends[0]]:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower().startswith(PREFIX):
            continue
        if not words[0].lower().startswith("x"):
            raise NetlistError(f"unexpected element {words[0]}")
        model = next((word for word in words[1:] if word in WIRED), None)
        if model is None:
            raise NetlistError(f"{words[0]} uses no known device")
        nodes = words[1:words.index(model)]
        if len(nodes) != len(WIRED[model]):
            raise NetlistError(f"{words[0]} has {len(nodes)} nodes, not {len(WIRED[model])}")
        fingers = 1
        for word in words:
            match = re.fullmatch(r"ng=(\d+)", word)
            if match:
                fingers = int(match.group(1))
        devices.append((words[0], model, nodes, fingers))
    return header[1], header[2:], devices, (starts[0], ends[0])


def wire_loads(ports, devices):
    """Capacitance to ground of every net except the ground net itself."""
    ground = "vss" if "vss" in ports else "0"
    terminals = {}
    fingers = {}
    for _name, model, nodes, count in devices:
        for node, wired in zip(nodes, WIRED[model]):
            if not wired:
                continue
            terminals[node] = terminals.get(node, 0) + 1
            if count > 1:
                fingers[node] = fingers.get(node, 0) + count
    for port in ports:
        terminals.setdefault(port, 0)
    loads = {}
    for net, count in terminals.items():
        if net in ("vss", "0"):
            continue
        loads[net] = BASE_F + PER_TERMINAL_F * count + PER_FINGER_F * fingers.get(net, 0)
    return ground, loads


def section(ports, devices):
    ground, loads = wire_loads(ports, devices)
    lines = [HEADING]
    for net in sorted(loads):
        lines.append(f"{PREFIX}{net} {net} {ground} {loads[net] * 1e15:.1f}f")
    return lines


def updated(text):
    """The cell text with its wire-load section written afresh before .ends."""
    _cell, ports, devices, (start, end) = parse_cell(text)
    lines = text.splitlines()
    body = lines[start + 1:end]
    if HEADING in body:
        cut = body.index(HEADING)
        body = body[:cut]
        while body and not body[-1].strip():
            body.pop()
    elif any(line.split() and line.split()[0].lower().startswith(PREFIX) for line in body):
        raise NetlistError("wire loads found without their heading")
    while body and not body[-1].strip():
        body.pop()
    new = lines[:start + 1] + body + [""] + section(ports, devices) + [""] + lines[end:]
    return "\n".join(new) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Write or check the wire loads of the cells")
    parser.add_argument("cells", nargs="+", type=pathlib.Path)
    parser.add_argument("--check", action="store_true", help="fail if a cell is out of date")
    args = parser.parse_args(argv)
    stale = []
    for path in args.cells:
        try:
            text = path.read_text()
            new = updated(text)
        except (OSError, NetlistError) as error:
            print(f"wire_load: {path}: {error}", file=sys.stderr)
            return 1
        if new != text:
            stale.append(path)
            if not args.check:
                path.write_text(new)
        print(f"wire_load: {path} {'out of date' if new != text and args.check else 'ok'}")
    if args.check and stale:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
