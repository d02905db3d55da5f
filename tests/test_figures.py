import numpy as np
import pytest

from gadwall import MeasurementError
from gadwall.figures import (BOLTZMANN, T0, compression_point, flatness_db, lowest_in_window,
                             make_gain_table, make_table,
                             max_gap_deg, mu, tone_power_dbm,
                             noise_figure_db, rms_gain_error, rms_phase_error, wrap)


def test_wrap():
    assert wrap([190.0, -190.0, 180.0, -180.0, 540.0]) == pytest.approx([-170, 170, 180, 180, 180])


def test_max_gap_both_orders():
    phases = [0.0, 10.0, 30.0, 350.0]
    assert max_gap_deg(phases) == pytest.approx(320.0)
    assert max_gap_deg(phases[::-1]) == pytest.approx(320.0)
    assert max_gap_deg(np.arange(64) * 5.625 - 180) == pytest.approx(5.625)


def test_flatness_picks_the_worst_state_in_both_orders():
    gains = [[6.0, 5.0, 4.0], [3.0, 3.5, 3.0]]
    assert flatness_db(gains) == pytest.approx(2.0)
    assert flatness_db(gains[::-1]) == pytest.approx(2.0)
    assert flatness_db([[4.0, 5.0, 6.0]]) == pytest.approx(2.0)


def test_table_of_ideal_codes_has_no_error():
    phases = wrap(3.0 + 5.625 * np.arange(64))
    codes, targets, rms = make_table(phases)
    assert rms == pytest.approx(0.0, abs=1e-9)
    assert rms_phase_error(phases[codes], targets) == pytest.approx(0.0, abs=1e-9)
    assert len(set(codes)) == 32


def test_table_with_known_error():
    # every other code lies 2 deg off its grid, so the best table takes the clean ones
    phases = wrap(5.625 * np.arange(64) + np.where(np.arange(64) % 2, 2.0, 0.0))
    codes, targets, rms = make_table(phases)
    assert rms == pytest.approx(0.0, abs=1e-9)
    assert np.all(codes % 2 == 0)
    alternating = wrap(11.25 * np.arange(32) + np.where(np.arange(32) % 2, 1.0, -1.0))
    assert rms_phase_error(alternating, 11.25 * np.arange(32)) == pytest.approx(1.0)


def grid_with_weak_codes(neighbour):
    """Even codes on the 11.25 deg grid, odd codes offset by neighbour.

    Four even codes are 3 dB weak and only their odd neighbours are strong, so the gain table
    swaps exactly those four states. The other odd codes are 3 dB weak and 4 deg off in turn,
    so that they form no grid of their own.
    """
    codes = np.arange(64)
    weak, strong = [0, 16, 34, 50], [1, 17, 35, 51]
    jitter = np.where(codes % 4 == 1, 4.0, -4.0)
    jitter[strong] = 0.0
    phases = wrap(5.625 * (codes - codes % 2) + np.where(codes % 2, neighbour + jitter, 0.0))
    gains = np.where(codes % 2, -3.0, 0.0)
    gains[weak] = -3.0
    gains[strong] = 0.0
    return phases, gains


@pytest.mark.parametrize("neighbour", [5.625, -5.625])
def test_gain_table_trades_phase_for_gain(neighbour):
    phases, gains = grid_with_weak_codes(neighbour)
    codes, _, rms = make_table(phases)
    assert rms == pytest.approx(0.0, abs=1e-9)
    assert np.std(gains[codes]) == pytest.approx(3.0 * np.sqrt(0.125 * 0.875), abs=1e-6)

    codes, targets, rms_phase, rms_gain = make_gain_table(phases, gains)
    assert rms_gain == pytest.approx(0.0, abs=1e-9)
    assert set(codes.tolist()) >= {1, 17, 35, 51}
    assert not set(codes.tolist()) & {0, 16, 34, 50}
    # four of 32 states move by 5.625 deg, 1.86 deg rms about the mean
    assert rms_phase == pytest.approx(5.625 * np.sqrt(0.125 * 0.875), abs=1e-6)
    assert rms_phase_error(phases[codes], targets) == pytest.approx(rms_phase)
    assert len(set(codes.tolist())) == 32


def test_gain_table_keeps_its_phase_bound():
    phases, gains = grid_with_weak_codes(5.625)
    # one swapped state gives 0.98 deg, two would give 1.36 deg
    codes, _, rms_phase, rms_gain = make_gain_table(phases, gains, phase_bound_deg=1.0)
    assert rms_phase == pytest.approx(5.625 * np.sqrt(31) / 32, abs=1e-6)
    assert rms_gain == pytest.approx(3.0 * np.sqrt(3 * 29) / 32, abs=1e-6)
    with pytest.raises(MeasurementError):
        make_gain_table(wrap(phases + np.where(np.arange(64) % 4 == 0, 2.0, 0.0)), gains,
                        phase_bound_deg=0.3)
    with pytest.raises(MeasurementError):
        make_gain_table(phases, gains[:40])


