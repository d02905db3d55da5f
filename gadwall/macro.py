"""Figures of the four-channel macro from AC runs that drive one port at a time.

Each run of a steering angle writes ac_STEERING_PORT.txt for PORT 0 to 3 (an antenna port) and
out (the combiner port), with the differential voltage of the combiner port and of the four
channel outputs. Every port is driven by 2 V differential behind 100 ohm, so a voltage across a
100 ohm port is the wave ratio from the driven port.
"""

import sys
import textwrap
import zipfile
from pathlib import Path

import numpy as np

from . import MeasurementError
from .array import BAND, CENTRE, TOLERANCE, array_factor, gain_loss_db, pointing_error, save_indexed
from .spdata import read_vectors

ELEMENTS = 4
DRIVEN = ("0", "1", "2", "3", "out")
COLUMNS = 1 + ELEMENTS
IDEAL_COMBINING_DB = 10 * np.log10(ELEMENTS)


def read_runs(folder, steering):
    """Frequency and voltages (driven port, point, column) of one steering angle's runs."""
    runs = [read_vectors(folder / f"ac_{steering}_{port}.txt", COLUMNS) for port in DRIVEN]
    frequency = runs[0][0]
    if any(not np.array_equal(other, frequency) for other, _ in runs[1:]):
        raise MeasurementError(f"{folder}: the runs of steering {steering} differ in frequency")
    for point in (BAND[0], CENTRE, BAND[1]):
        if np.min(np.abs(frequency - point)) > TOLERANCE:
            raise MeasurementError(f"{folder}: steering {steering} has no point at {point / 1e9:g} GHz")
    return frequency, np.stack([values for _, values in runs])


def centre_index(frequency):
    return int(np.argmin(np.abs(np.asarray(frequency) - CENTRE)))


def path_transfers(voltages):
    """Transfer from each antenna port to the combiner port, (point, element)."""
    return voltages[:ELEMENTS, :, 0].T


def output_reflection(voltages):
    return voltages[ELEMENTS, :, 0] - 1.0


def return_loss_db(reflection):
    """Lowest return loss over the points."""
    return float(np.min(-20 * np.log10(np.abs(reflection))))


def isolation_db(voltages):
    """Lowest ratio, over pairs and points, of the driven channel's output voltage to that of
    another channel's output."""
    outputs = np.abs(voltages[:ELEMENTS, :, 1:])
    if np.any(outputs == 0):
        raise MeasurementError("a channel output has no voltage at all")
    worst = np.inf
    for driven in range(ELEMENTS):
        for other in range(ELEMENTS):
            if other != driven:
                ratio = outputs[driven, :, driven] / outputs[driven, :, other]
                worst = min(worst, float(np.min(20 * np.log10(ratio))))
    return worst


def coherent_gain_db(transfers):
    """Gain at broadside with every antenna port driven in phase, against one port's power."""
    total = np.abs(np.sum(transfers, axis=-1))
    if np.any(total == 0):
        raise MeasurementError("the paths cancel at broadside")
    return float(20 * np.log10(total))


def combiner_loss_db(coherent_db, channel_s21_db):
    """Loss of the combiner beyond its ideal 6 dB, from the broadside gain and one channel's S21."""
    return channel_s21_db + IDEAL_COMBINING_DB - coherent_db


def beam(transfers, angle_deg, frequency):
    """Pointing error (deg) and gain loss (dB) at every point, against ideal elements."""
    return (pointing_error(transfers, angle_deg, frequency),
            gain_loss_db(transfers, angle_deg, frequency))


# record of make macro

REPORTED = (57e9, 60e9, 64e9)
PATTERN_ANGLES_DEG = (-60.0, -30.0, 0.0, 30.0, 60.0)
ARRIVAL_DEG = np.linspace(-90.0, 90.0, 721)
SWEEP_KEYS = ("angles_deg", "frequency", "transfers", "model", "codes")


def read_sweep(path):
    """Checked contents of the macro bench's npz: angles, frequency, transfers and model weights
    (angle, point, element) and codes (angle, element)."""
    try:
        with np.load(path, allow_pickle=False) as data:
            missing = [key for key in SWEEP_KEYS if key not in data.files]
            if missing:
                raise MeasurementError(f"{path}: no {', '.join(missing)} in the file")
            contents = {key: data[key] for key in SWEEP_KEYS}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise MeasurementError(f"{path}: not a readable npz archive ({error})") from None
    angles, frequency = contents["angles_deg"], contents["frequency"]
    shape = (len(angles), len(frequency), ELEMENTS)
    if contents["transfers"].shape != shape or contents["model"].shape != shape or \
            contents["codes"].shape != (len(angles), ELEMENTS):
        raise MeasurementError(f"{path}: the arrays do not match {len(angles)} angles and "
                               f"{len(frequency)} points")
    if not all(np.all(np.isfinite(contents[key])) for key in SWEEP_KEYS):
        raise MeasurementError(f"{path}: a value is not finite")
    for point in REPORTED:
        if np.min(np.abs(frequency - point)) > TOLERANCE:
            raise MeasurementError(f"{path}: no point at {point / 1e9:g} GHz")
    return contents


