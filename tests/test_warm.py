import importlib.util
import re
from pathlib import Path

import pytest

from gadwall import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("warm", ROOT / "benches" / "warm.py")
warm = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(warm)


@pytest.mark.parametrize("bench", warm.BENCHES)
def test_each_deck_has_one_line_for_the_sign_and_a_control_section(bench):
    title, netlist, control = warm.split_deck(ROOT / "benches" / f"{bench}.sp")
    assert title.startswith("gadwall-phaser")
    assert ".include benches/fixture.spice" in netlist
    assert control.count(warm.ALL_SIGNS) == 1
    assert control.startswith(".control\n") and control.rstrip().endswith(".end")


def test_a_deck_without_control_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("title\n.include benches/fixture.spice\n.end\n")
    with pytest.raises(MeasurementError, match="no .control"):
        warm.split_deck(deck)


def test_the_pin_nets_leave_ground_and_the_code_pins():
    assert warm.pin_nets(warm.FIXTURE) == ("rfin_p", "rfin_n", "rfout_p", "rfout_n", "iref",
                                           "vdd", "vdd_drv")


def test_a_fixture_without_one_channel_line_fails(tmp_path):
    fixture = tmp_path / "fixture.spice"
    fixture.write_text("vdd vdd 0 1.5\n")
    with pytest.raises(MeasurementError, match="one xchannel line"):
        warm.pin_nets(fixture)


def test_the_iteration_count_must_be_printed():
    assert warm.iterations("Total iterations = 321\n") == 321
    with pytest.raises(MeasurementError):
        warm.iterations("Total analysis time (seconds) = 2\n")


@pytest.mark.parametrize("bench", warm.BENCHES)
def test_every_noise_deck_and_only_those_run_without_klu(bench):
    _, _, control = warm.split_deck(ROOT / "benches" / f"{bench}.sp")
    assert bool(re.search(r"^\s*noise\s", control, re.M)) == (bench in warm.SPARSE)
