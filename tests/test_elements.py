import numpy as np
import pytest

from gadwall import MeasurementError, elements, model
from gadwall.figures import common_phase_deg

from test_model import correlated_spread, plain_channel


def test_samples_come_in_numeric_order(tmp_path):
    (tmp_path / "tt").mkdir()
    for number in (10, 2, 1):
        (tmp_path / f"tt_sample_{number}").mkdir()
    (tmp_path / "ss_hot_sample_3").mkdir()
    assert [path.name for path in elements.sample_folders(tmp_path, "tt")] == \
        ["tt_sample_1", "tt_sample_2", "tt_sample_10"]


def test_samples_without_their_nominal_run_fail(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(MeasurementError):
        elements.sample_folders(tmp_path, "tt")


def test_printed_figure_is_read_and_a_missing_one_fails(tmp_path):
    (tmp_path / "command.log").write_text("# state 0\nchannel_rms_phase_deg = 2.5\nother = x\n")
    assert elements.printed(tmp_path, "channel_rms_phase_deg") == 2.5
    with pytest.raises(MeasurementError):
        elements.printed(tmp_path, "model_rms_phase_deg")
    with pytest.raises(MeasurementError):
        elements.printed(tmp_path, "other")
    with pytest.raises(MeasurementError):
        elements.printed(tmp_path / "absent", "channel_rms_phase_deg")


def test_responses_have_the_array_shape_and_repeat_with_the_seed():
    channel = plain_channel(np.full(3, 1 / (1j * 40.0)))
    spread = model.Spread(2e-17, 1e-17, {term: 0.1 for term in model.SPREAD_TERMS},
                          {term: 1.0 for term in model.SPREAD_TERMS})
    codes = [0, 5, 37]
    first = elements.responses(channel, spread, codes, np.random.default_rng(1), draws=3)
    again = elements.responses(channel, spread, codes, np.random.default_rng(1), draws=3)
    assert first.shape == (3, elements.ELEMENTS, 3, 3)
    assert first == pytest.approx(again)
    assert not np.allclose(first[0, 0], first[0, 1])


def test_chance_level_of_twenty_samples():
    assert elements.chance_level(20) == pytest.approx(0.444, abs=0.001)
    assert elements.chance_level(100) == pytest.approx(0.197, abs=0.001)
    with pytest.raises(MeasurementError):
        elements.chance_level(3)


def test_standard_deviation_of_angles_across_the_wrap():
    assert elements.standard_deviation([179.0, -179.0, 178.0, -178.0], "phase", degrees=True) == \
        pytest.approx(np.sqrt(10 / 3))
    assert elements.standard_deviation([1.0, 2.0, 3.0, 4.0], "gain") == pytest.approx(np.sqrt(5 / 3))
    with pytest.raises(MeasurementError):
        elements.standard_deviation([1.0, np.nan, 3.0], "gain")
    with pytest.raises(MeasurementError):
        elements.standard_deviation([1.0, 2.0], "gain")


def test_correlation_rows_name_each_pair_with_its_sign():
    spread = correlated_spread(0.8, -0.6)
    rows = elements.correlation_rows(spread)
    assert rows[1] == "| lna, buffer | +0.80 | -0.60 |"
    assert rows[0] == "| lna, sign | +0.00 | +0.00 |"


def test_common_phase_is_the_mean_error_across_the_wrap():
    targets = np.arange(32) * 11.25
    errors = np.tile([1.5, -1.5], 16)
    assert common_phase_deg(targets + 30.0 + errors, targets) == pytest.approx(30.0)
    assert common_phase_deg(targets - 30.0 + errors, targets) == pytest.approx(-30.0)
    assert abs(common_phase_deg(targets + 179.0 + 2 * errors, targets)) == pytest.approx(179.0)


def test_common_phase_of_a_garbled_state_fails():
    targets = np.arange(32) * 11.25
    with pytest.raises(MeasurementError):
        common_phase_deg(np.append(targets[:-1], np.nan), targets)
    with pytest.raises(MeasurementError):
        common_phase_deg([], [])
