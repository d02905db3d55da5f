#!/usr/bin/env python3
"""Makes the netlist that rload signs off with from Magic's extraction.

usage: python3 layout/tank.py EXTRACTED SCHEMATIC WIRE OUTPUT

Every varactor (an sg13_lv_nmos whose gate is tank_p or tank_n) gets rfmode=1, and each
arm's gates move behind the tank wiring estimate of WIRE.
"""

import re
import sys

ARMS = ("tank_p", "tank_n")
DEVICE = re.compile(r"^[Xx]\S*\s+((?:\S+\s+)+?)(sg13_lv_nmos|sg13_lv_pmos|rppd)((?:\s+\w+=\S+)*)\s*$")
CAPACITOR = re.compile(r"^C\S*\s+\S+\s+\S+\s+[-+0-9.eE]+\s*$")
FLOATING = re.compile(r"^Rfloat\S*\s+\S+\s+0\s+1e15\s*$")


# the kit's Rparasitic is R1 1 2 R=r*res_rpara TC1=0.00353, and res_rpara is 1 at every corner
# of cornerRES.lib; it is written out as that element because signoff's pex reader neither
# knows Rparasitic nor evaluates its expression
WIRE = "Rwire_{arm} tank_{arm} tank_{arm}_gates {r:.4f} tc1=0.00353"


class NetlistError(Exception):
    pass


def varactors(lines):
    """Gate nets of the sg13_lv_nmos instances with rfmode=1, each as a list."""
    gates = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "xX" and "sg13_lv_nmos" in fields and "rfmode=1" in fields:
            gates.append(fields[2])
    return gates


def arms_of(gates):
    return {arm: gates.count(arm) for arm in ARMS}


def read_wire(path):
    values = {}
    for line in open(path):
        match = re.match(r"^(tank_[pn]) = ([0-9.]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if set(values) != set(ARMS):
        raise NetlistError(f"{path}: no estimate for {sorted(set(ARMS) - set(values))}")
    return values


def mend(lines, wire):
    out, count, frame = [], {arm: 0 for arm in ARMS}, []
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        if not text.strip() or text.startswith("*") or CAPACITOR.match(text) or FLOATING.match(text):
            out.append(text)
            continue
        if text.startswith(".subckt rload "):
            frame.append("subckt")
            out.append(text)
            out.append("* tank wiring estimate, the kit's Rparasitic written out")
            for arm in ARMS:
                out.append(WIRE.format(arm=arm[-1], r=wire[arm]))
            continue
        if text == ".ends rload":
            frame.append("ends")
            out.append(text)
            continue
        match = DEVICE.match(text)
        if not match:
            raise NetlistError(f"line {number} cannot be read: {text}")
        fields = text.split()
        if match.group(2) == "sg13_lv_nmos" and len(fields) > 2 and fields[2] in ARMS:
            count[fields[2]] += 1
            fields[2] += "_gates"
            if "rfmode=1" not in fields:
                fields = [field for field in fields if not field.startswith("rfmode=")]
                fields.append("rfmode=1")
        out.append(" ".join(fields))
    if frame != ["subckt", "ends"]:
        raise NetlistError("the netlist is not one rload subcircuit")
    return out, count


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    extracted, schematic, wire_file, output = argv
    try:
        wire = read_wire(wire_file)
        expected = arms_of(varactors(open(schematic).readlines()))
        lines, found = mend(open(extracted).readlines(), wire)
        if found != expected:
            raise NetlistError(f"varactors per arm {found}, the schematic has {expected}")
    except (OSError, NetlistError) as error:
        print(f"tank.py: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"tank.py: {sum(found.values())} varactors with rfmode=1, wiring "
          + ", ".join(f"{arm} {wire[arm]:.4f} ohm" for arm in ARMS))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
