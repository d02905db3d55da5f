import shutil
from pathlib import Path

import pytest

from gadwall import MeasurementError, post

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "power_log.txt").read_text()


def edited(old, new):
    assert old in LOG
    return LOG.replace(old, new)


def run_folder(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return tmp_path


def test_settled_windows_of_the_four_codes_pass(tmp_path):
    assert post.power(run_folder(tmp_path, LOG)) == {}
    windows = post.power_windows(LOG)
    assert sorted(windows) == [0, 31, 32, 63]
    assert windows[31] == pytest.approx((40.7276, 0.00135))


def test_a_missing_code_fails(tmp_path):
    text = edited("# code 63 power", "# no code 63 power")
    with pytest.raises(MeasurementError):
        post.power(run_folder(tmp_path, text))


def test_a_repeated_code_fails(tmp_path):
    text = edited("# code 63 power", "# code 31 power")
    with pytest.raises(MeasurementError):
        post.power(run_folder(tmp_path, text))


@pytest.mark.parametrize("drift", ["0.2", "-0.2", "nan"])
def test_a_window_that_has_not_settled_fails(tmp_path, drift):
    text = edited("drift over its last 2 ns 0.0005 mW", f"drift over its last 2 ns {drift} mW")
    with pytest.raises(MeasurementError):
        post.power(run_folder(tmp_path, text))


@pytest.mark.parametrize("power", ["0", "-40.7", "x"])
def test_a_zero_or_garbled_power_fails(tmp_path, power):
    text = edited("# code 32 power 40.7468 mW", f"# code 32 power {power} mW")
    with pytest.raises(MeasurementError):
        post.power(run_folder(tmp_path, text))


def test_the_command_line_refuses_a_transient_operating_point(tmp_path):
    shutil.copy(CASES / "transient_op_log.txt", tmp_path / "run.log")
    assert post.main(["power", str(tmp_path)]) == 1
    assert post.main(["power", str(run_folder(tmp_path, LOG))]) == 0
