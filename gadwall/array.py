"""Beam pointing and gain of the four-element array built from the channel's code table.

Run as `python3 -m gadwall.array RESPONSES_NPZ OUT_FOLDER`. The npz holds `frequency` (Hz),
`responses` (draws, elements, states, frequencies), `targets_deg` and `source`.
"""

import io
import sys
import zipfile
import zlib
from pathlib import Path

import numpy as np

from . import MeasurementError
from .figures import STATES, wrap

CENTRE = 60e9
BAND = (57e9, 64e9)
REPORTED = (57e9, 60e9, 64e9)
TOLERANCE = 1e6
ELEMENTS = 4
ANGLES_DEG = np.arange(-60.0, 61.0, 1.0)
KEYS = ("frequency", "responses", "targets_deg", "source")

# the peak is sought within WINDOW f0/f of the ideal sine, half the main lobe's half width
WINDOW = 0.25
GRID = 51
ACCURACY_DEG = 1e-6
ITERATIONS = 30


def required_phases(theta0_deg, elements=ELEMENTS):
    """Phase of each element that steers the beam to theta0 at f0, in degrees."""
    return -180.0 * np.arange(elements) * np.sin(np.radians(theta0_deg))


def choose_states(targets_deg, theta0_deg, elements=ELEMENTS):
    """State of each element, the one whose target is nearest the required phase."""
    targets = np.asarray(targets_deg, dtype=float)
    wanted = targets[0] + required_phases(theta0_deg, elements)
    distance = np.abs(wrap(wanted[:, None] - targets[None, :]))
    return np.argmin(distance, axis=1)


def ideal_sine(theta0_deg, frequency):
    """Sine of the angle where ideal elements steered to theta0 at f0 peak at this frequency."""
    sine = np.sin(np.radians(theta0_deg)) * CENTRE / np.asarray(frequency, dtype=float)
    if np.any(np.abs(sine) >= 1.0):
        raise MeasurementError("the ideal beam leaves visible space")
    return sine


def ideal_angle(theta0_deg, frequency):
    return np.degrees(np.arcsin(ideal_sine(theta0_deg, frequency)))


def _terms(weights, scale, sine):
    rate = np.pi * scale[..., None] * np.arange(weights.shape[-1])
    return weights * np.exp(1j * rate * sine[..., None]), rate


def array_factor(weights, theta_deg, frequency):
    """Complex array factor of weights (..., elements) at the angle and frequency."""
    weights = np.asarray(weights, dtype=complex)
    scale = np.asarray(frequency, dtype=float) / CENTRE
    sine = np.sin(np.radians(np.asarray(theta_deg, dtype=float)))
    scale, sine = np.broadcast_arrays(scale, sine)
    terms, _ = _terms(weights, scale, sine)
    return terms.sum(axis=-1)


def gain_loss_db(weights, theta0_deg, frequency):
    """Array gain against ideal elements at the ideal angle, as a loss in dB."""
    weights = np.asarray(weights, dtype=complex)
    power = np.sum(np.abs(weights) ** 2, axis=-1)
    if np.any(power <= 0.0):
        raise MeasurementError("every element has zero gain")
    factor = array_factor(weights, ideal_angle(theta0_deg, frequency), frequency)
    return -10.0 * np.log10(np.abs(factor) ** 2 / (weights.shape[-1] * power))


def pointing_error(weights, theta0_deg, frequency):
    """Angle of the peak of |AF| near the ideal angle, less the ideal angle, in degrees."""
    weights = np.asarray(weights, dtype=complex)
    scale = np.asarray(frequency, dtype=float) / CENTRE
    start = ideal_sine(theta0_deg, frequency)
    shape = np.broadcast_shapes(weights.shape[:-1], scale.shape, start.shape)
    weights = np.broadcast_to(weights, shape + weights.shape[-1:])
    scale = np.broadcast_to(scale, shape)
    start = np.broadcast_to(start, shape)
    peak = _refine(weights, scale, _coarse_peak(weights, scale, start))
    return np.degrees(np.arcsin(peak)) - np.degrees(np.arcsin(start))


