import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from gadwall import MeasurementError, macro
from gadwall.array import required_phases
from gadwall.start import read_operating_point

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("macro_bench", ROOT / "benches" / "macro.py")
bench = importlib.util.module_from_spec(SPEC)
sys.path.insert(0, str(ROOT / "benches"))
SPEC.loader.exec_module(bench)

FREQUENCY = np.linspace(57e9, 64e9, 8)


def write_run(path, frequency, values):
    """A wrdata file of complex vectors, frequency then real and imaginary part of each."""
    rows = []
    for point, row in zip(frequency, values):
        rows.append(" ".join(f"{point:.12e} {value.real:.12e} {value.imag:.12e}" for value in row))
    path.write_text("\n".join(rows) + "\n")


def voltages(transfers, reflection, coupling=0.01):
    """Voltages of the five runs: each antenna run reaches the combiner port with its transfer and
    its own channel output with 1, the other outputs with coupling; the out run reflects."""
    result = np.zeros((5, len(FREQUENCY), 5), dtype=complex)
    for k in range(4):
        result[k, :, 0] = transfers[k]
        result[k, :, 1:] = coupling
        result[k, :, 1 + k] = 1.0
    result[4, :, 0] = 1.0 + reflection
    result[4, :, 1:] = 0.5
    return result


def write_runs(folder, steering, values, frequency=FREQUENCY):
    for port, run in zip(macro.DRIVEN, values):
        write_run(folder / f"ac_{steering}_{port}.txt", frequency, run)


def test_runs_read_back_as_written(tmp_path):
    transfers = [0.5 * np.exp(1j * k) * np.ones(len(FREQUENCY)) for k in range(4)]
    values = voltages(transfers, 0.1)
    write_runs(tmp_path, 3, values)
    frequency, read = macro.read_runs(tmp_path, 3)
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(read, values)
    paths = macro.path_transfers(read)
    assert paths.shape == (len(FREQUENCY), 4)
    assert np.allclose(paths[:, 2], transfers[2])
    assert np.allclose(macro.output_reflection(read), 0.1)


def test_a_missing_run_fails(tmp_path):
    write_runs(tmp_path, 0, voltages([np.ones(8)] * 4, 0.1))
    (tmp_path / "ac_0_out.txt").unlink()
    with pytest.raises(MeasurementError):
        macro.read_runs(tmp_path, 0)


def test_a_garbled_run_fails(tmp_path):
    write_runs(tmp_path, 0, voltages([np.ones(8)] * 4, 0.1))
    path = tmp_path / "ac_0_2.txt"
    path.write_text(path.read_text().replace("e", "x", 3))
    with pytest.raises(MeasurementError):
        macro.read_runs(tmp_path, 0)


def test_runs_of_other_frequencies_fail(tmp_path):
    values = voltages([np.ones(8)] * 4, 0.1)
    write_runs(tmp_path, 0, values)
    write_run(tmp_path / "ac_0_1.txt", FREQUENCY + 0.25e9, values[1])
    with pytest.raises(MeasurementError):
        macro.read_runs(tmp_path, 0)


def test_a_sweep_without_the_centre_fails(tmp_path):
    frequency = np.linspace(57e9, 64e9, 6)
    write_runs(tmp_path, 0, voltages([np.ones(8)] * 4, 0.1)[:, :6], frequency)
    with pytest.raises(MeasurementError):
        macro.read_runs(tmp_path, 0)


@pytest.mark.parametrize("order", [(2, 0), (0, 2)])
def test_isolation_takes_the_worst_pair_either_way(order):
    values = voltages([np.ones(8)] * 4, 0.1, coupling=0.01)
    driven, other = order
    values[driven, 5, 1 + other] = 0.1
    assert macro.isolation_db(values) == pytest.approx(20.0)


def test_isolation_is_against_the_driven_output():
    values = voltages([np.ones(8)] * 4, 0.1, coupling=0.01)
    values[1, :, 1:] *= 2.0
    assert macro.isolation_db(values) == pytest.approx(40.0)


@pytest.mark.parametrize("worst", [0, 7])
def test_return_loss_is_the_lowest_point(worst):
    reflection = np.full(8, 0.01, dtype=complex)
    reflection[worst] = -0.2j
    assert macro.return_loss_db(reflection) == pytest.approx(-20 * np.log10(0.2))


