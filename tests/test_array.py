import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gadwall import MeasurementError
from gadwall.array import (ANGLES_DEG, CENTRE, choose_states, gain_loss_db, ideal_angle, main,
                           pointing_error, predict, read_responses, required_phases, summarize,
                           worst_by_magnitude)
from gadwall.codes import read_table
from gadwall.figures import STATES, STEP_DEG, wrap

ROOT = Path(__file__).resolve().parents[1]
SWEEP = np.arange(57e9, 64.5e9, 0.5e9)


def ideal_weights(theta0, amplitudes=(1.0, 1.0, 1.0, 1.0)):
    return np.asarray(amplitudes) * np.exp(1j * np.radians(required_phases(theta0)))


def table_responses(targets, frequency, draws=1):
    """Every element and state exactly on its target with unit gain, flat over frequency."""
    state = np.exp(1j * np.radians(targets))
    return np.broadcast_to(state[None, None, :, None], (draws, 4, len(targets), len(frequency)))


@pytest.mark.parametrize("frequency", [57e9, 60e9, 64e9])
def test_ideal_elements_have_no_error(frequency):
    for theta0 in ANGLES_DEG:
        weights = ideal_weights(theta0)
        assert pointing_error(weights, theta0, frequency) == pytest.approx(0.0, abs=1e-6)
        assert gain_loss_db(weights, theta0, frequency) == pytest.approx(0.0, abs=1e-9)


def test_ideal_angle_moves_with_frequency():
    assert ideal_angle(30.0, 60e9) == pytest.approx(30.0)
    assert ideal_angle(30.0, 64e9) == pytest.approx(np.degrees(np.arcsin(0.5 * 60 / 64)))
    assert ideal_angle(-30.0, 57e9) == pytest.approx(-np.degrees(np.arcsin(0.5 * 60 / 57)))


def test_states_on_the_grid_have_no_error():
    _, targets = read_table(ROOT / "tables/code_table.csv")
    angles = np.degrees(np.arcsin(np.arange(-13, 14) / 16.0))
    errors, losses = predict(table_responses(targets, SWEEP), SWEEP, targets, angles)
    assert errors.shape == losses.shape == (1, len(angles), len(SWEEP))
    assert np.max(np.abs(errors)) < 1e-6
    assert np.max(np.abs(losses)) < 1e-9


def test_states_off_the_grid_lose_gain():
    targets = wrap(9.45 + STEP_DEG * np.arange(STATES))
    _, losses = predict(table_responses(targets, SWEEP), SWEEP, targets, [10.0])
    assert np.all(losses > 0.001)


@pytest.mark.parametrize("frequency", [60e9, 64e9])
@pytest.mark.parametrize("delta", [0.1, -0.1])
def test_linear_phase_error_steers_the_beam(frequency, delta):
    # element n lags by n delta, which moves the peak towards positive sine for delta > 0
    theta0 = 20.0
    weights = ideal_weights(theta0) * np.exp(-1j * delta * np.arange(4))
    ideal = np.sin(np.radians(ideal_angle(theta0, frequency)))
    expected = np.degrees(np.arcsin(ideal + delta / (np.pi * frequency / CENTRE)))
    error = pointing_error(weights, theta0, frequency)
    assert error == pytest.approx(expected - ideal_angle(theta0, frequency), abs=1e-4)
    assert np.sign(error) == np.sign(delta)
    assert abs(error) > 1.0


@pytest.mark.parametrize("amplitudes", [[0.5, 1.0, 1.0, 0.5], [0.2, 0.6, 1.0, 0.9],
                                        [0.9, 1.0, 0.6, 0.2]])
def test_gain_taper_loss(amplitudes):
    amplitudes = np.array(amplitudes)
    expected = -10 * np.log10(amplitudes.sum() ** 2 / (4 * np.sum(amplitudes ** 2)))
    for frequency in (57e9, 60e9, 64e9):
        weights = ideal_weights(25.0, amplitudes)
        assert gain_loss_db(weights, 25.0, frequency) == pytest.approx(expected, abs=1e-9)
        assert pointing_error(weights, 25.0, frequency) == pytest.approx(0.0, abs=1e-6)