def test_rms_removes_the_mean():
    assert rms_phase_error([10.0, 12.0], [0.0, 0.0]) == pytest.approx(1.0)
    assert rms_phase_error([179.0, -179.0], [180.0, 180.0]) == pytest.approx(1.0)
    assert rms_gain_error([20.0, 18.0, 20.0, 18.0]) == pytest.approx(1.0)


def test_rms_phase_error_with_a_common_offset_across_the_wrap():
    targets = 11.25 * np.arange(32)
    alternating = np.where(np.arange(32) % 2 == 0, 1.0, -1.0)
    for offset in (179.5, -179.5, 180.0, 90.0):
        phases = wrap(targets + offset + alternating)
        assert rms_phase_error(phases, targets) == pytest.approx(1.0)
    doubled = wrap(targets + 179.5 + 2 * alternating)
    assert rms_phase_error(doubled, targets) == pytest.approx(2.0)


def test_table_needs_enough_phases():
    with pytest.raises(MeasurementError):
        make_table(np.arange(10.0))
    with pytest.raises(MeasurementError):
        make_table(np.append(np.arange(63.0), np.nan))


def test_mu_of_matched_attenuator():
    s = np.array([[[0.0, 0.5], [0.5, 0.0]]])
    assert mu(s) == pytest.approx([4.0])


def test_mu_below_one_for_negative_resistance():
    s = np.array([[[1.2, 0.1], [2.0, 0.1]]])
    assert mu(s)[0] < 1.0


def test_lowest_in_window_known_answer_in_both_orders():
    frequency = np.array([1e9, 5e9, 21e9, 61e9, 449e9, 453e9])
    values = np.array([1.0001, 0.5, 7.0, 1.19, 2.0, 0.9])
    assert lowest_in_window(frequency, values, 20e9, 450e9) == pytest.approx((1.19, 61e9))
    assert lowest_in_window(frequency, values[::-1], 20e9, 450e9) == pytest.approx((0.5, 449e9))
    assert lowest_in_window(frequency, values, 0.0, 500e9) == pytest.approx((0.5, 5e9))


def test_lowest_in_window_fails_without_points_or_numbers():
    frequency = np.array([1e9, 5e9, 9e9])
    with pytest.raises(MeasurementError):
        lowest_in_window(frequency, [2.0, 3.0, 4.0], 20e9, 450e9)
    with pytest.raises(MeasurementError):
        lowest_in_window(frequency, [2.0, np.nan, 4.0], 1e9, 450e9)
    with pytest.raises(MeasurementError):
        lowest_in_window(frequency, [2.0, 3.0], 1e9, 450e9)


def test_noise_figure_known_values():
    assert noise_figure_db(4 * BOLTZMANN * T0 * 100) == pytest.approx(10 * np.log10(2))
    assert noise_figure_db(0.0) == pytest.approx(0.0)
    assert noise_figure_db(9 * 4 * BOLTZMANN * T0 * 100) == pytest.approx(10.0)
    with pytest.raises(MeasurementError):
        noise_figure_db(-1e-18)


def test_tone_power_of_known_sine():
    frequency = 60e9
    time = np.arange(0, 12 / frequency, 1 / frequency / 80)[:960]
    # 1 V peak across 100 ohm is 5 mW
    assert tone_power_dbm(time, np.sin(2 * np.pi * frequency * time), frequency) == pytest.approx(
        10 * np.log10(5.0), abs=1e-6)
    # a third harmonic does not leak into the fundamental
    both = np.sin(2 * np.pi * frequency * time) + 0.3 * np.sin(6 * np.pi * frequency * time)
    assert tone_power_dbm(time, both, frequency) == pytest.approx(10 * np.log10(5.0), abs=1e-6)


def test_compression_point_known_answer():
    levels = np.array([-40.0, -30.0, -20.0, -10.0])
    outputs = levels + 20.0 - np.array([0.0, 0.0, 0.5, 1.5])
    level, gain = compression_point(levels, outputs)
    assert gain == pytest.approx(20.0)
    assert level == pytest.approx(-15.0)


def test_compression_point_needs_compression_and_order():
    levels = np.array([-40.0, -30.0, -20.0])
    with pytest.raises(MeasurementError):
        compression_point(levels, levels + 20.0)
    with pytest.raises(MeasurementError):
        compression_point(levels[::-1], levels[::-1] + 20.0)
