"""Datasheet curves of the channel at tt, drawn from the run folders of the channel benches.

Run as `python3 -m gadwall.plots BUILD_SIGNOFF_FOLDER SOURCE OUT_FOLDER` from the project root.
BUILD_SIGNOFF_FOLDER holds the run folders as signoff sim leaves them
(channel.sim.BENCH/spec/BENCH/tt/), and SOURCE names the runs on every figure.
"""

import sys
import textwrap
from pathlib import Path

import numpy as np
from matplotlib import colormaps
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.cm import ScalarMappable
from matplotlib.colors import Normalize
from matplotlib.figure import Figure
from PIL import Image

from . import MeasurementError, post
from .codes import BITS, CODES, read_table
from .figures import gain_db, phase_deg, rms_gain_error, rms_phase_error, state_errors, wrap
from .spdata import in_band
from .table import read_codes

CORNER = "tt"
SIZE_IN = (6.0, 3.5)
DPI = 100
MAX_BYTES = 100_000
NAMES = ("channel_codes.png", "channel_band.png", "channel_errors.png")


def run_folder(root, bench):
    folder = Path(root) / f"channel.sim.{bench}" / "spec" / bench / CORNER
    if not folder.is_dir():
        raise MeasurementError(f"no run folder {folder}")
    return folder


# reading

def relative_phases(phases):
    """Phase of each code against code 0, unwrapped in code order within each sign."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (CODES,):
        raise MeasurementError(f"expected the phases of {CODES} codes")
    width = 2 ** BITS
    relative = np.empty(CODES)
    for first in range(0, CODES, width):
        turns = np.unwrap(phases[first:first + width], period=360.0)
        # each sign starts within (-270, 90] deg of code 0, so that sign 1, about 180 deg away,
        # lands half a turn below code 0 and never flips to the top with rounding
        start = wrap(phases[first] - phases[0] + 90.0) - 90.0
        relative[first:first + width] = turns - turns[0] + start
    return relative


def code_curves(path):
    phases, gains = read_codes(path)
    return relative_phases(phases), gains


def band_gains(folder):
    """Frequencies and Sdd21 in dB of the table states over the band, a row a state."""
    codes, _ = read_table(post.TABLE)
    networks = [post.load(folder, code) for code in codes]
    mask = in_band(networks[0], *post.BAND)
    if any(not np.array_equal(n.f, networks[0].f) for n in networks):
        raise MeasurementError(f"{folder}: the states were run at different frequencies")
    return networks[0].f[mask], np.array([gain_db(post.sdd21(n)[mask]) for n in networks])


def state_figures(folder):
    """Phase and gain errors of the table states at 60 GHz, each with its mean removed,
    and their RMS values as the states bench gives them."""
    codes, targets = read_table(post.TABLE)
    responses = post.centre_responses(folder, codes)
    phases, gains = phase_deg(responses), gain_db(responses)
    return (state_errors(phases, targets), gains - gains.mean(),
            rms_phase_error(phases, targets), rms_gain_error(gains))


# drawing

def figure(columns=1):
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(fig)
    return fig, fig.subplots(1, columns)


def save(fig, title, source, path):
    fig.suptitle(title, fontsize=10)
    fig.text(0.5, 0.01, textwrap.fill(source, 110), ha="center", va="bottom", fontsize=7,
             color="0.3")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    path = Path(path)
    fig.canvas.draw()
    # a palette of 256 colours keeps a figure of many crossing curves well within 100 kB
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    image.quantize(colors=256).save(path, optimize=True)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise MeasurementError(f"{path}: {size} bytes, over {MAX_BYTES}")
    return size


def style(axes, xlabel, ylabel):
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.4, alpha=0.5)


def draw_codes(relative, gains, source, path):
    fig, (phase_axes, gain_axes) = figure(2)
    width = 2 ** BITS
    codes = np.arange(CODES)
    for sign, color in enumerate(("tab:blue", "tab:orange")):
        part = slice(sign * width, (sign + 1) * width)
        label = f"sign {sign}"
        phase_axes.plot(codes[part], relative[part], ".-", color=color, markersize=3,
                        linewidth=0.8, label=label)
        gain_axes.plot(codes[part], gains[part], ".-", color=color, markersize=3, linewidth=0.8,
                       label=label)
    style(phase_axes, "code", "phase from code 0 (deg)")
    style(gain_axes, "code", "Sdd21 (dB)")
    for axes in (phase_axes, gain_axes):
        axes.set_xticks(range(0, CODES + 1, 16))
    phase_axes.legend(fontsize=7)
    return save(fig, "Phase and gain of the 64 codes at 60 GHz", source, path)


def draw_band(frequency, gains, source, path):
    fig, axes = figure()
    colors = colormaps["viridis"](np.linspace(0.0, 1.0, len(gains)))
    for row, color in zip(gains, colors):
        axes.plot(frequency / 1e9, row, color=color, linewidth=0.8)
    style(axes, "frequency (GHz)", "Sdd21 (dB)")
    mappable = ScalarMappable(cmap="viridis", norm=Normalize(0, len(gains) - 1))
    bar = fig.colorbar(mappable, ax=axes, pad=0.02)
    bar.set_label("state", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    return save(fig, f"Gain of the {len(gains)} table states", source, path)


def draw_errors(phase_errors, gain_errors, rms_phase, rms_gain, source, path):
    fig, (phase_axes, gain_axes) = figure(2)
    states = np.arange(len(phase_errors))
    phase_axes.bar(states, phase_errors, color="tab:blue", width=0.7)
    gain_axes.bar(states, gain_errors, color="tab:orange", width=0.7)
    style(phase_axes, "state", "phase error (deg)")
    style(gain_axes, "state", "gain error (dB)")
    phase_axes.set_title(f"RMS {rms_phase:.2f} deg", fontsize=8)
    gain_axes.set_title(f"RMS {rms_gain:.2f} dB", fontsize=8)
    return save(fig, "Errors of the table states at 60 GHz, mean removed", source, path)


def main(argv):
    if len(argv) != 3 or not argv[1].strip():
        print("usage: python3 -m gadwall.plots BUILD_SIGNOFF_FOLDER SOURCE OUT_FOLDER",
              file=sys.stderr)
        return 2
    root, source, out = Path(argv[0]), " ".join(argv[1].split()), Path(argv[2])
    try:
        if not root.is_dir():
            raise MeasurementError(f"no folder {root}")
        codes = code_curves(run_folder(root, "codes") / "codes.csv")
        band = band_gains(run_folder(root, "band"))
        errors = state_figures(run_folder(root, "states"))
        out.mkdir(parents=True, exist_ok=True)
        sizes = [draw_codes(*codes, source, out / NAMES[0]),
                 draw_band(*band, source, out / NAMES[1]),
                 draw_errors(*errors, source, out / NAMES[2])]
    except MeasurementError as error:
        print(f"gadwall.plots: {error}", file=sys.stderr)
        return 1
    for name, size in zip(NAMES, sizes):
        print(f"{out / name}: {size / 1000:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
