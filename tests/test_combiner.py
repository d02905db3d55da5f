import shutil
from pathlib import Path

import numpy as np
import pytest

from gadwall import MeasurementError, combiner
from gadwall.wilkinson import wilkinson

CASES = Path(__file__).parent / "cases"
MODEL = Path(__file__).parent.parent / "models" / "wilkinson.spice"
FREQUENCY = np.linspace(57e9, 64e9, 29)
CENTRE = 12
EDGE = 0


def db(value):
    return 10 ** (value / 20)


def single_ended(sdd):
    """A purely differential network on p, n pin pairs with the given Sdd."""
    points, ports, _ = sdd.shape
    s = np.zeros((points, 2 * ports, 2 * ports), dtype=complex)
    for i in range(ports):
        for j in range(ports):
            for di, dj, sign in ((0, 0, 1), (1, 1, 1), (0, 1, -1), (1, 0, -1)):
                s[:, 2 * i + di, 2 * j + dj] = sign * sdd[:, i, j] / 2
    return s


def write_vectors(path, columns):
    with open(path, "w") as handle:
        for k, frequency in enumerate(FREQUENCY):
            handle.write(" ".join(f"{frequency:.10e} {v.real:.10e} {v.imag:.10e}"
                                  for v in columns[k]) + "\n")


def write_pair(folder, sdd):
    s = single_ended(sdd)
    write_vectors(folder / "pair.txt", s.reshape(len(FREQUENCY), -1))


def write_tree(folder, s):
    """One file a driven pin: every source voltage, then every pin voltage."""
    pins = s.shape[1]
    for driven in range(pins):
        source = np.zeros((len(FREQUENCY), pins), dtype=complex)
        source[:, driven] = 1.0
        voltage = (s[:, :, driven] + source) / 2
        write_vectors(folder / f"tree_{driven + 1}.txt", np.hstack([source, voltage]))


def analytic_pair():
    return wilkinson(FREQUENCY, resistor=combiner.ISOLATION_RESISTOR, **combiner.line_parameters(MODEL))


def plain_tree(losses=(1.2, 1.2, 1.2, 1.2), isolations=None, return_losses=(30, 30, 30, 30, 30)):
    """Tree Sdd with the given loss beyond 6 dB per branch and isolation per branch pair."""
    sdd = np.zeros((len(FREQUENCY), 5, 5), dtype=complex)
    for branch, loss in enumerate(losses, 1):
        sdd[:, 0, branch] = sdd[:, branch, 0] = 0.5 * db(-loss) * -1j
    for port, value in enumerate(return_losses):
        sdd[:, port, port] = db(-value)
    for (i, j), value in (isolations or {}).items():
        sdd[:, i, j] = sdd[:, j, i] = db(-np.asarray(value))
    for i in range(1, 5):
        for j in range(1, 5):
            if i != j and sdd[0, i, j] == 0:
                sdd[:, i, j] = db(-40)
    return sdd


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "clean_log.txt", folder / "run.log")
    write_pair(folder, analytic_pair())
    write_tree(folder, single_ended(plain_tree()))
    return folder


