from pathlib import Path

import pytest

from gadwall import MeasurementError
from gadwall.crossings import printed_figures, row_status

CONFIG = {"spec": [{"name": "s21", "min": 6}, {"name": "rms_gain", "max": 1.5}]}


def test_printed_figures_take_the_last_value_of_each_log(tmp_path):
    (tmp_path / "run.log").write_text("note: a line\nlna_gain_db = 9.5\nlna_vce_min = 0.51\n")
    (tmp_path / "post.log").write_text("# state 0\nrtps_range_deg = 171.2\nlna_gain_db = 9.75\n")
    figures = printed_figures(tmp_path)
    assert figures == {"lna_gain_db": 9.75, "lna_vce_min": 0.51, "rtps_range_deg": 171.2}


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        printed_figures(tmp_path)


def test_rows_are_judged_on_both_sides(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "s21,slow_cold_high,5.9,dB,schematic\n"
                      "s21,fast_hot_low,6.1,dB,schematic\n"
                      "rms_gain,fast_hot_low,1.6,dB,schematic\n"
                      "rms_gain,slow_cold_high,1.4,dB,schematic\n")
    status = [(row, where, state) for row, where, _, _, state in row_status(CONFIG, values)]
    assert status == [("s21", "slow_cold_high", "missed"), ("s21", "fast_hot_low", "met"),
                      ("rms_gain", "fast_hot_low", "missed"), ("rms_gain", "slow_cold_high", "met")]
    values.write_text("row,where,value,unit,netlist\nnf,tt,5.0,dB,schematic\n")
    with pytest.raises(MeasurementError):
        row_status(CONFIG, values)
