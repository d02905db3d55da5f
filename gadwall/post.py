"""Figures of the channel benches, read from the files that each deck writes.

Run as `python3 -m gadwall.post BENCH [RUN_FOLDER]`, after the deck, from the project root.
The run folder defaults to $SIGNOFF_DIR.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .codes import BITS, CODES, read_table
from .figures import (flatness_db, gain_db, lowest_in_window, max_gap_deg, mu, noise_figure_db,
                      phase_deg, rms_gain_error, rms_phase_error, state_errors)
from .logs import check_log
from .spdata import at_frequency, in_band, mixed_mode, read_vectors, read_wrdata

CENTRE = 60e9
BAND = (57e9, 64e9)
TABLE = Path("tables/code_table.csv")
# below about 20 GHz the channel is an open behind its dc blocks and mu tends to 1
ABOVE_DC_BLOCKS = (20e9, 450e9)
# the touchstone bench, 0.25 GHz steps with a 60 GHz point
GRID = np.linspace(55e9, 66e9, 45)
# the noise_band bench, 0.5 GHz steps
NOISE_GRID = np.linspace(55e9, 66e9, 23)
# the power bench holds these codes in turn and reads each from its last 2 ns
POWER_CODES = (0, 31, 63, 32)
SETTLED_MW = 0.1
POWER_WINDOW = re.compile(r"^# code (\S+) power (\S+) mW, drift over its last 2 ns (\S+) mW$", re.M)


def sdd21(network):
    return network.s[:, 1, 0]


def load(folder, code):
    return mixed_mode(read_wrdata(folder / f"sp_{code}.txt"))


def centre_responses(folder, codes):
    """Sdd21 at 60 GHz of each code's sp file."""
    return np.array([sdd21(n)[at_frequency(n, CENTRE)] for n in (load(folder, code) for code in codes)])


def states(folder):
    codes, targets = read_table(TABLE)
    networks = [load(folder, code) for code in codes]
    centre = np.array([n.s[at_frequency(n, CENTRE)] for n in networks])
    responses = centre[:, 1, 0]
    gains = gain_db(responses)
    errors = state_errors(phase_deg(responses), targets)
    for state, (code, gain, error) in enumerate(zip(codes, gains, errors)):
        print(f"# state {state:2d} code {code:2d} gain {gain:6.2f} dB error {error:+6.2f} deg")
    return {
        "s21_min_db": float(gains.min()),
        "s21_max_db": float(gains.max()),
        "rms_phase_deg": rms_phase_error(phase_deg(responses), targets),
        "rms_gain_db": rms_gain_error(gains),
        **mode_figures(centre),
    }


def mode_figures(centre):
    """Sdd21 over Scc21, Sdc21 and Scd21 in dB, lowest over the states.

    centre holds the mixed-mode S of each state at one frequency, ports d_in, d_out, c_in, c_out.
    """
    differential = gain_db(centre[:, 1, 0])
    with np.errstate(divide="ignore"):
        return {
            "cmrr_db": float((differential - gain_db(centre[:, 3, 2])).min()),
            "conversion_dc_db": float((differential - gain_db(centre[:, 1, 2])).min()),
            "conversion_cd_db": float((differential - gain_db(centre[:, 3, 0])).min()),
        }


def band(folder):
    codes, targets = read_table(TABLE)
    networks = [load(folder, code) for code in codes]
    mask = in_band(networks[0], *BAND)
    if any(not np.array_equal(n.f, networks[0].f) for n in networks):
        raise MeasurementError(f"{folder}: the states were run at different frequencies")
    responses = np.array([sdd21(n)[mask] for n in networks])
    reflections = np.array([n.s[mask, 0, 0] for n in networks])
    phases = phase_deg(responses)
    rms_by_frequency = [rms_phase_error(phases[:, k], targets) for k in range(phases.shape[1])]
    figures = {
        "flatness_db": flatness_db(gain_db(responses)),
        "s11_max_db": float(gain_db(reflections).max()),
        "rms_phase_deg": float(max(rms_by_frequency)),
        "gain_min_db": float(gain_db(responses).min()),
    }
    figures.update(array_port(networks, mask))
    return figures


def array_port(networks, mask):
    """Output match, reverse isolation and common-mode figures of the table states.

    Mixed-mode ports are 0 and 1 differential in and out, 2 and 3 common in and out.
    """
    s = np.array([n.s for n in networks])
    centre = at_frequency(networks[0], CENTRE)
    at_centre = s[:, centre]
    with np.errstate(divide="ignore"):
        return {
            "out_return_loss_db": float(-gain_db(s[:, mask, 1, 1]).max()),
            "isolation_db": float(-gain_db(s[:, mask, 0, 1]).max()),
            "cmrr_db": float((gain_db(at_centre[:, 1, 0]) - gain_db(at_centre[:, 3, 2])).min()),
            "mode_conversion_db": float((gain_db(at_centre[:, 1, 0])
                                         - gain_db(at_centre[:, 1, 2])).min()),
        }


