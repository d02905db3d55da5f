#!/usr/bin/env python3
"""Makes the netlist that rload signs off with from Magic's extraction.

usage: python3 layout/tank.py EXTRACTED SCHEMATIC WIRE OUTPUT

Every varactor (an sg13_lv_nmos whose gate is tank_p or tank_n) gets rfmode=1, and each
arm's gates move behind the tank wiring estimate of WIRE.

The varactors of one bit and arm lie in parallel on the same four nets, and are written as one
instance with m set to their count, as LVS merges parallel devices. The kit passes m to the
model's mult, so the nominal circuit is the same (the rload bench at tt prints the same figures
to every digit), and the junction geometry of merged devices is shared out evenly, which keeps
each net's total area and perimeter. Under mismatch the kit draws one delvto and factuo for the
instance with its sigma divided by sqrt(m): the variance of the bit's summed capacitance is
that of its units drawn apart, to first order, though each sample draws other numbers. Magic
lumps a net's diffusion onto one device and gives the others as=0, for which the kit computes
its own geometry, so those two kinds merge apart. Devices with rfmode=0 (inverters and dummies)
keep their own instances.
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


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.I)
SHARED = ("as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def merge(lines):
    """Parallel rfmode=1 varactors as one instance with m; other lines as they were."""
    out, groups = [], {}
    for text in lines:
        fields = text.split()
        if not (fields and fields[0][0] in "xX" and "rfmode=1" in fields):
            out.append(text)
            continue
        nets, model = fields[1:5], fields[5]
        params = dict(field.split("=", 1) for field in fields[6:])
        if "m" in params:
            raise NetlistError(f"{fields[0]} already has m")
        # the kit computes its own junction geometry for a device given as=0, so those
        # devices merge only with each other
        given = value(params.get("as", "0")) > 1e-50
        key = (model, *nets, given, *sorted((k, v) for k, v in params.items() if k not in SHARED))
        if key not in groups:
            groups[key] = {"name": fields[0], "nets": nets, "model": model, "params": params,
                           "count": 0, "shared": {k: 0.0 for k in SHARED}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for name in SHARED:
            group["shared"][name] += value(params.get(name, "0"))
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        for name in SHARED:
            params[name] = f"{group['shared'][name] / group['count']:.6e}"
        params["m"] = str(group["count"])
        merged.append(" ".join([group["name"], *group["nets"], group["model"]]
                               + [f"{k}={v}" for k, v in params.items()]))
    return merged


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
        lines = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"tank.py: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    instances = sum(1 for line in lines if "rfmode=1" in line.split())
    print(f"tank.py: {sum(found.values())} varactors with rfmode=1 as {instances} instances, wiring "
          + ", ".join(f"{arm} {wire[arm]:.4f} ohm" for arm in ARMS))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
