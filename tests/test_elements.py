import numpy as np
import pytest

from gadwall import MeasurementError, elements, model

from test_model import plain_channel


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
