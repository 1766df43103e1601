"""Capacitance on each tank node of an extracted netlist, by the node at its other end.

    python3 -m ciera_measure.nodecap build/layout/ciera_array.spice
"""

import re
import sys

from ciera_measure.errors import MeasureError

TANKS = [f"{side}{k}" for k in range(4) for side in "PN"]
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnu]?)F?$", re.IGNORECASE)


def femtofarads(text):
    match = VALUE.match(text)
    if not match:
        raise MeasureError(f"capacitance {text!r} is not a number")
    unit = match.group(2).lower()
    return float(match.group(1)) * (SCALE[unit] if unit else 1e15)


def node_capacitance(lines):
    """{node: {other node: fF}} from the netlist's plain capacitors."""
    table = {}
    for line in lines:
        if not line[:1] in "cC" or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise MeasureError(f"capacitor line too short: {line.strip()!r}")
        a, b, value = fields[1], fields[2], femtofarads(fields[3])
        for node, other in ((a, b), (b, a)):
            row = table.setdefault(node, {})
            row[other] = row.get(other, 0.0) + value
    return table


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m ciera_measure.nodecap NETLIST", file=sys.stderr)
        return 2
    try:
        with open(sys.argv[1]) as handle:
            table = node_capacitance(handle)
        missing = [node for node in TANKS if node not in table]
        if missing:
            raise MeasureError(f"no capacitance on {', '.join(missing)}")
    except (OSError, MeasureError) as error:
        print(f"nodecap: {error}", file=sys.stderr)
        return 1
    for node in TANKS:
        row = table[node]
        largest = sorted(row.items(), key=lambda item: -item[1])[:4]
        print(f"{node}_fF = {sum(row.values()):.1f}  (" +
              ", ".join(f"{other} {value:.1f}" for other, value in largest) + ")")
    return 0


if __name__ == "__main__":
    sys.exit(main())
