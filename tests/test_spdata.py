from pathlib import Path

import numpy as np
import pytest
import skrf

from gadwall import MeasurementError
from gadwall.figures import gain_db, phase_deg, wrap
from gadwall.spdata import at_frequency, in_band, mixed_mode, read_wrdata

CASES = Path(__file__).parent / "cases"


def through():
    return mixed_mode(read_wrdata(CASES / "through_gain5_phase30.txt"))


def test_known_gain_and_phase():
    network = through()
    k = at_frequency(network, 60e9)
    assert gain_db(network.s[k, 1, 0]) == pytest.approx(5.0, abs=1e-6)
    assert phase_deg(network.s[k, 1, 0]) == pytest.approx(30.0, abs=1e-6)
    assert gain_db(network.s[:, 1, 0]) == pytest.approx([6.0, 5.0, 4.0], abs=1e-6)


def test_ports_not_swapped():
    network = through()
    assert abs(network.s[0, 0, 0]) == pytest.approx(0.1, abs=1e-9)
    assert abs(network.s[0, 0, 1]) == pytest.approx(0.01, abs=1e-9)
    assert network.z0[0, 0] == 100 and network.z0[0, 2] == 25


def test_no_common_mode():
    network = through()
    assert np.abs(network.s[:, 2:, :]).max() < 1e-9


def test_sign_swapped_state_is_180_away():
    swapped = mixed_mode(read_wrdata(CASES / "through_sign_swapped.txt"))
    difference = phase_deg(swapped.s[:, 1, 0]) - phase_deg(through().s[:, 1, 0])
    assert np.abs(wrap(difference)) == pytest.approx([180.0] * 3, abs=1e-6)
    assert gain_db(swapped.s[:, 1, 0]) == pytest.approx([6.0, 5.0, 4.0], abs=1e-6)


def test_mixed_mode_matches_formulas():
    rng = np.random.default_rng(7)
    s = rng.normal(size=(2, 4, 4)) + 1j * rng.normal(size=(2, 4, 4))
    network = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 2e9], unit="hz"), s=s, z0=50)
    mixed = mixed_mode(network)

    def term(i, j):
        return s[:, i - 1, j - 1]

    assert np.allclose(mixed.s[:, 1, 0], (term(3, 1) - term(3, 2) - term(4, 1) + term(4, 2)) / 2)
    assert np.allclose(mixed.s[:, 0, 1], (term(1, 3) - term(1, 4) - term(2, 3) + term(2, 4)) / 2)
    assert np.allclose(mixed.s[:, 0, 0], (term(1, 1) - term(1, 2) - term(2, 1) + term(2, 2)) / 2)
    assert np.allclose(mixed.s[:, 3, 2], (term(3, 1) + term(3, 2) + term(4, 1) + term(4, 2)) / 2)


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "missing.txt"])
def test_bad_file_fails(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name)


def test_frequency_must_be_present():
    network = through()
    with pytest.raises(MeasurementError):
        at_frequency(network, 61e9)
    with pytest.raises(MeasurementError):
        in_band(network, 57e9, 66e9)
    assert in_band(network, 57e9, 64e9).sum() == 3
