"""Phase and gain settling of the channel after a code step, from a transient under a 60 GHz tone."""

import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasurementError
from .codes import BITS, read_table
from .figures import wrap
from .logs import check_log, printed_figure

FREQUENCY = 60e9
SAMPLES_PER_PERIOD = 64
WINDOW_PERIODS = 2
TOLERANCE_DEG = 1.0
TOLERANCE_DB = 0.1
# each track must stay within a quarter of its tolerance over the stretch before the edge and
# over the last quarter of the record, or its initial or final value is not known well enough
STEADY_SHARE = 0.25
BEFORE_EDGE_S = 100e-12
SHORTEST_AFTER_S = 1e-9
COLUMNS = ("time", "edge", "input", "output")
SIGN = 2 ** BITS
# the corners of make switching's record, each a folder of the runs
CORNERS = ("tt", "ss_cold")
CPU = re.compile(r"^# ngspice cpu time: (\S+) min$", re.M)


@dataclass
class Settling:
    time_s: float
    step: float
    initial: float
    final: float


@dataclass
class Switching:
    phase: Settling
    gain: Settling

    @property
    def time_s(self):
        return max(self.phase.time_s, self.gain.time_s)


@dataclass
class Step:
    kind: str
    start: int
    end: int

    @property
    def name(self):
        return f"{self.start}_to_{self.end}"


# record