def test_coherent_gain_of_an_ideal_tree_is_six_db_over_a_path():
    # an ideal four-way tree passes half the voltage of a matched channel of unit gain
    assert macro.coherent_gain_db(np.full(4, 0.5)) == pytest.approx(20 * np.log10(2.0))
    assert macro.combiner_loss_db(macro.coherent_gain_db(np.full(4, 0.5)), 0.0) == pytest.approx(0.0, abs=1e-12)
    lossy = 0.5 * 10 ** (-1.5 / 20)
    assert macro.combiner_loss_db(macro.coherent_gain_db(np.full(4, lossy)), 0.0) == pytest.approx(1.5)


def test_coherent_gain_adds_the_paths_in_phase_only():
    assert macro.coherent_gain_db(np.array([0.5, 0.5, 0.5, -0.5])) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasurementError):
        macro.coherent_gain_db(np.array([0.5, 0.5, -0.5, -0.5]))


@pytest.mark.parametrize("tilt", [10.0, -10.0])
def test_a_linear_phase_tilt_moves_the_beam_its_own_way(tilt):
    # weights that steer to the tilt, read as if they steered to broadside
    weights = np.exp(1j * np.radians(required_phases(tilt)))[None, :] * np.ones((8, 1))
    error, loss = macro.beam(weights, 0.0, FREQUENCY)
    centre = macro.centre_index(FREQUENCY)
    assert error[centre] == pytest.approx(tilt, abs=1e-6)
    assert loss[centre] > 1.0


def test_ideal_paths_point_exactly():
    weights = 0.4 * np.exp(1j * np.radians(required_phases(30.0)))[None, :] * np.ones((8, 1))
    error, loss = macro.beam(weights, 30.0, FREQUENCY)
    assert error[macro.centre_index(FREQUENCY)] == pytest.approx(0.0, abs=1e-6)
    assert loss[macro.centre_index(FREQUENCY)] == pytest.approx(0.0, abs=1e-9)


# the bench's own steps

def test_each_channel_starts_from_its_own_sign(tmp_path):
    starts = [{"xchannel.xlna.c1p": 0.9, "xchannel.xlna.xq1p.t": 27.5, "iref": 0.85, "rfout_p": 0.0,
               "vdd": 1.5, "xchannel.xrtps.hyb_in_p": 0.0},
              {"xchannel.xlna.c1p": 0.7, "xchannel.xlna.xq1p.t": 28.5, "iref": 0.86, "rfout_p": 0.0,
               "vdd": 1.5, "xchannel.xrtps.hyb_in_p": 0.0}]
    lines = bench.macro_nodesets(starts, [3, 40, 31, 63])
    assert ".nodeset v(xmacro.xchannel0.xlna.c1p)=0.9" in lines
    assert ".nodeset v(xmacro.xchannel1.xlna.c1p)=0.7" in lines
    assert ".nodeset v(xmacro.xchannel2.xlna.xq1p.t)=27.5" in lines
    assert ".nodeset v(xmacro.xchannel3.xlna.xq1p.t)=28.5" in lines
    assert ".nodeset v(iref1)=0.86" in lines
    assert ".nodeset v(xmacro.out2_p)=0" in lines
    assert not any("vdd" in line or "xrtps" in line for line in lines)


def test_the_deck_needs_its_code_and_steering_lines():
    title, netlist, control = bench.warm.split_deck(bench.BENCH)
    deck = bench.steering_deck(title, "", netlist, control, 4, [1, 2, 3, 40])
    assert ".param ch0=1 ch1=2 ch2=3 ch3=40" in deck
    assert "set steering = 4" in deck
    assert ".include start_macro_4.inc" in deck
    with pytest.raises(MeasurementError):
        bench.steering_deck(title, "", netlist.replace(bench.CODES_LINE, ""), control, 0, [0] * 4)
    with pytest.raises(MeasurementError):
        bench.steering_deck(title, "", netlist, control.replace(bench.STEERING_LINE, ""), 0, [0] * 4)


