"""Figures of the combiner bench, the two-way Wilkinson against its closed form and the tree.

Run as `python3 -m gadwall.combiner [RUN_FOLDER]` after benches/combiner.sp, from the project
root. The run folder defaults to $SIGNOFF_DIR.
"""

import itertools
import os
import sys
from pathlib import Path

import numpy as np
import skrf

from . import MeasurementError
from .figures import gain_db, phase_deg
from .logs import check_log
from .model import _defaults, spice_number
from .post import BAND, CENTRE
from .spdata import at_frequency, in_band, read_vectors
from .wilkinson import wilkinson

ROOT = Path(__file__).resolve().parent.parent
WILKINSON = ROOT / "models" / "wilkinson.spice"
Z0 = 50.0
ISOLATION_RESISTOR = 100.0
IDEAL_SPLIT_DB = 10 * np.log10(4)

# differential ports in the order of the deck's pins, p before n
PAIR_PORTS = ("sum", "a", "b")
TREE_PORTS = ("sum", "in0", "in1", "in2", "in3")

# a pin that is not driven must read exactly zero at its source
UNDRIVEN = 1e-12
RECIPROCITY = 1e-6


def line_parameters(path=WILKINSON):
    """Impedance, length, f0 and loss of the combiner's branches, from the model's defaults."""
    try:
        values = _defaults(path, "wilkinson")
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    try:
        return {"impedance": spice_number(values["z"]), "length": spice_number(values["len"]),
                "f0": spice_number(values["f0"]), "att_db_mm": spice_number(values["att"])}
    except KeyError as error:
        raise MeasurementError(f"{path}: the wilkinson has no default {error}") from None


def network(frequency, s, name):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0, name=name)


def differential(single_ended):
    """Sdd of a network whose pins come in p, n pairs, at 100 ohm."""
    pairs = single_ended.nports // 2
    mixed = single_ended.copy()
    mixed.se2gmm(p=pairs)
    return mixed.s[:, :pairs, :pairs]


def read_pair(folder):
    pins = 2 * len(PAIR_PORTS)
    frequency, values = read_vectors(folder / "pair.txt", pins * pins)
    return network(frequency, values.reshape(len(frequency), pins, pins), str(folder / "pair.txt"))


def from_drives(sources, pins):
    """S from one run per driven pin, each a (points, pins) array of source and pin voltages.

    Every pin has its own source behind z0, so the incident wave is the source voltage and
    the reflected wave is twice the pin voltage less the source voltage, both over 2 sqrt(z0).
    """
    count = len(sources)
    s = np.zeros((sources[0].shape[0], count, count), dtype=complex)
    for driven, (source, pin) in enumerate(zip(sources, pins)):
        others = np.delete(source, driven, axis=1)
        if np.any(np.abs(others) > UNDRIVEN) or np.any(np.abs(source[:, driven]) < 1e-3):
            raise MeasurementError(f"run {driven + 1} does not drive pin {driven + 1} alone")
        s[:, :, driven] = (2 * pin - source) / source[:, driven:driven + 1]
    asymmetry = np.abs(s - np.swapaxes(s, 1, 2)).max()
    if asymmetry > RECIPROCITY:
        raise MeasurementError(f"the driven runs give a non-reciprocal S (off by {asymmetry:.3g}), "
                               "so a run and its pin disagree")
    return s


def read_tree(folder):
    pins = 2 * len(TREE_PORTS)
    frequency, sources, voltages = None, [], []
    for driven in range(1, pins + 1):
        path = folder / f"tree_{driven}.txt"
        points, values = read_vectors(path, 2 * pins)
        if frequency is None:
            frequency = points
        elif not np.array_equal(points, frequency):
            raise MeasurementError(f"{path}: run at other frequencies than tree_1.txt")
        sources.append(values[:, :pins])
        voltages.append(values[:, pins:])
    return network(frequency, from_drives(sources, voltages), str(folder / "tree_*.txt"))


def lowest_isolation(frequency, sdd, ports, names):
    """(isolation in dB, pair, frequency) of the worst pair of the given ports, both directions."""
    worst = None
    for i, j in itertools.permutations(ports, 2):
        isolation = -gain_db(sdd[:, i, j])
        k = int(np.argmin(isolation))
        if worst is None or isolation[k] < worst[0]:
            worst = (float(isolation[k]), (names[j], names[i]), float(frequency[k]))
    return worst