def read_record(path):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read().split("\n")
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    fields = [row.split() for row in rows if row.strip()]
    if not fields:
        raise MeasurementError(f"{path}: no rows")
    if any(len(row) != len(header) for row in fields):
        raise MeasurementError(f"{path}: a row does not have the {len(header)} columns")
    try:
        table = np.array(fields, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    record = {name: table[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(record["time"]) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return record


def edge_times(time, edge):
    """(start, midpoint) of the one rising code edge, which moves from 0 to 1."""
    if edge[0] > 0.01 or edge[-1] < 0.99:
        raise MeasurementError(f"the edge runs from {edge[0]:.3g} to {edge[-1]:.3g}, not from 0 to 1")
    above = edge >= 0.5
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    if len(crossings) != 1:
        raise MeasurementError(f"the edge crosses its midpoint {len(crossings)} times")
    k = crossings[0]
    midpoint = time[k] + (0.5 - edge[k]) / (edge[k + 1] - edge[k]) * (time[k + 1] - time[k])
    start = time[np.argmax(edge > 0.01)]
    return start, midpoint


# demodulation

def boxcar(values, width):
    total = np.concatenate([[0.0], np.cumsum(values)])
    return (total[width:] - total[:-width]) / width


def demodulate(time, signal, frequency=FREQUENCY):
    """(window centres, phasors) over a triangular window of two periods sliding by 1/64 period.

    The record is resampled by a cubic spline onto the window's grid, because the simulator's
    own time points are uneven. A phasor of A cos(wt + phi) is A exp(j phi). The triangle is two
    boxcars of one period each. A single boxcar leaves a ripple at twice the tone while the phase
    moves, which shifts the settling time by up to 1/(2w), 1.3 ps at 60 GHz.
    """
    step = 1.0 / (frequency * SAMPLES_PER_PERIOD)
    grid = time[0] + step * np.arange(int((time[-1] - time[0]) / step) + 1)
    if len(grid) < 2 * SAMPLES_PER_PERIOD:
        raise MeasurementError("the record is shorter than two periods")
    mixed = CubicSpline(time, signal)(grid) * np.exp(-2j * np.pi * frequency * grid)
    phasors = 2.0 * boxcar(boxcar(mixed, SAMPLES_PER_PERIOD), SAMPLES_PER_PERIOD)
    centres = grid[:len(phasors)] + (SAMPLES_PER_PERIOD - 1) * step
    return centres, phasors


def transfer(record, frequency=FREQUENCY):
    """(window centres, output phasor over input phasor)."""
    centres, output = demodulate(record["time"], record["output"], frequency)
    _, source = demodulate(record["time"], record["input"], frequency)
    ratio = np.full(len(source), np.nan, dtype=complex)
    heard = np.abs(source) > 0
    ratio[heard] = output[heard] / source[heard]
    return centres, ratio


def mean_phase_deg(ratio):
    return float(np.degrees(np.angle(np.mean(ratio / np.abs(ratio)))))


@dataclass
class Track:
    name: str
    tolerance: float
    values: object
    mean: object
    difference: object


def phase_track(ratio):
    return Track("phase", TOLERANCE_DEG, np.degrees(np.angle(ratio)),
                 lambda values: mean_phase_deg(np.exp(1j * np.radians(values))), wrap)


def gain_track(ratio):
    return Track("gain", TOLERANCE_DB, 20.0 * np.log10(np.abs(ratio)),
                 lambda values: float(np.mean(values)), lambda values: np.asarray(values, dtype=float))


# settling

def settle(centres, track, start, midpoint, window_s=WINDOW_PERIODS / FREQUENCY):
    """Settling time from the edge midpoint, and the step, of one track of the transfer.

    The initial value is taken from the windows that end before the edge starts, and the final
    value from the last quarter of the track after the midpoint.
    """
    steady = STEADY_SHARE * track.tolerance
    before = (centres <= start - 0.5 * window_s) & (centres >= start - 0.5 * window_s - BEFORE_EDGE_S)
    if centres[0] > start - 0.5 * window_s - BEFORE_EDGE_S:
        raise MeasurementError("the record starts too close to the edge")
    if centres[-1] < midpoint + SHORTEST_AFTER_S:
        raise MeasurementError(f"the record ends less than {SHORTEST_AFTER_S * 1e9:g} ns after the edge")
    after = centres >= midpoint
    last = after & (centres >= midpoint + 0.75 * (centres[-1] - midpoint))

    values = track.values
    initial = track.mean(values[before])
    if np.max(np.abs(track.difference(values[before] - initial))) > steady:
        raise MeasurementError(f"the {track.name} is still moving before the edge")
    final = track.mean(values[last])
    if np.max(np.abs(track.difference(values[last] - final))) > steady:
        raise MeasurementError(f"the record ends before the {track.name} settles")

    times = centres[after]
    error = np.abs(track.difference(values[after] - final))
    outside = np.nonzero(error >= track.tolerance)[0]
    if len(outside) == 0:
        settled = times[0]
    else:
        k = outside[-1]
        share = (error[k] - track.tolerance) / (error[k] - error[k + 1])
        settled = times[k] + share * (times[k + 1] - times[k])
    return Settling(settled - midpoint, float(track.difference(final - initial)), initial, final)


def settling(centres, ratio, start, midpoint, window_s=WINDOW_PERIODS / FREQUENCY):
    """Phase (degrees) and gain (dB) settling of a transfer track."""
    heard = centres >= start - 0.5 * window_s - BEFORE_EDGE_S
    if not np.all(np.isfinite(ratio[heard])):
        raise MeasurementError("the input tone is missing")
    if np.any(np.abs(ratio[heard]) == 0):
        raise MeasurementError("the output tone is missing")
    return Switching(settle(centres, phase_track(ratio), start, midpoint, window_s),
                     settle(centres, gain_track(ratio), start, midpoint, window_s))


def measure(path):
    record = read_record(path)
    start, midpoint = edge_times(record["time"], record["edge"])
    centres, ratio = transfer(record)
    return settling(centres, ratio, start, midpoint)


# steps of the code table

def largest_rtps_step(codes, targets):
    """(first, second) channel codes of the two table states of one sign whose target phases lie
    furthest apart around the circle; the first such pair in table order wins a tie."""
    best, pair = -1.0, None
    for i in range(len(codes)):
        for j in range(i + 1, len(codes)):
            if codes[i] // SIGN != codes[j] // SIGN:
                continue
            apart = abs(float(wrap(targets[j] - targets[i])))
            if apart > best:
                best, pair = apart, (int(codes[i]), int(codes[j]))
    if pair is None:
        raise MeasurementError("no two table states share a sign")
    return pair


def steps(codes, targets):
    """The rtps step both ways, then the sign step both ways with the rtps code of its first code."""
    first, second = largest_rtps_step(codes, targets)
    flipped = first ^ SIGN
    return [Step("rtps", first, second), Step("rtps", second, first),
            Step("sign", first, flipped), Step("sign", flipped, first)]


# the settling row's steps. 0 to 31 turns every varactor of both banks from C_min to C_max at once,
# which kicks the gate bias hardest, and it settles slower than 31 to 0 or the table's widest step
SETTLING_STEPS = (Step("rtps", 0, 31), Step("sign", 31, 63))


def worst(values):
    return max(values)


# record of a run

def table_phases(path):
    """The codes bench's phase_deg column of the code table, in state order."""
    try:
        with open(path) as handle:
            rows = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    try:
        return np.array([float(row["phase_deg"]) for row in csv.DictReader(rows)])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable phase ({error})") from None


def cpu_minutes(text, where):
    found = CPU.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"{where}: expected one cpu time line, found {len(found)}")
    return float(found[0])


def step_row(step, codes, phases, text, where):
    """The record's cells of one step. A transient step near 180 degrees can wrap either way, so
    it is shown on the same turn as the codes bench's step."""
    step_deg = printed_figure(text, f"phase_step_{step.name}_deg", where)
    phase_ps = printed_figure(text, f"phase_settling_{step.name}_ps", where)
    gain_db = printed_figure(text, f"gain_step_{step.name}_db", where)
    gain_ps = printed_figure(text, f"gain_settling_{step.name}_ps", where)
    timing = [f"{phase_ps:.0f} ps", f"{gain_db:+.2f} dB", f"{gain_ps:.0f} ps"]
    states = [np.nonzero(codes == code)[0] for code in (step.start, step.end)]
    if min(len(found) for found in states) == 0:
        return [step.kind, f"{step.start} to {step.end}", "", "", f"{step_deg:.2f} deg", *timing]
    first, second = (int(found[0]) for found in states)
    table_deg = float(wrap(phases[second] - phases[first]))
    shown_deg = table_deg + float(wrap(step_deg - table_deg))
    return [step.kind, f"{step.start} to {step.end}", f"{first} to {second}", f"{table_deg:.2f} deg",
            f"{shown_deg:.2f} deg", *timing]


def corner_figures(run, codes, targets, phases):
    """The rows, the slowest settling of each step and track, and the minutes of one corner's run."""
    text = check_log(Path(run) / "command.log")
    rows = [step_row(step, codes, phases, text, f"{run}: {step.kind} step {step.name}")
            for step in steps(codes, targets)]
    slowest = {(kind, track): printed_figure(text, f"{kind}_{track}_settling_ps", run)
               for kind in ("rtps", "sign") for track in ("phase", "gain")}
    return rows, slowest, cpu_minutes(text, run)


def write(runs, table_path, output, source):
    """The record of the runs in runs/CORNER for every corner of CORNERS."""
    codes, targets = read_table(table_path)
    phases = table_phases(table_path)
    figures = {corner: corner_figures(Path(runs) / corner, codes, targets, phases) for corner in CORNERS}

    heading = ["Step", "Codes", "States", "Codes bench step at tt", "Transient step", "Phase settling",
               "Gain step", "Gain settling"]
    lines = [f".. generated by gadwall.switching from {source}; do not edit", "",
             "Code switching", "==============", "",
             "The output phase and gain of the channel were followed through a code step in a transient,",
             "on the schematic channel with the extracted rload. A 60 GHz tone of -40 dBm came from a",
             "100 ohm differential source, and the output was terminated in 100 ohm. Every code pin",
             "was driven through 1 kohm from a 25 ps ramp between 0 and vdd_drv, and the pins that",
             "change moved together. The output against the source was taken by I/Q demodulation over",
             "a triangular window of two periods. Each settling time runs from the 50 % point of the",
             f"code edge until the phase stays within {TOLERANCE_DEG:g} degree, or the gain within {TOLERANCE_DB:g} dB, of its",
             "final value, the mean over the last quarter of the run.", "",
             "The rtps step joins the two table states of one sign whose target phases lie furthest",
             "apart, and the sign step toggles the sign bit with the rtps code held. The codes bench",
             "step is the difference of the table's phases at 60 GHz and tt.", ""]
    for corner in CORNERS:
        rows, slowest, minutes = figures[corner]
        title = f"At {corner}"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
        for row in [heading, *rows]:
            lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
        lines += ["", f"The slower direction of the rtps step settles in {slowest['rtps', 'phase']:.0f} ps in phase and",
                  f"{slowest['rtps', 'gain']:.0f} ps in gain, and that of the sign step in {slowest['sign', 'phase']:.0f} ps and",
                  f"{slowest['sign', 'gain']:.0f} ps. The run took {minutes:.1f} min of ngspice CPU time.", ""]
    Path(output).write_text("\n".join(lines).rstrip("\n") + "\n")


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m gadwall.switching RUNS TABLE OUTPUT SOURCE", file=sys.stderr)
        return 2
    try:
        write(Path(argv[0]), argv[1], argv[2], argv[3])
    except (MeasurementError, OSError) as error:
        print(f"gadwall.switching: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