def _coarse_peak(weights, scale, start):
    offsets = np.linspace(-WINDOW, WINDOW, GRID)
    grid = start[..., None] + offsets / scale[..., None]
    rate = np.pi * scale[..., None, None] * np.arange(weights.shape[-1])
    power = np.abs(np.sum(weights[..., None, :] * np.exp(1j * rate * grid[..., None]), axis=-1))
    best = np.argmax(power, axis=-1)
    if np.any((best == 0) | (best == GRID - 1)):
        raise MeasurementError("no main-lobe peak near the ideal angle")
    return np.take_along_axis(grid, best[..., None], axis=-1)[..., 0]


def _refine(weights, scale, sine):
    """Newton steps on |AF|^2 in sine space, from the coarse peak."""
    for _ in range(ITERATIONS):
        terms, rate = _terms(weights, scale, sine)
        factor = terms.sum(axis=-1)
        first = np.sum(1j * rate * terms, axis=-1)
        second = np.sum(-(rate ** 2) * terms, axis=-1)
        slope = 2.0 * np.real(first * np.conj(factor))
        curvature = 2.0 * np.real(second * np.conj(factor)) + 2.0 * np.abs(first) ** 2
        if np.any(curvature >= 0.0):
            raise MeasurementError("the beam has no clear peak near the ideal angle")
        step = -slope / curvature
        sine = sine + step
        if np.any(np.abs(sine) >= 1.0):
            raise MeasurementError("the beam peak leaves visible space")
        if np.all(np.degrees(np.abs(step) / np.sqrt(1.0 - sine ** 2)) < ACCURACY_DEG):
            return sine
    raise MeasurementError("the beam peak search did not settle")


def predict(responses, frequency, targets_deg, angles_deg):
    """Pointing error (deg) and gain loss (dB) of every draw, angle and frequency.

    responses holds the complex S21 with shape (draws, elements, states, frequencies). The
    states are chosen at f0 for each angle and kept over frequency. Both results have the shape
    (draws, angles, frequencies).
    """
    responses = np.asarray(responses)
    frequency = np.asarray(frequency, dtype=float)
    targets = np.asarray(targets_deg, dtype=float)
    angles = np.asarray(angles_deg, dtype=float)
    if responses.ndim != 4 or responses.shape[2] != len(targets) or \
            responses.shape[3] != len(frequency) or angles.ndim != 1:
        raise MeasurementError("responses must be (draws, elements, states, frequencies) "
                               "with a target per state and a frequency per point")
    if not (np.all(np.isfinite(responses)) and np.all(np.isfinite(frequency))
            and np.all(np.isfinite(targets)) and np.all(np.isfinite(angles))):
        raise MeasurementError("responses, frequencies, targets and angles must be finite")
    draws, elements = responses.shape[:2]
    chosen = np.array([choose_states(targets, angle, elements) for angle in angles])
    weights = np.moveaxis(responses[:, np.arange(elements)[None, :], chosen, :], 2, 3)

    errors = np.empty((draws, len(angles), len(frequency)))
    losses = np.empty_like(errors)
    theta0 = angles[:, None]
    for draw in range(draws):
        errors[draw] = pointing_error(weights[draw], theta0, frequency)
        losses[draw] = gain_loss_db(weights[draw], theta0, frequency)
    return errors, losses


def worst_by_magnitude(values, axis):
    """The signed value of largest magnitude along an axis."""
    index = np.expand_dims(np.argmax(np.abs(values), axis=axis), axis)
    return np.take_along_axis(values, index, axis=axis).squeeze(axis)


def by_angle(errors, losses):
    """Mean and worst over draws, per angle and frequency. Pointing errors keep their sign."""
    return {
        "pointing_mean_deg": errors.mean(axis=0),
        "pointing_worst_deg": worst_by_magnitude(errors, axis=0),
        "loss_mean_db": losses.mean(axis=0),
        "loss_worst_db": losses.max(axis=0),
    }