def sweep_figures(contents):
    """Pointing error and gain loss of transistors and model, (angle, point) each."""
    frequency = contents["frequency"]
    figures = {"error": [], "loss": [], "model_error": [], "model_loss": []}
    for angle, transfers, weights in zip(contents["angles_deg"], contents["transfers"], contents["model"]):
        error, loss = beam(transfers, angle, frequency)
        model_error, model_loss = beam(weights, angle, frequency)
        for name, values in zip(figures, (error, loss, model_error, model_loss)):
            figures[name].append(values)
    return {name: np.array(values) for name, values in figures.items()}


def pattern_db(weights, frequency_index, frequency, reference):
    """Gain of the array at every arrival angle in dB against a reference magnitude."""
    factor = array_factor(weights[frequency_index], ARRIVAL_DEG, frequency[frequency_index])
    return 20 * np.log10(np.maximum(np.abs(factor), 1e-12) / reference)


def write_record(contents, folder, source):
    folder.mkdir(parents=True, exist_ok=True)
    frequency, angles = contents["frequency"], contents["angles_deg"]
    figures = sweep_figures(contents)
    indices = [int(np.argmin(np.abs(frequency - point))) for point in REPORTED]

    with open(folder / "pointing.csv", "w") as handle:
        handle.write(f"# generated by gadwall.macro from {source}; do not edit\n")
        handle.write("angle_deg,codes," + ",".join(
            f"{name}_{point / 1e9:g}ghz" for point in REPORTED
            for name in ("pointing_deg", "model_pointing_deg", "gain_loss_db")) + "\n")
        for a, angle in enumerate(angles):
            values = ",".join(f"{figures['error'][a, k]:.4f},{figures['model_error'][a, k]:.4f},"
                              f"{figures['loss'][a, k]:.4f}" for k in indices)
            codes = " ".join(str(code) for code in contents["codes"][a])
            handle.write(f"{angle:g},{codes},{values}\n")

    lines = [
        f"# Four-channel macro, {source}",
        "",
        f"The macro is steered from {angles[0]:g} to {angles[-1]:g} deg in {len(angles)} steps with the "
        "60 GHz states of the code table, and each steering keeps its states over the band. The "
        "transistor figures come from one AC run for each antenna port and the array factor of "
        "the four paths to the combiner port. The model figures come from the model built from "
        "the block runs at the same corner, with four equal elements. Pointing error and gain "
        "loss are taken against ideal elements, as in the array prediction. Generated by "
        "gadwall.macro.",
        "",
        "| Frequency | Worst pointing error, transistors (deg) | Worst pointing error, model (deg) "
        "| Largest difference (deg) | Worst gain loss, transistors (dB) |",
        "|---|---|---|---|---|",
    ]
    for point, k in zip(REPORTED, indices):
        lines.append(f"| {point / 1e9:g} GHz | {np.abs(figures['error'][:, k]).max():.3f} "
                     f"| {np.abs(figures['model_error'][:, k]).max():.3f} "
                     f"| {np.abs(figures['error'][:, k] - figures['model_error'][:, k]).max():.3f} "
                     f"| {figures['loss'][:, k].max():.3f} |")
    (folder / "macro.md").write_text("\n".join(lines) + "\n")
    plot_patterns(contents, folder / "pattern.png", source)
    return figures


def plot_patterns(contents, path, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, angles = contents["frequency"], list(contents["angles_deg"])
    centre = centre_index(frequency)
    broadside = angles.index(0.0)
    references = {key: np.abs(np.sum(contents[key][broadside, centre])) for key in ("transfers", "model")}
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")
    for steering, colour in zip(PATTERN_ANGLES_DEG, colours):
        a = angles.index(steering)
        axes.plot(ARRIVAL_DEG, pattern_db(contents["transfers"][a], centre, frequency,
                                          references["transfers"]),
                  color=colour, linewidth=1.0, label=f"{steering:+g} deg")
        axes.plot(ARRIVAL_DEG, pattern_db(contents["model"][a], centre, frequency,
                                          references["model"]),
                  color=colour, linewidth=1.0, linestyle="--")
    axes.set_xlim(-90, 90)
    axes.set_ylim(-30, 3)
    axes.set_xlabel("Arrival angle (deg)")
    axes.set_ylabel("Gain at 60 GHz against broadside (dB)")
    # a source that names its run and commit is longer than one line of the plot's width
    axes.set_title(textwrap.fill(source, 95) + "\nsolid transistors, dashed model", fontsize=7)
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(fontsize=7, ncol=5, loc="lower center")
    figure.tight_layout()
    save_indexed(figure, path)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m gadwall.macro RUN_FOLDER OUT_FOLDER SOURCE", file=sys.stderr)
        return 2
    try:
        contents = read_sweep(Path(argv[0]) / "macro.npz")
        if any(angle not in list(contents["angles_deg"]) for angle in PATTERN_ANGLES_DEG):
            raise MeasurementError("the sweep lacks one of the pattern's steering angles")
        figures = write_record(contents, Path(argv[1]), argv[2])
    except MeasurementError as error:
        print(f"gadwall.macro: {error}", file=sys.stderr)
        return 1
    centre = centre_index(contents["frequency"])
    print(f"largest pointing difference at 60 GHz "
          f"{np.abs(figures['error'][:, centre] - figures['model_error'][:, centre]).max():.3f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