def lowest_return_loss(frequency, sdd, names):
    losses = -gain_db(np.diagonal(sdd, axis1=1, axis2=2))
    point, port = np.unravel_index(np.argmin(losses), losses.shape)
    return float(losses[point, port]), names[port], float(frequency[point])


def pair_figures(pair, reference):
    """The two-way combiner's figures; reference is the closed form's S on pair's points."""
    centre = at_frequency(pair, CENTRE)
    band = in_band(pair, *BAND)
    sdd = differential(pair)
    frequency = pair.f[band]
    expected = reference[centre, 1, 0]

    figures = {}
    db_errors, deg_errors = [], []
    for branch in (1, 2):
        split = sdd[centre, branch, 0]
        name = PAIR_PORTS[branch]
        figures[f"combiner_split_db_{name}"] = float(gain_db(split))
        figures[f"combiner_split_deg_{name}"] = float(phase_deg(split))
        db_errors.append(abs(float(gain_db(split) - gain_db(expected))))
        deg_errors.append(abs(float(phase_deg(split / expected))))
    figures["analytic_split_db"] = float(gain_db(expected))
    figures["analytic_split_deg"] = float(phase_deg(expected))
    figures["combiner_split_error_db"] = max(db_errors)
    figures["combiner_split_error_deg"] = max(deg_errors)

    isolation, pair_names, at = lowest_isolation(frequency, sdd[band], (1, 2), PAIR_PORTS)
    figures["combiner_isolation_db"] = isolation
    figures["combiner_isolation_ghz"] = at / 1e9
    figures["combiner_isolation_db_60"] = float(-gain_db(sdd[centre, 1, 2]))
    figures["analytic_isolation_db_60"] = float(-gain_db(reference[centre, 1, 2]))

    return_loss, port, at = lowest_return_loss(frequency, sdd[band], PAIR_PORTS)
    figures["combiner_return_loss_db"] = return_loss
    figures["combiner_return_loss_ghz"] = at / 1e9
    print(f"# pair: isolation lowest from {pair_names[0]} to {pair_names[1]}, "
          f"return loss lowest at {port}")
    return figures


def tree_figures(tree):
    centre = at_frequency(tree, CENTRE)
    band = in_band(tree, *BAND)
    sdd = differential(tree)
    frequency = tree.f[band]

    figures = {}
    isolation, pair_names, at = lowest_isolation(frequency, sdd[band], (1, 2, 3, 4), TREE_PORTS)
    figures["tree_isolation_db"] = isolation
    figures["tree_isolation_ghz"] = at / 1e9

    losses = [float(-gain_db(sdd[centre, 0, branch]) - IDEAL_SPLIT_DB) for branch in (1, 2, 3, 4)]
    for branch, loss in enumerate(losses, 1):
        figures[f"tree_loss_db_{TREE_PORTS[branch]}"] = loss
    figures["tree_loss_db"] = max(losses)

    return_loss, port, at = lowest_return_loss(frequency, sdd[band], TREE_PORTS)
    figures["tree_return_loss_db"] = return_loss
    figures["tree_sum_return_loss_db"] = float((-gain_db(sdd[band, 0, 0])).min())
    print(f"# tree: isolation lowest from {pair_names[0]} to {pair_names[1]}, "
          f"return loss lowest at {port}")
    return figures


def measure(folder, model=WILKINSON):
    check_log(folder / "run.log")
    pair = read_pair(folder)
    reference = wilkinson(pair.f, resistor=ISOLATION_RESISTOR, z0=Z0, **line_parameters(model))
    figures = pair_figures(pair, reference)
    figures.update(tree_figures(read_tree(folder)))
    return figures


def main(argv):
    if len(argv) > 1:
        print("usage: python3 -m gadwall.combiner [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not Path(folder).is_dir():
        print(f"gadwall.combiner: no run folder {folder!r}", file=sys.stderr)
        return 2
    try:
        figures = measure(Path(folder))
    except MeasurementError as error:
        print(f"gadwall.combiner: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