def summarize(errors, losses):
    """Worst and mean of |pointing error| and of the loss over draws and angles.

    Returns a dict of arrays over frequency and a dict of floats over all frequencies.
    """
    magnitude = np.abs(errors)
    per_frequency = {
        "pointing_worst_deg": magnitude.max(axis=(0, 1)),
        "pointing_mean_deg": magnitude.mean(axis=(0, 1)),
        "loss_worst_db": losses.max(axis=(0, 1)),
        "loss_mean_db": losses.mean(axis=(0, 1)),
    }
    band = {
        "pointing_worst_deg": float(magnitude.max()),
        "pointing_mean_deg": float(magnitude.mean()),
        "loss_worst_db": float(losses.max()),
        "loss_mean_db": float(losses.mean()),
    }
    return per_frequency, band


def read_responses(path):
    """Checked contents of a responses npz: (frequency, responses, targets_deg, source)."""
    try:
        data = np.load(path, allow_pickle=False)
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror or error}") from None
    except (ValueError, EOFError, zipfile.BadZipFile):
        raise MeasurementError(f"{path}: not a readable npz archive") from None
    if not isinstance(data, np.lib.npyio.NpzFile):
        raise MeasurementError(f"{path}: not an npz archive")
    with data:
        missing = [key for key in KEYS if key not in data.files]
        if missing:
            raise MeasurementError(f"{path}: no {', '.join(missing)} in the file")
        try:
            contents = {key: data[key] for key in KEYS}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error):
            raise MeasurementError(f"{path}: a member of the archive cannot be read") from None

    frequency, responses = contents["frequency"], contents["responses"]
    targets, source = contents["targets_deg"], contents["source"]
    if source.ndim != 0 or source.dtype.kind != "U" or not str(source).strip() or \
            "\n" in str(source):
        raise MeasurementError(f"{path}: source must be one line of text")
    if frequency.ndim != 1 or frequency.dtype.kind not in "iuf":
        raise MeasurementError(f"{path}: frequency must be a list of numbers")
    if targets.ndim != 1 or targets.dtype.kind not in "iuf" or len(targets) < STATES:
        raise MeasurementError(f"{path}: targets_deg must hold {STATES} or more values")
    shape = (ELEMENTS, len(targets), len(frequency))
    if responses.dtype.kind != "c" or responses.ndim != 4 or responses.shape[1:] != shape \
            or responses.shape[0] < 1:
        raise MeasurementError(
            f"{path}: responses must be complex with shape (draws, {ELEMENTS}, "
            f"{len(targets)}, {len(frequency)}), not {responses.dtype} {responses.shape}")
    for name in ("frequency", "responses", "targets_deg"):
        if not np.all(np.isfinite(contents[name])):
            raise MeasurementError(f"{path}: {name} holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency must rise")
    for point in (BAND[0], CENTRE, BAND[1]):
        if len(frequency) == 0 or np.min(np.abs(frequency - point)) > TOLERANCE:
            raise MeasurementError(f"{path}: the sweep must span 57 to 64 GHz with a 60 GHz point")
    return frequency.astype(float), responses, targets.astype(float), str(source)


def band_mask(frequency):
    return (frequency >= BAND[0] - TOLERANCE) & (frequency <= BAND[1] + TOLERANCE)


def write_csv(path, angles, frequency, figures, source):
    with open(path, "w") as handle:
        handle.write(f"# generated by gadwall.array from {source}; do not edit\n")
        handle.write("angle_deg,frequency_ghz,pointing_mean_deg,pointing_worst_deg,"
                     "loss_mean_db,loss_worst_db\n")
        names = ("pointing_mean_deg", "pointing_worst_deg", "loss_mean_db", "loss_worst_db")
        for a, angle in enumerate(angles):
            for k, point in enumerate(frequency):
                values = ",".join(f"{figures[name][a, k]:.5f}" for name in names)
                handle.write(f"{angle:g},{point / 1e9:.4f},{values}\n")