@pytest.mark.parametrize("argv", [[], ["rows"], ["all", "1"], ["rows", "0"], ["rows", "two"]])
def test_the_bench_refuses_other_arguments(argv):
    with pytest.raises(MeasurementError):
        bench.arguments(argv)


def test_the_rows_take_the_five_angles():
    angles, jobs = bench.arguments(["rows", "3"])
    assert angles == (-60.0, -30.0, 0.0, 30.0, 60.0) and jobs == 3
    angles, _ = bench.arguments(["sweep", "1"])
    assert len(angles) == 121 and angles[0] == -60.0 and angles[-1] == 60.0


def test_the_bench_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(["rows", "1"]) == 1


# the record of make macro

def sweep_contents(angles, tilt_deg=0.0):
    transfers, model, codes = [], [], []
    for angle in angles:
        ideal = 0.4 * np.exp(1j * np.radians(required_phases(angle)))
        transfers.append(np.broadcast_to(ideal * np.exp(1j * np.radians(required_phases(tilt_deg))),
                                         (len(FREQUENCY), 4)))
        model.append(np.broadcast_to(ideal, (len(FREQUENCY), 4)))
        codes.append([0, 1, 2, 3])
    return {"angles_deg": np.array(angles), "frequency": FREQUENCY, "transfers": np.array(transfers),
            "model": np.array(model), "codes": np.array(codes)}


def test_the_record_shows_the_difference_to_the_model(tmp_path):
    contents = sweep_contents(list(macro.PATTERN_ANGLES_DEG), tilt_deg=0.5)
    np.savez(tmp_path / "macro.npz", **contents)
    assert macro.main([str(tmp_path), str(tmp_path / "out"), "a known tilt"]) == 0
    figures = macro.sweep_figures(macro.read_sweep(tmp_path / "macro.npz"))
    centre = macro.centre_index(FREQUENCY)
    broadside = list(macro.PATTERN_ANGLES_DEG).index(0.0)
    assert figures["error"][broadside, centre] == pytest.approx(0.5, abs=1e-6)
    assert figures["model_error"][broadside, centre] == pytest.approx(0.0, abs=1e-6)
    text = (tmp_path / "out" / "macro.md").read_text()
    assert "a known tilt" in text
    assert (tmp_path / "out" / "pattern.png").stat().st_size < 100_000
    rows = (tmp_path / "out" / "pointing.csv").read_text().splitlines()
    assert rows[0].startswith("# generated by gadwall.macro") and len(rows) == 2 + 5


def test_a_record_without_a_pattern_angle_fails(tmp_path):
    np.savez(tmp_path / "macro.npz", **sweep_contents([-60.0, 0.0, 60.0]))
    assert macro.main([str(tmp_path), str(tmp_path / "out"), "three angles"]) == 1


@pytest.mark.parametrize("damage", ["missing", "truncated", "key", "shape"])
def test_a_damaged_sweep_fails(tmp_path, damage):
    contents = sweep_contents(list(macro.PATTERN_ANGLES_DEG))
    path = tmp_path / "macro.npz"
    if damage == "key":
        del contents["model"]
    if damage == "shape":
        contents["codes"] = contents["codes"][:3]
    if damage != "missing":
        np.savez(path, **contents)
    if damage == "truncated":
        path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(MeasurementError):
        macro.read_sweep(path)


def test_the_bench_refuses_an_empty_run_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", "")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main(["rows", "1"]) == 1
    assert "SIGNOFF_DIR is not a run folder" in capsys.readouterr().err


def test_the_pattern_title_fits_the_plot(tmp_path, monkeypatch):
    titles = []

    def keep_title(figure, path):
        renderer = figure.canvas.get_renderer()
        axes = figure.axes[0]
        titles.append((axes.title.get_window_extent(renderer), figure.bbox))

    monkeypatch.setattr(macro, "save_indexed", keep_title)
    source = ("the macro bench at tt over every degree, schematic channels with the extracted "
              "rload, make macro on commit 0123456789abcdef")
    macro.plot_patterns(sweep_contents(list(macro.PATTERN_ANGLES_DEG)), tmp_path / "pattern.png", source)
    (extent, frame), = titles
    assert frame.x0 <= extent.x0 and extent.x1 <= frame.x1
