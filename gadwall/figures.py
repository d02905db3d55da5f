"""Figures of the channel: phase and gain per code, the code table and its errors."""

import numpy as np

from . import MeasurementError

STATES = 32
STEP_DEG = 360.0 / STATES
BOLTZMANN = 1.380649e-23
T0 = 290.0


def wrap(degrees):
    """Wrap to (-180, 180]."""
    wrapped = np.mod(np.asarray(degrees, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(wrapped == -180.0, 180.0, wrapped)


def gain_db(s21):
    return 20.0 * np.log10(np.abs(s21))


def phase_deg(s21):
    return np.degrees(np.angle(s21))


def max_gap_deg(phases):
    """Widest gap between neighbouring phases around the circle."""
    ordered = np.sort(np.mod(np.asarray(phases, dtype=float), 360.0))
    if len(ordered) < 2:
        raise MeasurementError("a gap needs two phases or more")
    gaps = np.diff(np.append(ordered, ordered[0] + 360.0))
    return float(gaps.max())


def _pick(phases, offset):
    targets = offset + STEP_DEG * np.arange(STATES)
    distance = np.abs(wrap(phases[None, :] - targets[:, None]))
    chosen = np.argmin(distance, axis=1)
    errors = wrap(phases[chosen] - targets)
    return chosen, targets, errors


def rms_about_mean(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))


def make_table(phases, resolution_deg=0.01):
    """Choose the offset and the nearest code per state that give the lowest RMS phase error.

    phases holds the phase of every code (index = code). Returns (codes, targets, rms).
    Targets are wrapped to (-180, 180].
    """
    phases = _checked(phases)
    best = None
    for offset in np.arange(0.0, STEP_DEG, resolution_deg):
        chosen, targets, errors = _pick(phases, offset)
        rms = rms_about_mean(errors)
        if best is None or rms < best[2] - 1e-12:
            best = (chosen, targets, rms)
    chosen, targets, rms = best
    return chosen, wrap(targets), rms


def _checked(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < STATES or not np.all(np.isfinite(values)):
        raise MeasurementError(f"a table needs {STATES} or more finite values")
    return values


CANDIDATES = 4
WEIGHTS = np.logspace(-3, 2, 26)


def make_gain_table(phases, gains, phase_bound_deg=2.5, resolution_deg=0.05):
    """Choose the offset and the code per state for the lowest RMS gain error.

    The RMS phase error of the choice stays within phase_bound_deg. Each state takes one of
    the CANDIDATES codes nearest its target. Every offset is tried with a sweep of a weighted
    cost, (gain - level)^2 + weight * error^2 over levels and weights, and the best choice is
    then improved one state at a time. Returns (codes, targets, rms_phase, rms_gain).
    """
    phases, gains = _checked(phases), _checked(gains)
    if len(phases) != len(gains):
        raise MeasurementError("a table needs a gain for every phase")
    levels = np.linspace(gains.min(), gains.max(), 41)
    best = None
    for offset in np.arange(0.0, STEP_DEG, resolution_deg):
        targets = offset + STEP_DEG * np.arange(STATES)
        distance = wrap(phases[None, :] - targets[:, None])
        candidates = np.argsort(np.abs(distance), axis=1)[:, :CANDIDATES]
        errors = np.take_along_axis(distance, candidates, axis=1)
        cost = ((gains[candidates][None, None] - levels[None, :, None, None]) ** 2
                + WEIGHTS[:, None, None, None] * errors[None, None] ** 2)
        picks = np.argmin(cost, axis=3).reshape(-1, STATES)
        for pick in np.unique(picks, axis=0):
            result = _score(candidates[np.arange(STATES), pick], targets, phases, gains,
                            phase_bound_deg)
            if result and (best is None or result[1] < best[1] - 1e-12):
                best = (candidates[np.arange(STATES), pick], result[1], targets, candidates)
    if best is None:
        raise MeasurementError(f"no table keeps the RMS phase error within {phase_bound_deg} deg")
    chosen, _, targets, candidates = best
    chosen = _improve(chosen, candidates, targets, phases, gains, phase_bound_deg)
    rms_phase, rms_gain = _score(chosen, targets, phases, gains, phase_bound_deg)
    return chosen, wrap(targets), rms_phase, rms_gain


def _score(chosen, targets, phases, gains, phase_bound_deg):
    if len(set(chosen.tolist())) != STATES:
        return None
    rms_phase = rms_about_mean(wrap(phases[chosen] - targets))
    if rms_phase > phase_bound_deg:
        return None
    return rms_phase, rms_about_mean(gains[chosen])


def _improve(chosen, candidates, targets, phases, gains, phase_bound_deg):
    chosen = chosen.copy()
    current = _score(chosen, targets, phases, gains, phase_bound_deg)[1]
    changed = True
    while changed:
        changed = False
        for state in range(STATES):
            for code in candidates[state]:
                trial = chosen.copy()
                trial[state] = code
                result = _score(trial, targets, phases, gains, phase_bound_deg)
                if result and result[1] < current - 1e-9:
                    chosen, current, changed = trial, result[1], True
    return chosen


def state_errors(phases, targets):
    """Phase error of each state against its target, with the mean removed."""
    # a common offset near 180 deg splits the errors across the wrap, so the circular mean
    # is removed before the plain one
    errors = wrap(np.asarray(phases, dtype=float) - np.asarray(targets, dtype=float)
                  - common_phase_deg(phases, targets))
    return errors - errors.mean()


def common_phase_deg(phases, targets):
    """Circular mean of the states' phase errors, the phase that state_errors removes."""
    errors = np.radians(np.asarray(phases, dtype=float) - np.asarray(targets, dtype=float))
    if errors.ndim != 1 or len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("common phase: a finite phase for every state is needed")
    return float(np.degrees(np.angle(np.mean(np.exp(1j * errors)))))


def rms_phase_error(phases, targets):
    return float(np.sqrt(np.mean(state_errors(phases, targets) ** 2)))


def rms_gain_error(gains_db):
    return rms_about_mean(gains_db)


def flatness_db(gains_db):
    """Largest drop below a state's own peak over the band; rows are states, columns frequencies."""
    gains_db = np.atleast_2d(np.asarray(gains_db, dtype=float))
    return float(np.max(gains_db.max(axis=1, keepdims=True) - gains_db))


def mu(s):
    """Edwards-Sinsky mu of two-port S-parameters with shape (points, 2, 2)."""
    s = np.asarray(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def lowest_in_window(frequency, values, low, high):
    """Lowest value with low <= frequency <= high, and its frequency."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    if frequency.shape != values.shape or frequency.ndim != 1:
        raise MeasurementError("a window needs one value for every frequency")
    if np.any(np.isnan(values)):
        raise MeasurementError("a value is not a number")
    inside = np.nonzero((frequency >= low) & (frequency <= high))[0]
    if len(inside) == 0:
        raise MeasurementError(f"no point from {low / 1e9:g} to {high / 1e9:g} GHz")
    lowest = inside[np.argmin(values[inside])]
    return float(values[lowest]), float(frequency[lowest])


def noise_figure_db(input_noise_v2_per_hz, resistance=100.0):
    """Noise figure from input-referred noise density at a source of the given resistance, T0 = 290 K."""
    density = np.asarray(input_noise_v2_per_hz, dtype=float)
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("input noise must be finite and not negative")
    return 10.0 * np.log10(1.0 + density / (4.0 * BOLTZMANN * T0 * resistance))


def tone_power_dbm(time, voltage, frequency, resistance=100.0):
    """Power of one tone of a uniformly sampled voltage across a resistance, over whole cycles."""
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if len(time) < 2 or len(time) != len(voltage):
        raise MeasurementError("a tone needs matching time and voltage samples")
    phasor = 2 * np.mean(voltage * np.exp(-2j * np.pi * frequency * time))
    return float(10 * np.log10(abs(phasor) ** 2 / (2 * resistance) / 1e-3))


def compression_point(levels_dbm, outputs_dbm, drop_db=1.0):
    """Input level at which the gain has fallen drop_db below its value at the lowest level.

    Returns the level and the small-signal gain.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(outputs_dbm, dtype=float) - levels
    if len(levels) < 2 or np.any(np.diff(levels) <= 0) or len(gains) != len(levels):
        raise MeasurementError("compression needs two or more rising levels and their outputs")
    drop = gains[0] - gains
    above = np.nonzero(drop >= drop_db)[0]
    if len(above) == 0:
        raise MeasurementError(f"no {drop_db:g} dB compression up to {levels[-1]:g} dBm")
    k = above[0]
    level = np.interp(drop_db, [drop[k - 1], drop[k]], [levels[k - 1], levels[k]])
    return float(level), float(gains[0])