def write_summary(path, frequency, per_frequency, band, source, draws):
    rows = [(f"{point / 1e9:g} GHz", {name: per_frequency[name][_index(frequency, point)]
                                      for name in per_frequency}) for point in REPORTED]
    rows.append(("57 to 64 GHz", band))
    lines = [
        f"# Array prediction, {source}",
        "",
        f"Four elements at half a wavelength at 60 GHz are steered from {ANGLES_DEG[0]:g} to "
        f"{ANGLES_DEG[-1]:g} deg in 1 deg steps with the 60 GHz states, over {draws} "
        f"draw{'s' if draws != 1 else ''}. The table takes the pointing error as a magnitude, and "
        "the pointing plot shows it signed, as the draw of largest magnitude and the mean over "
        "the draws at each angle. The gain "
        "loss is against ideal elements of the same total power, so it counts the phase errors "
        "and the gain differences between the four elements, and leaves out the state-to-state "
        "gain error as a change of the array's gain with the steering angle (the RMS gain error "
        "of the states). Generated by gadwall.array.",
        "",
        "| Frequency | Worst pointing error (deg) | Mean pointing error (deg) "
        "| Worst gain loss (dB) | Mean gain loss (dB) |",
        "|---|---|---|---|---|",
    ]
    for label, values in rows:
        lines.append(f"| {label} | {values['pointing_worst_deg']:.3f} "
                     f"| {values['pointing_mean_deg']:.3f} | {values['loss_worst_db']:.3f} "
                     f"| {values['loss_mean_db']:.3f} |")
    Path(path).write_text("\n".join(lines) + "\n")


def _index(frequency, point):
    return int(np.argmin(np.abs(frequency - point)))


def plot(path, angles, frequency, worst, mean, label, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.5), dpi=100)
    for point, colour in zip(REPORTED, ("tab:blue", "tab:green", "tab:red")):
        k = _index(frequency, point)
        axes.plot(angles, worst[:, k], color=colour, linewidth=1.0,
                  label=f"{point / 1e9:g} GHz worst")
        axes.plot(angles, mean[:, k], color=colour, linewidth=1.0, linestyle="--",
                  label=f"{point / 1e9:g} GHz mean")
    axes.set_xlabel("Steering angle (deg)")
    axes.set_ylabel(label)
    axes.set_title(source, fontsize=9)
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    save_indexed(figure, path)


def save_indexed(figure, path):
    """Write a pyplot figure as a PNG of 64 indexed colours and close it."""
    import matplotlib.pyplot as plt
    from PIL import Image

    # an indexed palette keeps a busy plot under 100 kB, where matplotlib's own RGBA does not
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as picture:
        picture.convert("RGB").quantize(colors=64).save(path, optimize=True)


def run(npz, folder):
    frequency, responses, targets, source = read_responses(npz)
    mask = band_mask(frequency)
    frequency, responses = frequency[mask], responses[..., mask]
    errors, losses = predict(responses, frequency, targets, ANGLES_DEG)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = by_angle(errors, losses)
    write_csv(folder / "array.csv", ANGLES_DEG, frequency, figures, source)
    per_frequency, band = summarize(errors, losses)
    write_summary(folder / "array.md", frequency, per_frequency, band, source, len(responses))
    plot(folder / "pointing.png", ANGLES_DEG, frequency, figures["pointing_worst_deg"],
         figures["pointing_mean_deg"], "Pointing error, signed (deg)", source)
    plot(folder / "loss.png", ANGLES_DEG, frequency, figures["loss_worst_db"],
         figures["loss_mean_db"], "Gain loss (dB)", source)
    return band


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m gadwall.array RESPONSES_NPZ OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        band = run(argv[0], argv[1])
    except MeasurementError as error:
        print(f"gadwall.array: {error}", file=sys.stderr)
        return 1
    print(f"worst pointing error {band['pointing_worst_deg']:.3f} deg, "
          f"worst gain loss {band['loss_worst_db']:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
