import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from gadwall import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("p1db", ROOT / "benches" / "p1db.py")
p1db = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(p1db)


def write_tone(path, amplitude, stop=p1db.STOP_S):
    """A differential 60 GHz tone at the output, amplitude(time) its peak across the 100 ohm load."""
    time = np.arange(0, stop + 1e-18, 1 / (p1db.FREQUENCY * p1db.STEPS_PER_CYCLE))
    output = amplitude(time) * np.sin(2 * np.pi * p1db.FREQUENCY * time + 0.3)
    np.savetxt(path, np.column_stack([time, output / 2, time, -output / 2]))
    return path


def dbm(peak):
    return 10 * np.log10(peak ** 2 / 200 / 1e-3)


def test_a_settled_tone_gives_its_power(tmp_path):
    path = write_tone(tmp_path / "tone.txt", lambda time: np.full_like(time, 0.2))
    moves = {}
    assert p1db.settled_output_dbm(path, moves) == pytest.approx(dbm(0.2), abs=0.01)
    assert abs(moves["tone"]) < 1e-3


def test_a_tone_still_moving_is_refused(tmp_path):
    # a bias that still recovers with a 4 ns time constant moves the last two windows apart
    path = write_tone(tmp_path / "tone.txt", lambda time: 0.2 * (1 - 0.8 * np.exp(-time / 4e-9)))
    earlier, last = p1db.window_powers_dbm(path)
    assert last - earlier > p1db.SETTLED_DB
    with pytest.raises(MeasurementError, match="not settled"):
        p1db.settled_output_dbm(path)


def test_a_tone_that_ends_early_or_is_garbled_or_missing_fails(tmp_path):
    short = write_tone(tmp_path / "short.txt", lambda time: np.full_like(time, 0.2), stop=p1db.STOP_S / 2)
    with pytest.raises(MeasurementError, match="ended"):
        p1db.settled_output_dbm(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0\n1e-12 x 1e-12 0.2\n")
    with pytest.raises(MeasurementError):
        p1db.settled_output_dbm(garbled)
    with pytest.raises(MeasurementError):
        p1db.settled_output_dbm(tmp_path / "missing.txt")


def compressing(gain_db, point_dbm):
    """An amplifier whose gain drops in proportion to the input power, 1 dB at point_dbm."""
    def measure(level):
        return level + gain_db - 10 ** ((level - point_dbm) / 10)
    return measure


@pytest.mark.parametrize("point", [-24.0, -21.3, -18.0, -11.5])
def test_the_search_finds_a_known_compression_point(point):
    found, gain, probes = p1db.search(compressing(19.5, point))
    # the reference is compressed a little too, and the drop is taken against it
    assert gain == pytest.approx(19.5 - 10 ** ((p1db.REFERENCE_DBM - point) / 10), abs=1e-9)
    assert found == pytest.approx(point, abs=0.25)
    assert len(probes) <= p1db.MOST_PROBES


def test_the_search_fails_without_compression():
    with pytest.raises(MeasurementError, match="straddle"):
        p1db.search(lambda level: level + 19.5)


@pytest.mark.parametrize("order", [(0, 31), (31, 0)])
def test_the_report_gives_the_lower_code(order):
    points = {0: (-18.2, 19.5, {-20.0: 0.6, -17.5: 1.3}), 31: (-21.7, 16.1, {-22.0: 0.9, -20.0: 1.4})}
    moves = {p1db.level_name(code, level): 0.001 for code in points
             for level in (p1db.REFERENCE_DBM, *points[code][2])}
    lines = p1db.report({code: points[code] for code in order}, moves)
    assert lines[-1] == "p1db_in_dbm = -21.700"
    assert "p1db_code0_dbm = -18.200" in lines and "p1db_code31_dbm = -21.700" in lines