def test_symmetric_taper_loss_value():
    weights = ideal_weights(0.0, [0.5, 1.0, 1.0, 0.5])
    assert gain_loss_db(weights, 0.0, 60e9) == pytest.approx(0.4576, abs=1e-4)


def test_choice_across_the_wrap():
    # element 2 wants -179 deg, 5 deg from 176 across the wrap and 6.25 deg from -172.75
    targets = wrap(7.25 + STEP_DEG * np.arange(STATES))
    theta0 = np.degrees(np.arcsin(186.25 / 360.0))
    assert targets[15] == pytest.approx(176.0) and targets[16] == pytest.approx(-172.75)
    assert choose_states(targets, theta0)[2] == 15

    # element 2 wants 179 deg, 5 deg from -176 across the wrap and 6.25 deg from 172.75
    targets = wrap(4.0 + STEP_DEG * np.arange(STATES))
    theta0 = -np.degrees(np.arcsin(175.0 / 360.0))
    assert targets[15] == pytest.approx(172.75) and targets[16] == pytest.approx(-176.0)
    assert choose_states(targets, theta0)[2] == 16


def test_choice_follows_the_required_phase():
    targets = wrap(9.45 + STEP_DEG * np.arange(STATES))
    assert list(choose_states(targets, 0.0)) == [0, 0, 0, 0]
    assert list(choose_states(targets, np.degrees(np.arcsin(1 / 16)))) == [0, 31, 30, 29]
    assert list(choose_states(targets, -np.degrees(np.arcsin(1 / 16)))) == [0, 1, 2, 3]


def test_predict_uses_the_chosen_state_of_each_element():
    # element 3 is 6 dB down on the state it takes at 0 deg only
    targets = wrap(STEP_DEG * np.arange(STATES))
    responses = np.array(table_responses(targets, [60e9]))
    responses[0, 3, 0, 0] *= 0.5
    errors, losses = predict(responses, [60e9], targets, [0.0, np.degrees(np.arcsin(1 / 16))])
    amplitudes = np.array([1.0, 1.0, 1.0, 0.5])
    expected = -10 * np.log10(amplitudes.sum() ** 2 / (4 * np.sum(amplitudes ** 2)))
    assert losses[0, 0, 0] == pytest.approx(expected)
    assert losses[0, 1, 0] == pytest.approx(0.0, abs=1e-9)


def test_summary_worst_in_both_orders():
    errors = np.zeros((2, 3, 2))
    losses = np.zeros((2, 3, 2))
    errors[0, 1, 0], errors[1, 2, 0] = -0.3, 0.2
    losses[0, 1, 1], losses[1, 0, 1] = 0.7, 0.4
    for order in (slice(None), slice(None, None, -1)):
        per_frequency, band = summarize(errors[order], losses[order])
        assert per_frequency["pointing_worst_deg"] == pytest.approx([0.3, 0.0])
        assert per_frequency["pointing_mean_deg"] == pytest.approx([0.5 / 6, 0.0])
        assert per_frequency["loss_worst_db"] == pytest.approx([0.0, 0.7])
        assert per_frequency["loss_mean_db"] == pytest.approx([0.0, 1.1 / 6])
        assert band == pytest.approx({"pointing_worst_deg": 0.3, "pointing_mean_deg": 0.5 / 12,
                                      "loss_worst_db": 0.7, "loss_mean_db": 1.1 / 12})


def test_worst_keeps_the_sign_in_both_orders():
    assert worst_by_magnitude(np.array([-0.3, 0.2]), axis=0) == pytest.approx(-0.3)
    assert worst_by_magnitude(np.array([0.2, -0.3]), axis=0) == pytest.approx(-0.3)
    assert worst_by_magnitude(np.array([0.3, -0.2]), axis=0) == pytest.approx(0.3)


def write_npz(path, frequency=SWEEP, draws=2, **changes):
    targets = wrap(9.45 + STEP_DEG * np.arange(STATES))
    rng = np.random.default_rng(7)
    responses = np.array(table_responses(targets, frequency, draws), dtype=complex)
    responses = responses * np.exp(1j * np.radians(rng.normal(0.0, 2.0, responses.shape)))
    responses = responses * 10 ** (rng.normal(0.0, 0.5, responses.shape) / 20)
    contents = {"frequency": np.asarray(frequency), "responses": responses,
                "targets_deg": targets, "source": "synthetic, tt, not from the model"}
    contents.update(changes)
    np.savez(path, **{key: value for key, value in contents.items() if value is not None})
    return path


