#!/usr/bin/env python3
"""Whole-macro deck with the regulation loop broken at the amplifier's vfb gate"""

import sys

import settle_nodeset

TOP = "kusolar"
AMPLIFIER = "error_amp"
# Position of vfb among the amplifier's ports: vin vaux vss vref vfb nbias irep gate
FEEDBACK_PORT = 4
FEEDBACK_NET = "vfb"
BROKEN_NET = "vfbamp"
INJECTION = f"vinject {BROKEN_NET} {FEEDBACK_NET} dc 0 ac 1"


def broken_deck(deck_text):
    """The deck with the amplifier's vfb gate fed through a series AC source inside the top level.

    The dark start nodesets are dropped, because the settled ones replace them.
    """
    lines = [line for line in deck_text.split("\n") if not line.lower().startswith(".nodeset")]
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] == [".subckt", TOP]]
    if len(starts) != 1:
        raise settle_nodeset.RawError(f"the deck holds {len(starts)} definitions of {TOP}")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] == [".ends"]), None)
    if end is None:
        raise settle_nodeset.RawError(f"the definition of {TOP} has no .ends")
    amplifiers = [index for index in range(start + 1, end)
                  if lines[index].split()[-1:] == [AMPLIFIER]
                  and lines[index][:1].lower() == "x"]
    if len(amplifiers) != 1:
        raise settle_nodeset.RawError(f"{TOP} places {len(amplifiers)} instances of {AMPLIFIER}")
    index = amplifiers[0]
    fields = lines[index].split()
    nodes = fields[1:-1]
    if len(nodes) <= FEEDBACK_PORT or nodes[FEEDBACK_PORT] != FEEDBACK_NET:
        raise settle_nodeset.RawError(f"the {AMPLIFIER} instance does not take {FEEDBACK_NET} "
                                      f"at port {FEEDBACK_PORT + 1}: {lines[index]!r}")
    nodes[FEEDBACK_PORT] = BROKEN_NET
    lines[index] = " ".join([fields[0]] + nodes + [fields[-1]])
    lines.insert(index + 1, INJECTION)
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        print("usage: loop_break.py RAW DECK OUTPUT", file=sys.stderr)
        return 2
    raw, deck, output = argv[1:]
    try:
        nets = settle_nodeset.node_voltages(settle_nodeset.read_last_point(raw))
        with open(deck) as handle:
            text = settle_nodeset.settled_deck(broken_deck(handle.read()), nets, "settled")
    except (settle_nodeset.RawError, OSError) as error:
        print(f"loop_break: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    print(f"loop_break: loop broken at the {AMPLIFIER} vfb gate, "
          f"{len(nets)} nodesets written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