def test_closed_form_as_the_pair_gives_no_error(run):
    figures = combiner.measure(run, MODEL)
    assert figures["combiner_split_error_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["combiner_split_error_deg"] == pytest.approx(0.0, abs=1e-6)
    assert figures["analytic_split_db"] == pytest.approx(-3.7305, abs=1e-3)
    assert figures["combiner_split_db_a"] == pytest.approx(-3.7305, abs=1e-3)
    assert figures["combiner_split_deg_b"] == pytest.approx(-90.0, abs=1e-6)
    assert figures["combiner_isolation_db_60"] == pytest.approx(31.63, abs=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_split_error_is_the_worse_branch(run, order):
    sdd = analytic_pair()
    offsets = [db(-0.05) * np.exp(-2j * np.pi / 180), np.exp(0.5j * np.pi / 180)]
    for branch, k in zip((1, 2), order):
        sdd[:, branch, 0] *= offsets[k]
        sdd[:, 0, branch] *= offsets[k]
    write_pair(run, sdd)
    figures = combiner.measure(run, MODEL)
    assert figures["combiner_split_error_db"] == pytest.approx(0.05, abs=1e-6)
    assert figures["combiner_split_error_deg"] == pytest.approx(2.0, abs=1e-6)


def test_swapped_sign_shows_as_half_a_turn(run):
    sdd = analytic_pair()
    sdd[:, 2, 0] *= -1
    write_pair(run, sdd)
    assert combiner.measure(run, MODEL)["combiner_split_error_deg"] == pytest.approx(180.0, abs=1e-6)


@pytest.mark.parametrize("worse", ["a_to_b", "b_to_a"])
def test_pair_isolation_is_the_lowest_point_and_direction(run, worse):
    sdd = analytic_pair()
    low = np.full(len(FREQUENCY), db(-25.0))
    low[EDGE] = db(-18.0)
    high = np.full(len(FREQUENCY), db(-22.0))
    sdd[:, 1, 2], sdd[:, 2, 1] = (low, high) if worse == "a_to_b" else (high, low)
    write_pair(run, sdd)
    figures = combiner.measure(run, MODEL)
    assert figures["combiner_isolation_db"] == pytest.approx(18.0, abs=1e-6)
    assert figures["combiner_isolation_ghz"] == pytest.approx(57.0)


@pytest.mark.parametrize("worst", [0, 1, 2])
def test_return_loss_is_the_lowest_of_three_ports(run, worst):
    sdd = analytic_pair()
    values = [25.0, 30.0, 28.0]
    values[worst] = 12.0
    for port, value in enumerate(values):
        sdd[:, port, port] = db(-value)
    write_pair(run, sdd)
    assert combiner.measure(run, MODEL)["combiner_return_loss_db"] == pytest.approx(12.0, abs=1e-6)


def test_drives_give_back_an_unsymmetric_pin_network(tmp_path):
    generator = np.random.default_rng(3)
    s = generator.normal(size=(len(FREQUENCY), 10, 10)) + 1j * generator.normal(size=(len(FREQUENCY), 10, 10))
    s = (s + np.swapaxes(s, 1, 2)) / 10
    s[:, 0, 1] = s[:, 1, 0] = 0.3 - 0.1j
    write_tree(tmp_path, s)
    assert np.allclose(combiner.read_tree(tmp_path).s, s, atol=1e-9)


@pytest.mark.parametrize("order", [((1, 2), (3, 4)), ((3, 4), (1, 2))])
def test_tree_isolation_is_the_worst_pair(run, order):
    worse, better = order
    isolations = {worse: np.where(np.arange(len(FREQUENCY)) == CENTRE, 17.0, 24.0), better: 19.0}
    write_tree(run, single_ended(plain_tree(isolations=isolations)))
    figures = combiner.measure(run, MODEL)
    assert figures["tree_isolation_db"] == pytest.approx(17.0, abs=1e-6)
    assert figures["tree_isolation_ghz"] == pytest.approx(60.0)


@pytest.mark.parametrize("lossy", [1, 2, 3, 4])
def test_tree_loss_is_the_worst_branch_beyond_6db(run, lossy):
    losses = [1.2, 1.3, 1.1, 1.25]
    losses[lossy - 1] = 2.0
    write_tree(run, single_ended(plain_tree(losses=losses)))
    figures = combiner.measure(run, MODEL)
    assert figures["tree_loss_db"] == pytest.approx(2.0, abs=1e-6)
    assert figures[f"tree_loss_db_in{lossy - 1}"] == pytest.approx(2.0, abs=1e-6)
    assert figures["tree_return_loss_db"] == pytest.approx(30.0, abs=1e-6)


def test_a_run_that_drives_another_pin_fails(run):
    (run / "tree_3.txt").rename(run / "spare.txt")
    (run / "tree_4.txt").rename(run / "tree_3.txt")
    (run / "spare.txt").rename(run / "tree_4.txt")
    with pytest.raises(MeasurementError, match="does not drive"):
        combiner.measure(run, MODEL)


def test_pin_columns_out_of_order_fail(run):
    s = single_ended(plain_tree())
    for driven in range(10):
        source = np.zeros((len(FREQUENCY), 10), dtype=complex)
        source[:, driven] = 1.0
        voltage = (s[:, :, driven] + source) / 2
        voltage[:, [2, 4]] = voltage[:, [4, 2]]
        write_vectors(run / f"tree_{driven + 1}.txt", np.hstack([source, voltage]))
    with pytest.raises(MeasurementError, match="non-reciprocal"):
        combiner.measure(run, MODEL)


@pytest.mark.parametrize("name", ["pair.txt", "tree_10.txt", "run.log"])
def test_missing_file_fails(run, name):
    (run / name).unlink()
    with pytest.raises(MeasurementError):
        combiner.measure(run, MODEL)


@pytest.mark.parametrize("name", ["pair.txt", "tree_5.txt"])
@pytest.mark.parametrize("case", ["garbled.txt", "truncated.txt"])
def test_garbled_file_fails(run, name, case):
    shutil.copy(CASES / case, run / name)
    with pytest.raises(MeasurementError):
        combiner.measure(run, MODEL)


def test_short_tree_file_fails(run):
    lines = (run / "tree_7.txt").read_text().splitlines()
    (run / "tree_7.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="other frequencies"):
        combiner.measure(run, MODEL)


def test_transient_operating_point_fails(run):
    shutil.copy(CASES / "transient_op_log.txt", run / "run.log")
    with pytest.raises(MeasurementError, match="transient"):
        combiner.measure(run, MODEL)


def test_sweep_without_a_60ghz_point_fails(run):
    lines = (run / "pair.txt").read_text().splitlines()
    (run / "pair.txt").write_text("\n".join(lines[:CENTRE - 1]) + "\n")
    with pytest.raises(MeasurementError):
        combiner.measure(run, MODEL)


@pytest.mark.parametrize("text", ["* no combiner here\n",
                                  ".subckt wilkinson sum_p sum_n a_p a_n b_p b_n vss z=70.7 len=620u f0=60e9\n",
                                  ".subckt wilkinson sum_p sum_n a_p a_n b_p b_n vss z=70.7 len=620u f0=60e9 att=x\n"])
def test_model_without_its_line_values_fails(run, tmp_path, text):
    model = tmp_path / "wilkinson.spice"
    model.write_text(text)
    with pytest.raises(MeasurementError):
        combiner.measure(run, model)


def test_missing_model_fails(run, tmp_path):
    with pytest.raises(MeasurementError):
        combiner.measure(run, tmp_path / "absent.spice")


def test_main_prints_figures_and_fails_without_data(run, capsys):
    assert combiner.main([str(run)]) == 0
    printed = capsys.readouterr().out
    assert "tree_isolation_db = 40" in printed
    (run / "tree_2.txt").unlink()
    assert combiner.main([str(run)]) == 1
    assert "tree_isolation_db" not in capsys.readouterr().out
    assert combiner.main([str(run / "absent")]) == 2


def test_line_values_come_from_the_model():
    assert combiner.line_parameters(MODEL) == {"impedance": 70.7, "length": pytest.approx(620e-6),
                                               "f0": 60e9, "att_db_mm": 1.1}
