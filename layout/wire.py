#!/usr/bin/env python3
"""Prints tank_wire_ohm, the larger tank wiring resistor of the rload netlist being simulated."""

import os
import re
import sys

WIRE = re.compile(r"^Rwire_[pn]\s+(tank_[pn])\s+\1_gates\s+([0-9.eE+-]+)\s+tc1=0.00353\s*$", re.I)


def main():
    path = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        lines = open(path).readlines()
    except OSError as error:
        print(f"wire.py: no netlist: {error}", file=sys.stderr)
        return 1
    values = {}
    for line in lines:
        match = WIRE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if sorted(values) != ["tank_n", "tank_p"]:
        print(f"wire.py: {path} has no tank wiring resistor on both arms", file=sys.stderr)
        return 1
    for arm, value in sorted(values.items()):
        print(f"{arm}_wire_ohm = {value:.6g}")
    print(f"tank_wire_ohm = {max(values.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