def codes(folder):
    networks = [load(folder, code) for code in range(CODES)]
    mask = in_band(networks[0], *BAND)
    at_centre = np.array([sdd21(n)[at_frequency(n, CENTRE)] for n in networks])
    band_gain = np.array([gain_db(sdd21(n)[mask]) for n in networks])
    with open(folder / "codes.csv", "w") as handle:
        handle.write("code,phase_deg,gain_db\n")
        for code, value in enumerate(at_centre):
            handle.write(f"{code},{phase_deg(value):.4f},{gain_db(value):.4f}\n")
    return {
        "max_gap_deg": max_gap_deg(phase_deg(at_centre)),
        "min_gain_db": float(band_gain.min()),
        "phase_span_deg": 360.0 - max_gap_deg(phase_deg(at_centre)),
    }


def read_codes(folder):
    """(frequency, through, second vector) of the rtps_CODE.txt files of the 32 rtps codes."""
    data = [read_vectors(folder / f"rtps_{code}.txt", 2) for code in range(2 ** BITS)]
    frequency = data[0][0]
    if any(not np.array_equal(f, frequency) for f, _ in data):
        raise MeasurementError(f"{folder}: the codes were run at different frequencies")
    if frequency[0] > BAND[0] + 1e6 or frequency[-1] < BAND[1] - 1e6 \
            or np.min(np.abs(frequency - CENTRE)) > 1e6:
        raise MeasurementError(f"{folder}: the sweep must span 57 to 64 GHz with a 60 GHz point")
    return (frequency, np.array([values[:, 0] for _, values in data]),
            np.array([values[:, 1] for _, values in data]))


def rtps_figures(frequency, through):
    """Range, step, loss and band drop of the rtps codes; rows of through are codes."""
    centre = int(np.argmin(np.abs(frequency - CENTRE)))
    phases = np.degrees(np.unwrap(np.angle(through[:, centre])))
    losses = -gain_db(through[:, centre])
    return phases - phases[0], losses, {
        "rtps_range_deg": float(phases.max() - phases.min()),
        "rtps_step_max_deg": float(np.abs(np.diff(phases)).max()),
        "rtps_loss_min_db": float(losses.min()),
        "rtps_loss_max_db": float(losses.max()),
        "rtps_loss_swing_db": float(losses.max() - losses.min()),
        "rtps_band_drop_db": flatness_db(gain_db(through)),
    }


def rload(folder):
    """Lone load and rtps between 50 ohm ports, from the rload bench."""
    frequency, through, reflection = read_codes(folder)
    phases, losses, figures = rtps_figures(frequency, through)
    centre = int(np.argmin(np.abs(frequency - CENTRE)))
    load_losses = -gain_db(reflection[:, centre])
    for code, (phase, loss, load_loss) in enumerate(zip(phases, losses, load_losses)):
        print(f"# code {code:2d} rtps {phase:+7.2f} deg {loss:5.2f} dB, load {load_loss:5.2f} dB")
    figures.update({f"load_loss_db_code{code}": float(value)
                    for code, value in enumerate(load_losses)})
    figures["load_loss_min_db"] = float(load_losses.min())
    figures["load_loss_max_db"] = float(load_losses.max())
    return figures


def rtps(folder):
    """The rtps driven from 100 ohm into the buffer, from the rtps bench."""
    frequency, through, reflection = read_codes(folder)
    phases, losses, figures = rtps_figures(frequency, through)
    for code, (phase, loss) in enumerate(zip(phases, losses)):
        print(f"# code {code:2d} {phase:+7.2f} deg {loss:5.2f} dB")
    figures["rtps_s11_max_db"] = float(gain_db(reflection).max())
    return figures


def input_noise(path):
    """Input-referred noise at 60 GHz from a one-point .noise file, in V/sqrt(Hz) as ngspice
    writes it."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) != 1:
        raise MeasurementError(f"{path}: expected one point of frequency and input noise")
    if abs(data[0, 0] - CENTRE) > 1e6:
        raise MeasurementError(f"{path}: noise taken at {data[0, 0]:g} Hz")
    return data[0, 1]


def noise(folder):
    codes, _ = read_table(TABLE)
    figures = [float(noise_figure_db(input_noise(folder / f"noise_{code}.txt") ** 2)) for code in codes]
    return {"nf_max_db": max(figures), "nf_min_db": min(figures)}


def noise_sweep(path, grid=NOISE_GRID):
    """Input-referred noise of a .noise sweep over the grid, in V/sqrt(Hz) as ngspice writes it."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape != (len(grid), 2) or np.abs(data[:, 0] - grid).max() > 1e3:
        raise MeasurementError(f"{path}: expected {len(grid)} points of frequency and input noise "
                               f"from {grid[0] / 1e9:g} to {grid[-1] / 1e9:g} GHz")
    return data[:, 1]


