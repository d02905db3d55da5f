import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "tank", Path(__file__).resolve().parent.parent / "layout" / "tank.py")
tank = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tank)

UNIT = "sg13_lv_nmos ad={ad} pd=1.13u as={as_} ps={ps} w=0.75u l=0.18u pre_layout=0 rfmode=1"


def unit(name, ctrl, gate, as_="0", ps="0", ad="0.1425p"):
    return f"{name} {ctrl} {gate} {ctrl} vss " + UNIT.format(ad=ad, as_=as_, ps=ps)


def fields(line):
    words = line.split()
    return words[:6], dict(word.split("=", 1) for word in words[6:])


def test_parallel_units_merge_with_their_count():
    lines = [unit("X1", "ctrl3", "tank_p_gates"), unit("X2", "ctrl3", "tank_p_gates"),
             unit("X3", "ctrl3", "tank_p_gates"), unit("X4", "ctrl3", "tank_n_gates")]
    merged = tank.merge(lines)
    assert len(merged) == 2
    head, params = fields(merged[0])
    assert head == ["X1", "ctrl3", "tank_p_gates", "ctrl3", "vss", "sg13_lv_nmos"]
    assert params["m"] == "3" and params["rfmode"] == "1"
    assert fields(merged[1])[1]["m"] == "1"


def test_given_geometry_is_shared_out_and_keeps_its_total():
    lines = [unit("X1", "ctrl2", "tank_p_gates", as_="3p", ps="20u", ad="0.2p"),
             unit("X2", "ctrl2", "tank_p_gates", as_="1p", ps="10u", ad="0.1p")]
    (line,) = tank.merge(lines)
    params = fields(line)[1]
    assert params["m"] == "2"
    assert float(params["as"]) * 2 == pytest.approx(4e-12)
    assert float(params["ps"]) * 2 == pytest.approx(30e-6)
    assert float(params["ad"]) * 2 == pytest.approx(0.3e-12)


def test_units_given_no_geometry_merge_apart_from_the_others():
    lines = [unit("X1", "ctrl4", "tank_p_gates", as_="16p", ps="0.12m"),
             unit("X2", "ctrl4", "tank_p_gates"), unit("X3", "ctrl4", "tank_p_gates")]
    merged = tank.merge(lines)
    assert [fields(line)[1]["m"] for line in merged] == ["1", "2"]
    assert float(fields(merged[1])[1]["as"]) == 0.0


def test_other_lines_and_rfmode_0_devices_stay_as_they_were():
    lines = [".subckt rload a b", "X9 vss code2 ctrl2 vss sg13_lv_nmos w=1u l=0.13u",
             "X10 vss code2 ctrl2 vss sg13_lv_nmos w=1u l=0.13u", "C1 a 0 1e-15", ".ends rload"]
    assert tank.merge(lines) == lines


def test_a_unit_that_already_has_m_fails():
    with pytest.raises(tank.NetlistError, match="already has m"):
        tank.merge([unit("X1", "ctrl0", "tank_p_gates") + " m=2"])


def test_an_unreadable_number_fails():
    with pytest.raises(tank.NetlistError, match="not a number"):
        tank.merge([unit("X1", "ctrl0", "tank_p_gates", as_="3q")])