def test_good_file_reads(tmp_path):
    frequency, responses, targets, source = read_responses(write_npz(tmp_path / "r.npz"))
    assert responses.shape == (2, 4, STATES, len(SWEEP))
    assert source == "synthetic, tt, not from the model"


def broken(tmp_path):
    path = tmp_path / "r.npz"
    responses = np.array(table_responses(wrap(STEP_DEG * np.arange(STATES)), SWEEP, 2),
                         dtype=complex)
    with_nan = responses.copy()
    with_nan[1, 2, 3, 4] = np.nan
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"PK\x03\x04 this is not an archive")
    truncated = tmp_path / "truncated.npz"
    truncated.write_bytes(write_npz(tmp_path / "whole.npz").read_bytes()[:300])
    return {
        "missing file": tmp_path / "none.npz",
        "garbled": garbled,
        "truncated": truncated,
        "text": tmp_path / "text.npz",
        "missing key": write_npz(path.with_name("a.npz"), source=None),
        "wrong shape": write_npz(path.with_name("b.npz"), responses=responses[:, :3]),
        "real responses": write_npz(path.with_name("c.npz"), responses=responses.real),
        "nan": write_npz(path.with_name("d.npz"), responses=with_nan),
        "nan frequency": write_npz(path.with_name("e.npz"),
                                   frequency=np.where(SWEEP == 58e9, np.nan, SWEEP)),
        "no 60 GHz": write_npz(path.with_name("f.npz"), frequency=SWEEP + 0.25e9),
        "short sweep": write_npz(path.with_name("g.npz"), frequency=SWEEP[:-2],
                                 responses=responses[..., :-2]),
        "few states": write_npz(path.with_name("h.npz"), responses=responses[:, :, :31],
                                targets_deg=STEP_DEG * np.arange(31)),
        "empty source": write_npz(path.with_name("i.npz"), source=""),
    }


def test_bad_files_fail(tmp_path):
    cases = broken(tmp_path)
    cases["text"].write_text("frequency,responses\n1,2\n")
    for path in cases.values():
        with pytest.raises(MeasurementError):
            read_responses(path)


def test_bad_files_stop_the_command(tmp_path, capsys):
    cases = broken(tmp_path)
    cases["text"].write_text("frequency,responses\n1,2\n")
    for name, path in cases.items():
        assert main([str(path), str(tmp_path / "out")]) == 1, name
        message = capsys.readouterr().err
        assert message.startswith("gadwall.array: ") and message.count("\n") == 1, name
    assert not (tmp_path / "out" / "array.csv").exists()


def test_command_writes_its_files(tmp_path):
    npz = write_npz(tmp_path / "responses.npz")
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "gadwall.array", str(npz), str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr

    lines = (out / "array.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by gadwall.array")
    assert lines[1] == ("angle_deg,frequency_ghz,pointing_mean_deg,pointing_worst_deg,"
                        "loss_mean_db,loss_worst_db")
    assert len(lines) == 2 + len(ANGLES_DEG) * len(SWEEP)
    assert lines[2].startswith("-60,57.0000,")
    assert lines[-1].startswith("60,64.0000,")

    summary = (out / "array.md").read_text()
    assert summary.startswith("# Array prediction, synthetic, tt, not from the model\n")
    for label in ("| 57 GHz |", "| 60 GHz |", "| 64 GHz |", "| 57 to 64 GHz |"):
        assert label in summary

    for name in ("pointing.png", "loss.png"):
        picture = (out / name).read_bytes()
        assert picture.startswith(b"\x89PNG") and 1000 < len(picture) < 100_000


def test_predict_refuses_a_nan():
    targets = wrap(STEP_DEG * np.arange(STATES))
    responses = np.array(table_responses(targets, SWEEP), dtype=complex)
    responses[0, 1, 5, 2] = np.nan
    with pytest.raises(MeasurementError):
        predict(responses, SWEEP, targets, [0.0, 30.0])
