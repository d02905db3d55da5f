"""Array elements drawn from the channel model at one corner, for gadwall.array.

Run as `python3 -m gadwall.elements MODEL_RUNS CORNER OUT_FOLDER SOURCE`, where MODEL_RUNS is
the model bench's folder of `signoff sim ... model --samples N` (CORNER and CORNER_sample_K
inside). The nominal run gives the model and the mismatch samples size its spread.
"""

import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy import stats

from . import MeasurementError, model
from .codes import read_table
from .figures import common_phase_deg, gain_db, phase_deg, rms_phase_error, wrap
from .post import TABLE

DRAWS = 100
SEED = 2026
ELEMENTS = 4
PAIRS = (("lna", "sign"), ("lna", "buffer"), ("sign", "buffer"))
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


def centre_figures(responses, targets, centre):
    """RMS phase error, common phase and mean gain at 60 GHz of each drawn element."""
    flat = responses.reshape(-1, responses.shape[-2], responses.shape[-1])[:, :, centre]
    phases = [phase_deg(element) for element in flat]
    return (np.array([rms_phase_error(phase, targets) for phase in phases]),
            np.array([common_phase_deg(phase, targets) for phase in phases]),
            np.array([gain_db(element).mean() for element in flat]))


def standard_deviation(values, name, degrees=False):
    """Sample standard deviation, of angles about their circular mean where degrees is set."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 3 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: three finite values or more are needed")
    if degrees:
        centre = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(values)))))
        deviations = wrap(values - centre)
    else:
        deviations = values - values.mean()
    return float(np.sqrt(np.sum(deviations ** 2) / (len(values) - 1)))


def chance_level(samples):
    """Largest correlation coefficient that samples of two independent normals reach by chance,
    two-sided at 5 %."""
    if samples < 4:
        raise MeasurementError("a correlation needs four samples or more")
    quantile = stats.t.ppf(0.975, samples - 2)
    return float(quantile / np.sqrt(samples - 2 + quantile ** 2))


def correlation_rows(spread):
    """Correlation of the stage gains and of the stage phases, one row a pair of stages."""
    coefficients = model.correlation(spread.stage_covariance())
    index = {term: number for number, term in enumerate(model.DRAWN)}
    rows = []
    for first, second in PAIRS:
        gain = coefficients[index[first, "gain"], index[second, "gain"]]
        phase = coefficients[index[first, "phase"], index[second, "phase"]]
        rows.append(f"| {first}, {second} | {gain:+.2f} | {phase:+.2f} |")
    return rows


def run(runs, corner, folder, source):
    runs, folder = Path(runs), Path(folder)
    samples = sample_folders(runs, corner)
    channel = model.load_saved(runs / corner / "model.json")
    spread = model.spread_from_samples([model.load_saved(path / "model.json") for path in samples])
    codes, targets = read_table(TABLE)
    drawn = responses(channel, spread, codes, np.random.default_rng(SEED))
    alone = responses(channel, replace(spread, covariance=None), codes, np.random.default_rng(SEED))

    centre = model.centre_index(channel.frequency)
    rows_of = {
        "model, stage terms drawn together": centre_figures(drawn, targets, centre),
        "model, stage terms drawn alone": centre_figures(alone, targets, centre),
        "transistors": tuple(np.array([printed(path, name) for path in samples]) for name in
                             ("channel_rms_phase_deg", "channel_offset_deg", "channel_mean_gain_db")),
    }

    folder.mkdir(parents=True, exist_ok=True)
    np.savez(folder / "responses.npz", frequency=channel.frequency, responses=drawn,
             targets_deg=targets, source=source)
    rows = [f"# Mismatch spread of the model, {source}", "",
            f"Sized from {len(samples)} mismatch samples of the block runs at {corner}, drawn "
            f"{drawn.shape[0] * ELEMENTS} times with seed {SEED}. Generated by gadwall.elements.", "",
            "| term | standard deviation |", "|---|---|",
            f"| unit capacitance at c_max | {spread.unit_on * 1e18:.2f} aF |",
            f"| unit capacitance at c_min | {spread.unit_off * 1e18:.2f} aF |"]
    rows += [f"| {name} gain, phase | {spread.gain_db[name]:.3f} dB, {spread.phase_deg[name]:.3f} deg |"
             for name in model.SPREAD_TERMS]
    rows += ["", "The block runs hang the lna, the sign stage at each sign and the buffer from one "
             "bias instance, as the channel does, and the stage terms are drawn as one "
             "multivariate normal with the covariance of their gains and phases over the "
             f"samples. It draws these correlations. With {len(samples)} samples a coefficient "
             f"within {chance_level(len(samples)):.2f} of zero cannot be told from chance "
             "(two-sided, 5 %).", "",
             "| stages | gain correlation | phase correlation |", "|---|---|---|"]
    rows += correlation_rows(spread)
    rows += ["", "The spread of the channel at 60 GHz over the mismatch follows. The common phase is "
             "the mean of the 32 states' phase errors before it is removed, and the mean gain "
             "is that of the 32 states. Both spread over the elements of an array and set its "
             "pointing error and gain loss, and the draws of the stage terms alone leave out "
             "the correlation that the shared bias gives.", "",
             "| RMS phase error at 60 GHz | least | median | greatest | common phase, standard "
             "deviation | mean gain, standard deviation |", "|---|---|---|---|---|---|"]
    for label, (rms, common, gain) in rows_of.items():
        count = f"{len(rms)} {'samples' if label == 'transistors' else 'draws'}"
        rows.append(f"| {label}, {count} | {rms.min():.2f} deg | {np.median(rms):.2f} deg "
                    f"| {rms.max():.2f} deg | {standard_deviation(common, label, degrees=True):.2f} deg "
                    f"| {standard_deviation(gain, label):.3f} dB |")
    rows.append("")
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
