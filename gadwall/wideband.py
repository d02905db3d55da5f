"""Datasheet curves of the table states from 55 to 66 GHz at tt, drawn from the touchstone and
noise_band runs of sweeps/plots.toml.

Run as `python3 -m gadwall.wideband RUNS SOURCE OUT_FOLDER` from the project root, where RUNS is
the spec folder of `signoff sim sweeps/plots.toml` (touchstone/tt and noise_band/tt inside) and
SOURCE names the runs on every figure.
"""

import sys
from pathlib import Path

import numpy as np
from matplotlib import colormaps
from matplotlib.cm import ScalarMappable
from matplotlib.colors import Normalize

from . import MeasurementError, post
from .codes import read_table
from .figures import gain_db, phase_deg
from .plots import CORNER, figure, save, style

NAMES = ("wideband_s11.png", "wideband_noise.png", "wideband_phase.png")
S11_LIMIT_DB = -8.0
NF_LIMIT_DB = 8.0


def run_folder(root, bench):
    folder = Path(root) / bench / CORNER
    if not folder.is_dir():
        raise MeasurementError(f"no run folder {folder}")
    return folder


# reading

def state_networks(folder):
    """Mixed-mode networks of the table states on the touchstone bench's grid."""
    codes, _ = read_table(post.TABLE)
    return [post.on_grid(post.load(folder, int(code))) for code in codes]


def s11_curves(networks):
    """Frequencies and differential S11 in dB, a row a state."""
    return networks[0].f, np.array([gain_db(n.s[:, 0, 0]) for n in networks])


def relative_phases(phases, frequency, targets):
    """Phase of each state against state 0, unwrapped over frequency, and at 60 GHz within half
    a turn of its target against state 0's (0 to 360 deg)."""
    phases = np.asarray(phases, dtype=float)
    centre = int(np.argmin(np.abs(np.asarray(frequency) - post.CENTRE)))
    turns = np.unwrap(phases - phases[0], period=360.0, axis=1)
    wanted = np.mod(np.asarray(targets, dtype=float) - targets[0], 360.0)
    return turns + 360.0 * np.round((wanted - turns[:, centre]) / 360.0)[:, None]


def phase_curves(networks):
    _, targets = read_table(post.TABLE)
    frequency = networks[0].f
    return frequency, relative_phases(np.array([phase_deg(post.sdd21(n)) for n in networks]),
                                      frequency, targets)


# drawing

def band_shade(axes):
    axes.axvspan(post.BAND[0] / 1e9, post.BAND[1] / 1e9, color="0.92", zorder=0)


def state_colours(axes, count):
    mappable = ScalarMappable(cmap="viridis", norm=Normalize(0, count - 1))
    bar = axes.figure.colorbar(mappable, ax=axes, pad=0.02)
    bar.set_label("state", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    return colormaps["viridis"](np.linspace(0.0, 1.0, count))


def draw_s11(frequency, curves, source, path):
    fig, axes = figure()
    band_shade(axes)
    for row, colour in zip(curves, state_colours(axes, len(curves))):
        axes.plot(frequency / 1e9, row, color=colour, linewidth=0.8)
    axes.axhline(S11_LIMIT_DB, color="tab:red", linestyle="--", linewidth=0.8)
    spread = float((curves.max(axis=0) - curves.min(axis=0)).max())
    axes.set_title(f"the states lie within {spread:.2g} dB of each other", fontsize=8)
    style(axes, "frequency (GHz)", "differential S11 (dB)")
    return save(fig, f"Input match of the {len(curves)} table states", source, path)


def draw_noise(frequency, curves, source, path):
    fig, axes = figure()
    band_shade(axes)
    ghz = frequency / 1e9
    axes.fill_between(ghz, curves.min(axis=0), curves.max(axis=0), color="tab:blue", alpha=0.25,
                      linewidth=0, label=f"spread of the {len(curves)} states")
    axes.plot(ghz, curves.max(axis=0), color="tab:blue", linewidth=1.0, label="worst state")
    axes.plot([post.CENTRE / 1e9], [NF_LIMIT_DB], "v", color="tab:red", markersize=5,
              label="limit at 60 GHz")
    style(axes, "frequency (GHz)", "noise figure (dB)")
    axes.legend(fontsize=7)
    return save(fig, "Noise figure of the table states", source, path)


def draw_phase(frequency, curves, source, path):
    fig, axes = figure()
    band_shade(axes)
    for row, colour in zip(curves, state_colours(axes, len(curves))):
        axes.plot(frequency / 1e9, row, color=colour, linewidth=0.8)
    axes.set_yticks(np.arange(0, 361, 45))
    style(axes, "frequency (GHz)", "phase from state 0 (deg)")
    return save(fig, f"Phase of the {len(curves)} table states", source, path)


def main(argv):
    if len(argv) != 3 or not argv[1].strip():
        print("usage: python3 -m gadwall.wideband RUNS SOURCE OUT_FOLDER", file=sys.stderr)
        return 2
    root, source, out = Path(argv[0]), " ".join(argv[1].split()), Path(argv[2])
    try:
        networks = state_networks(run_folder(root, "touchstone"))
        noise = post.noise_band_figures(run_folder(root, "noise_band"))
        out.mkdir(parents=True, exist_ok=True)
        sizes = [draw_s11(*s11_curves(networks), source, out / NAMES[0]),
                 draw_noise(post.NOISE_GRID, noise, source, out / NAMES[1]),
                 draw_phase(*phase_curves(networks), source, out / NAMES[2])]
    except MeasurementError as error:
        print(f"gadwall.wideband: {error}", file=sys.stderr)
        return 1
    for name, size in zip(NAMES, sizes):
        print(f"{out / name}: {size / 1000:.1f} kB")
    frequency, s11 = s11_curves(networks)
    worst = int(np.argmax(noise.max(axis=0)))
    print(f"worst differential S11 from 55 to 66 GHz {s11.max():.2f} dB at "
          f"{frequency[np.argmax(s11.max(axis=0))] / 1e9:g} GHz")
    print(f"worst noise figure from 55 to 66 GHz {noise.max():.2f} dB at "
          f"{post.NOISE_GRID[worst] / 1e9:g} GHz, spread of the states {noise.min(axis=0).min():.2f} "
          f"to {noise.max():.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
