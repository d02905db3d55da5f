"""Array elements drawn from the channel model at one corner, for gadwall.array.

Run as `python3 -m gadwall.elements MODEL_RUNS CORNER OUT_FOLDER SOURCE`, where MODEL_RUNS is
the model bench's folder of `signoff sim ... model --samples N` (CORNER and CORNER_sample_K
inside). The nominal run gives the model and the mismatch samples size its spread.
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, model
from .codes import read_table
from .figures import phase_deg, rms_phase_error
from .post import TABLE

DRAWS = 100
SEED = 2026
ELEMENTS = 4
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def sample_folders(runs, corner):
    folders = sorted((path for path in Path(runs).glob(f"{corner}_sample_*") if path.is_dir()),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not (Path(runs) / corner).is_dir():
        raise MeasurementError(f"{runs}: no nominal run at {corner}")
    return folders


def printed(folder, name):
    """A figure that the model bench printed in a run's command.log."""
    try:
        figures = dict(FIGURE.findall((folder / "command.log").read_text()))
    except OSError as error:
        raise MeasurementError(f"{folder}: {error.strerror}") from None
    try:
        return float(figures[name])
    except (KeyError, ValueError):
        raise MeasurementError(f"{folder}: no figure {name} in command.log") from None


def responses(channel, spread, codes, generator, draws=DRAWS):
    """S21 of every table state, (draws, elements, states, frequencies)."""
    out = np.empty((draws, ELEMENTS, len(codes), len(channel.frequency)), complex)
    for index in range(draws):
        for element in range(ELEMENTS):
            drawn = model.draw(channel, spread, generator)
            out[index, element] = [drawn.s21(code) for code in codes]
    return out


def run(runs, corner, folder, source):
    runs, folder = Path(runs), Path(folder)
    samples = sample_folders(runs, corner)
    channel = model.load_saved(runs / corner / "model.json")
    spread = model.spread_from_samples([model.load_saved(path / "model.json") for path in samples])
    codes, targets = read_table(TABLE)
    drawn = responses(channel, spread, codes, np.random.default_rng(SEED))

    centre = model.centre_index(channel.frequency)
    predicted = [rms_phase_error(phase_deg(element[:, centre]), targets)
                 for element in drawn.reshape(-1, len(codes), len(channel.frequency))]
    measured = [printed(path, "channel_rms_phase_deg") for path in samples]

    folder.mkdir(parents=True, exist_ok=True)
    np.savez(folder / "responses.npz", frequency=channel.frequency, responses=drawn,
             targets_deg=targets, source=source)
    rows = [f"# Mismatch spread of the model, {source}", "",
            f"Sized from {len(samples)} mismatch samples of the block runs at {corner}, drawn "
            f"{drawn.shape[0] * ELEMENTS} times with seed {SEED}.", "",
            "| term | standard deviation |", "|---|---|",
            f"| unit capacitance at c_max | {spread.unit_on * 1e18:.2f} aF |",
            f"| unit capacitance at c_min | {spread.unit_off * 1e18:.2f} aF |"]
    rows += [f"| {name} gain, phase | {spread.gain_db[name]:.3f} dB, {spread.phase_deg[name]:.3f} deg |"
             for name in model.SPREAD_TERMS]
    rows += ["", "| RMS phase error at 60 GHz | least | median | greatest |", "|---|---|---|---|",
             f"| model, {len(predicted)} draws | {min(predicted):.2f} deg | {np.median(predicted):.2f} deg "
             f"| {max(predicted):.2f} deg |",
             f"| transistors, {len(measured)} samples | {min(measured):.2f} deg | {np.median(measured):.2f} deg "
             f"| {max(measured):.2f} deg |", ""]
    (folder / "spread.md").write_text("\n".join(rows))
    print("\n".join(rows))


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m gadwall.elements MODEL_RUNS CORNER OUT_FOLDER SOURCE", file=sys.stderr)
        return 2
    try:
        run(*argv)
    except MeasurementError as error:
        print(f"gadwall.elements: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
