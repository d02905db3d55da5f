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
    assert warm.fixture_of(netlist) == (warm.FIXTURES[1] if bench == "stability" else warm.FIXTURE)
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


def test_the_supply_network_fixture_gives_the_chip_side_nets():
    assert warm.pin_nets(warm.FIXTURES[1]) == ("rfin_p", "rfin_n", "rfout_p", "rfout_n", "iref",
                                               "vdd_chip", "vdd_drv_chip", "vss_chip")


def test_a_deck_names_exactly_one_fixture():
    with pytest.raises(MeasurementError, match="found 0"):
        warm.fixture_of(".include benches/ports.spice\n")
    with pytest.raises(MeasurementError, match="found 2"):
        warm.fixture_of(".include benches/fixture.spice\n.include benches/supply.spice\n")


def test_the_supply_network_holds_its_package_and_bump_values():
    elements = {line.split()[0]: line.split()[1:] for line in warm.FIXTURES[1].read_text().splitlines()
                if line and line[0] in "lrv"}
    assert elements["lvdd"] == ["vdd", "vdd_package", "200p"]
    assert elements["rvdd"] == ["vdd_package", "vdd_chip", "0.5"]
    assert elements["lvdd_drv"] == ["vdd_drv", "vdd_drv_package", "200p"]
    assert elements["rvdd_drv"] == ["vdd_drv_package", "vdd_drv_chip", "0.5"]
    assert elements["lvss"] == ["vss_chip", "vss_package", "20p"]
    assert elements["rvss"] == ["vss_package", "0", "0.1"]
    ports = (ROOT / "benches" / "ports.spice").read_text().splitlines()
    assert all(line.split()[2] == "0" for line in ports if line.startswith("vport"))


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
