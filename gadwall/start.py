"""A start for Newton from the channel's own operating points at the same corner and sample.

Direct Newton from the simulator's own start fails at ss_hot, ss_cold, ff_cold and every
sign=1 code (doc/failures.rst), and dynamic gmin stepping then takes 200 to 530 iterations an
operating point. One operating point of each sign state, solved that way, gives .nodeset lines
for the nets on the channel's pins and of its active blocks and the thermal node of every HBT,
and from there direct Newton converges in about 30 iterations at every code of that sign. A
start halfway between the two sign states sends Newton to NaN at tt, so each sign keeps its own.

Only the start changes: ngspice releases the nodesets and iterates to its own tolerances, so
the operating point is the one the simulator would find from its own start.
"""

import math

from . import MeasurementError


def read_operating_point(path):
    """Node voltages of an ASCII rawfile of one operating point, as {node: volts}.

    Only plain node voltages are kept: v(name) without the '#' of a device's inner node.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError(f"{path}: not an ASCII rawfile") from None
    if points != 1:
        raise MeasurementError(f"{path}: {points} points, expected one operating point")
    if values_at + count > len(lines) or names_at + count > len(lines):
        raise MeasurementError(f"{path}: cut short")
    voltages = {}
    for k in range(count):
        fields = lines[names_at + k].split()
        value_field = lines[values_at + k].split()
        if len(fields) < 3 or not value_field or fields[0] != str(k):
            raise MeasurementError(f"{path}: garbled variable {k}")
        try:
            value = float(value_field[-1])
        except ValueError:
            raise MeasurementError(f"{path}: garbled value of {fields[1]}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {fields[1]} is {value}")
        name = fields[1]
        if fields[2] == "voltage" and name.startswith("v(") and name.endswith(")") and "#" not in name:
            voltages[name[2:-1]] = value
    if not voltages:
        raise MeasurementError(f"{path}: no node voltages")
    return voltages


def chosen(node, within, leave):
    """Whether a node gets a .nodeset: a net of the instance or of one of its blocks, or the
    thermal node t of a device in a block, and not under a block in leave.
    """
    if not node.startswith(within) or any(node.startswith(within + block + ".") for block in leave):
        return False
    parts = node[len(within):].split(".")
    return len(parts) <= 2 or (len(parts) == 3 and parts[2] == "t")


def nodesets(point, within, leave=(), pins=()):
    """.nodeset lines at an operating point, for the nets on the instance's pins and the nodes
    that chosen() keeps.

    within is the instance's prefix, such as "xchannel.". The bench's other nodes get none: its
    sources set them, and KLU refuses a .nodeset on a node with no diagonal element in the
    matrix, such as one that only an ideal source drives. Each .nodeset costs ngspice a scan of
    the node list at every load, so the inner nodes of passive devices and the blocks in leave,
    which Newton solves from its own start, get none.
    """
    missing = set(pins) - set(point)
    if missing:
        raise MeasurementError(f"no pin net {', '.join(sorted(missing))} in the operating point")
    lines = [f".nodeset v({node})={point[node]:.9g}"
             for node in sorted(point) if node in pins or chosen(node, within, leave)]
    if not lines:
        raise MeasurementError(f"no node starts with {within!r} in the operating point")
    return lines
