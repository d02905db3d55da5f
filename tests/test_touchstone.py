import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from gadwall import post, touchstone
from gadwall.codes import CODES, read_table

CASES = Path(__file__).parent / "cases"
TABLE = Path(__file__).parents[1] / "tables" / "code_table.csv"
FREQUENCIES = np.arange(220, 265) * 0.25e9
SOURCE = "the touchstone bench at tt, schematic channel with the extracted rload"


def known_s(code):
    """Sixteen unequal terms a point, with in_p to out_p (S31) at 5 dB and 30 + code deg."""
    s = np.zeros((len(FREQUENCIES), 4, 4), dtype=complex)
    for row in range(4):
        for column in range(4):
            s[:, row, column] = 0.01 * (4 * row + column + 1) * np.exp(1j * (0.1 * code + row))
    s[:, 2, 0] = 10 ** (5 / 20) * np.exp(1j * np.radians(30.0 + code))
    return s


def write_wrdata(path, s, frequencies=FREQUENCIES):
    with open(path, "w") as handle:
        for k, frequency in enumerate(frequencies):
            handle.write(" ".join(f"{frequency:.10e} {v.real:.10e} {v.imag:.10e}"
                                  for v in s[k].flatten()) + "\n")


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "TABLE", TABLE)
    folder = tmp_path / "run"
    folder.mkdir()
    for code in range(CODES):
        write_wrdata(folder / f"sp_{code}.txt", known_s(code))
    return folder


@pytest.mark.parametrize("code", [5, 37])
def test_round_trip(run, tmp_path, code):
    assert touchstone.main([str(run), str(tmp_path / "out"), SOURCE]) == 0
    network = skrf.Network(str(tmp_path / "out" / f"gadwall_code{code:02d}.s4p"))
    assert network.f == pytest.approx(FREQUENCIES)
    assert np.all(network.z0 == 50.0)
    assert np.abs(network.s - known_s(code)).max() < 1e-9
    assert np.abs(network.s[:, 2, 0] - 10 ** 0.25 * np.exp(1j * np.radians(30.0 + code))).max() < 1e-9

    comments = network.comments
    assert SOURCE in comments
    assert "1 in_p, 2 in_n, 3 out_p, 4 out_n" in comments
    assert f"code {code} (sign {code // 32}, rtps code {code % 32})" in comments


def test_every_code_is_written_on_the_grid(run, tmp_path):
    assert touchstone.main([str(run), str(tmp_path / "out"), SOURCE]) == 0
    files = sorted((tmp_path / "out").glob("*.s4p"))
    assert [path.name for path in files] == [f"gadwall_code{code:02d}.s4p" for code in range(CODES)]
    for path in files[::9]:
        network = skrf.Network(str(path))
        assert network.nports == 4
        assert len(network.f) == 45
        assert network.f[0] == pytest.approx(55e9) and network.f[-1] == pytest.approx(66e9)
        assert np.diff(network.f) == pytest.approx(np.full(44, 0.25e9))
        assert np.min(np.abs(network.f - 60e9)) < 1.0


def test_index_names_the_table_codes(run, tmp_path):
    assert touchstone.main([str(run), str(tmp_path / "out"), SOURCE]) == 0
    codes, _ = read_table(TABLE)
    lines = (tmp_path / "out" / "gadwall_states.csv").read_text().splitlines()
    assert SOURCE in lines[0]
    rows = [line.split(",") for line in lines[2:]]
    assert [int(row[0]) for row in rows] == list(range(32))
    assert [row[5] for row in rows] == [f"gadwall_code{code:02d}.s4p" for code in codes]
    for code in codes[:3]:
        assert (tmp_path / "out" / f"gadwall_code{code:02d}.s4p").is_file()
    assert len(list((tmp_path / "out").glob("*.s4p"))) == CODES


def test_missing_code_fails(run, tmp_path, capsys):
    (run / "sp_17.txt").unlink()
    assert touchstone.main([str(run), str(tmp_path / "out"), SOURCE]) == 1
    error = capsys.readouterr().err
    assert "sp_17.txt" in error and error.count("\n") == 1
    assert not (tmp_path / "out").exists()


def test_garbled_code_fails(run, tmp_path, capsys):
    shutil.copy(CASES / "garbled.txt", run / "sp_40.txt")
    assert touchstone.main([str(run), str(tmp_path / "out"), SOURCE]) == 1
    assert "sp_40.txt" in capsys.readouterr().err


@pytest.mark.parametrize("frequencies", [
    np.arange(1e9, 454e9, 4e9),
    np.arange(110, 133) * 0.5e9,
    FREQUENCIES[:-1],
    FREQUENCIES + 0.1e9,
], ids=["stability sweep", "0.5 GHz steps", "no 66 GHz point", "no 60 GHz point"])
def test_wrong_grid_fails(run, tmp_path, capsys, frequencies):
    s = np.tile(known_s(40)[:1], (len(frequencies), 1, 1))
    write_wrdata(run / "sp_40.txt", s, frequencies)
    assert touchstone.main([str(run), str(tmp_path / "out"), SOURCE]) == 1
    error = capsys.readouterr().err
    assert "sp_40.txt" in error and "55 to 66 GHz in 0.25 GHz steps" in error
    assert not (tmp_path / "out").exists()


def test_truncated_code_fails(run, tmp_path, capsys):
    path = run / "sp_63.txt"
    text = path.read_text()
    path.write_text(text[:len(text) - 300])
    assert touchstone.main([str(run), str(tmp_path / "out"), SOURCE]) == 1
    assert "sp_63.txt" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_run_folder_fails(tmp_path):
    assert touchstone.main([str(tmp_path / "nothing"), str(tmp_path / "out"), SOURCE]) == 1
