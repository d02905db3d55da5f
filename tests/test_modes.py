import numpy as np
import pytest
import skrf

from gadwall import MeasurementError
from gadwall.modes import block_modes, cascade_modes

FREQUENCIES = np.array([57e9, 60e9, 64e9])
# mixed-mode ports d_in, d_out, c_in, c_out from single-ended in_p, in_n, out_p, out_n
PAIRS = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)


def block(sdd21, scc21, sdd11=0.0, scc11=0.0, frequencies=FREQUENCIES):
    """A four-port with the given mixed-mode terms at every frequency, in_p in_n out_p out_n."""
    mixed = np.zeros((len(frequencies), 4, 4), complex)
    mixed[:, 1, 0] = sdd21
    mixed[:, 3, 2] = scc21
    mixed[:, 0, 0] = sdd11
    mixed[:, 2, 2] = scc11
    # reverse terms that the figures must not read
    mixed[:, 0, 1] = 0.3
    mixed[:, 2, 3] = 0.4
    single = PAIRS.T @ mixed @ PAIRS
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=single, z0=50)


def test_block_figures_known_answer():
    figures = block_modes(block(2.0, 0.5j, sdd11=0.1, scc11=0.2))
    assert figures["sdd21_db"] == pytest.approx(20 * np.log10(2.0))
    assert figures["scc21_db"] == pytest.approx(20 * np.log10(0.5))
    assert figures["sdd11_db"] == pytest.approx(-20.0)
    assert figures["scc11_db"] == pytest.approx(20 * np.log10(0.2))
    assert figures["cm_over_dm_db"] == pytest.approx(-20 * np.log10(4.0))


def test_a_common_mode_gain_above_the_differential_one_is_positive():
    assert block_modes(block(0.5, 2.0))["cm_over_dm_db"] == pytest.approx(20 * np.log10(4.0))


def test_the_cascade_multiplies_matched_blocks():
    chain = cascade_modes([block(2.0, 0.5), block(3.0, -0.25), block(0.5, 2.0)])
    figures = block_modes(chain)
    assert figures["sdd21_db"] == pytest.approx(20 * np.log10(3.0), abs=1e-9)
    assert figures["scc21_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-9)
    assert figures["cm_over_dm_db"] == pytest.approx(-20 * np.log10(12.0), abs=1e-9)


def test_a_cascade_needs_blocks_on_one_grid():
    with pytest.raises(MeasurementError):
        cascade_modes([])
    with pytest.raises(MeasurementError):
        cascade_modes([block(2.0, 0.5), block(2.0, 0.5, frequencies=FREQUENCIES + 1e9)])


def test_a_block_without_a_60_ghz_point_fails():
    with pytest.raises(MeasurementError, match="60 GHz"):
        block_modes(block(2.0, 0.5, frequencies=np.array([57e9, 61e9, 64e9])))