def noise_band_figures(folder):
    """Noise figure of the table states over the noise grid, a row a state."""
    codes, _ = read_table(TABLE)
    return np.array([noise_figure_db(noise_sweep(folder / f"noise_{code}.txt") ** 2)
                     for code in codes])


def noise_band(folder):
    figures = noise_band_figures(folder)
    inside = (NOISE_GRID >= BAND[0] - 1e6) & (NOISE_GRID <= BAND[1] + 1e6)
    centre = int(np.argmin(np.abs(NOISE_GRID - CENTRE)))
    return {
        "nf_max_db": float(figures.max()),
        "nf_min_db": float(figures.min()),
        "nf_band_max_db": float(figures[:, inside].max()),
        "nf_centre_max_db": float(figures[:, centre].max()),
    }


def stability(folder):
    lowest, above = {}, {}
    for code in range(CODES):
        network = load(folder, code)
        if network.f[0] > 1.01e9 or network.f[-1] < 449e9:
            raise MeasurementError(f"{network.name}: the sweep must run from 1 to 450 GHz")
        both_modes = np.minimum(mu(network.s[:, :2, :2]), mu(network.s[:, 2:, 2:]))
        lowest[code] = float(both_modes.min())
        above[code] = lowest_in_window(network.f, both_modes, *ABOVE_DC_BLOCKS)
    worst = min(lowest, key=lowest.get)
    worst_above = min(above, key=lambda code: above[code][0])
    value, frequency = above[worst_above]
    print(f"# lowest mu at code {worst}")
    print(f"# lowest mu from 20 to 450 GHz at code {worst_above}, {frequency / 1e9:g} GHz")
    return {"mu_min": lowest[worst], "mu_min_above_20": value, "mu_min_above_20_ghz": frequency / 1e9}


def on_grid(network):
    if len(network.f) != len(GRID) or np.abs(network.f - GRID).max() > 1e3:
        raise MeasurementError(f"{network.name}: expected {len(GRID)} points from 55 to 66 GHz "
                               "in 0.25 GHz steps")
    return network


def touchstone(folder):
    networks = [on_grid(load(folder, code)) for code in range(CODES)]
    gains = gain_db(np.array([sdd21(n)[at_frequency(n, CENTRE)] for n in networks]))
    return {"s21_min_db": float(gains.min()), "s21_max_db": float(gains.max())}


def power_windows(text):
    """{code: (power_mw, drift_mw)} of the power bench's settled windows, each code once."""
    windows = {}
    for code, power, drift in POWER_WINDOW.findall(text):
        try:
            code, power, drift = int(code), float(power), float(drift)
        except ValueError:
            raise MeasurementError(f"power window of code {code} is not a number") from None
        if code in windows:
            raise MeasurementError(f"power window of code {code} printed twice")
        windows[code] = (power, drift)
    return windows


def power(folder):
    """Checks that each code's window was printed and had settled, and adds no figure."""
    windows = power_windows(check_log(folder / "run.log"))
    missing = [code for code in POWER_CODES if code not in windows]
    if missing or len(windows) != len(POWER_CODES):
        raise MeasurementError(f"power windows of codes {sorted(windows)}, expected {sorted(POWER_CODES)}")
    for code, (power_mw, drift_mw) in windows.items():
        if not (math.isfinite(power_mw) and power_mw > 0):
            raise MeasurementError(f"code {code}: power {power_mw} mW")
        if not (math.isfinite(drift_mw) and abs(drift_mw) <= SETTLED_MW):
            raise MeasurementError(f"code {code}: power moved {drift_mw} mW over its last 2 ns")
    return {}


def run_logs(folder):
    """The deck's run.log, or the log of each sign where benches/warm.py swept the codes."""
    signs = [folder / f"run_{sign}.log" for sign in (0, 1)]
    if any(path.exists() for path in signs):
        return signs
    return [folder / "run.log"]


BENCHES = {"states": states, "band": band, "codes": codes, "noise": noise, "noise_band": noise_band,
           "rload": rload, "rtps": rtps, "stability": stability, "touchstone": touchstone, "power": power,
           "check": lambda folder: {}}


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m gadwall.post {{{','.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    # Path("") is the working folder, so an empty name is refused before it becomes one
    name = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    folder = Path(name)
    if not name or not folder.is_dir():
        print(f"gadwall.post: no run folder {name!r}", file=sys.stderr)
        return 2
    try:
        for log in run_logs(folder):
            check_log(log)
        figures = BENCHES[argv[0]](folder)
    except MeasurementError as error:
        print(f"gadwall.post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
