import tomllib
from pathlib import Path

import numpy as np
import pytest

from gadwall import MeasurementError, post, wideband
from gadwall.figures import wrap

from test_post import STATE_CODES, write_mixed, write_noise_sweep

ROOT = Path(__file__).resolve().parent.parent
TARGETS = wrap(3.0 + 11.25 * np.arange(32))
# state 31 sits 7 deg above its target, past the 0/360 deg seam against state 0
ERRORS = np.where(np.arange(32) == 31, 7.0, np.where(np.arange(32) % 3 == 0, 1.0, -0.5))


def mixed_state(state, frequency):
    """Sdd11 of 0.1 to 0.131 rising with the state, a phase of target plus error less 30 deg a GHz
    above 60 GHz, and an Sdd22 and Scc11 larger than any Sdd11."""
    points = len(frequency)
    mixed = np.zeros((points, 4, 4), complex)
    delay = -30.0 * (frequency - 60e9) / 1e9
    mixed[:, 1, 0] = 4.0 * np.exp(1j * np.radians(TARGETS[state] + ERRORS[state] + delay))
    mixed[:, 0, 0] = 0.1 + 0.001 * state
    mixed[:, 1, 1] = mixed[:, 2, 2] = 0.5
    return mixed


@pytest.fixture
def runs(tmp_path, monkeypatch):
    table = tmp_path / "code_table.csv"
    table.write_text("state,target_deg,sign,code\n" + "".join(
        f"{state},{target:.2f},{code // 32},{code % 32}\n"
        for state, (code, target) in enumerate(zip(STATE_CODES, TARGETS))))
    monkeypatch.setattr(post, "TABLE", table)
    root = tmp_path / "spec"
    touchstone, noise = root / "touchstone" / "tt", root / "noise_band" / "tt"
    touchstone.mkdir(parents=True)
    noise.mkdir(parents=True)
    for state, code in enumerate(STATE_CODES):
        write_mixed(touchstone / f"sp_{code}.txt", post.GRID, mixed_state(state, post.GRID))
        write_noise_sweep(noise / f"noise_{code}.txt", np.full(len(post.NOISE_GRID), 2.0 + state / 31))
    return root


def test_s11_curves_are_the_differential_input_of_each_state(runs):
    networks = wideband.state_networks(wideband.run_folder(runs, "touchstone"))
    frequency, curves = wideband.s11_curves(networks)
    assert frequency == pytest.approx(post.GRID)
    assert curves.shape == (32, len(post.GRID))
    assert curves[:, 10] == pytest.approx(20 * np.log10(0.1 + 0.001 * np.arange(32)))


def test_phase_curves_follow_each_state_from_state_0_across_the_seam(runs):
    networks = wideband.state_networks(wideband.run_folder(runs, "touchstone"))
    frequency, curves = wideband.phase_curves(networks)
    expected = 11.25 * np.arange(32) + ERRORS - ERRORS[0]
    assert curves == pytest.approx(np.repeat(expected[:, None], len(frequency), axis=1), abs=1e-6)
    assert curves[31, 0] == pytest.approx(360.0 - 11.25 + 6.0, abs=1e-6)


@pytest.mark.parametrize("turn", [1.0, -1.0])
def test_relative_phases_unwrap_over_frequency_either_way(turn):
    frequency = np.linspace(55e9, 66e9, 45)
    targets = np.array([0.0, 90.0, 180.0, 270.0])
    # each state turns 50 deg a GHz against state 0, through the wrap of the angle
    slope = turn * 50.0 * (frequency - 60e9) / 1e9
    phases = wrap(targets[:, None] + np.outer([0.0, 1.0, 2.0, 3.0], slope) + 20.0)
    curves = wideband.relative_phases(phases, frequency, targets)
    assert curves == pytest.approx(targets[:, None] + np.outer([0.0, 1.0, 2.0, 3.0], slope), abs=1e-6)


def test_the_curves_are_drawn_small(runs, tmp_path, capsys):
    out = tmp_path / "plots"
    assert wideband.main([str(runs), "the test runs", str(out)]) == 0
    for name in wideband.NAMES:
        assert 0 < (out / name).stat().st_size < 100_000
    printed = capsys.readouterr().out
    assert "worst differential S11 from 55 to 66 GHz -17.65 dB" in printed
    assert "worst noise figure from 55 to 66 GHz 4.77 dB" in printed
    assert "spread of the states 3.01 to 4.77 dB" in printed


@pytest.mark.parametrize("broken", ["touchstone/tt/sp_33.txt", "noise_band/tt/noise_1.txt",
                                    "noise_band", "touchstone/tt"])
def test_a_missing_run_fails(runs, tmp_path, broken):
    target = runs / broken
    if target.is_dir():
        for path in sorted(target.rglob("*"), reverse=True):
            path.unlink() if path.is_file() else path.rmdir()
        target.rmdir()
    else:
        target.unlink()
    assert wideband.main([str(runs), "the test runs", str(tmp_path / "plots")]) == 1


def test_a_short_sweep_fails(runs):
    folder = runs / "touchstone" / "tt"
    write_mixed(folder / "sp_34.txt", post.GRID[:-1], mixed_state(4, post.GRID[:-1]))
    with pytest.raises(MeasurementError, match="0.25 GHz steps"):
        wideband.state_networks(folder)


def test_the_plots_sweep_runs_at_the_sign_off_typical_corner():
    with open(ROOT / "sweeps" / "plots.toml", "rb") as handle:
        sweep = tomllib.load(handle)
    with open(ROOT / "signoff" / "corners.toml", "rb") as handle:
        signoff = tomllib.load(handle)
    typical = [corner for corner in signoff["corner"] if corner["name"] == "tt"]
    assert sweep["corner"] == typical
    assert {bench["name"] for bench in sweep["bench"]} == {"touchstone", "noise_band"}
    with open(ROOT / "signoff" / "channel.toml", "rb") as handle:
        channel = tomllib.load(handle)
    assert [cell["name"] for cell in sweep["cell"]] == [cell["name"] for cell in channel["cell"]]
    assert sweep["cell"][0]["extracted"] == channel["vars"]["rload_netlist"]
