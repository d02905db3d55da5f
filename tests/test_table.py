import numpy as np
import pytest

from gadwall import MeasurementError, table
from gadwall.codes import read_table


def write_codes(path):
    phases = (np.arange(64) * 5.625 + 3.0) % 360.0 - 180.0
    gains = 10.0 + 0.1 * (np.arange(64) % 4)
    path.write_text("code,phase_deg,gain_db\n"
                    + "".join(f"{code},{phase:.3f},{gain:.3f}\n" for code, (phase, gain) in enumerate(zip(phases, gains))))
    return path


@pytest.fixture
def outside(tmp_path, monkeypatch):
    """A codes file, the table folder in the project replaced by an empty one, and the working
    folder somewhere else."""
    codes = write_codes(tmp_path / "codes.csv")
    output = tmp_path / "tables"
    output.mkdir()
    monkeypatch.setattr(table, "OUTPUT", output)
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    return codes, output


@pytest.mark.parametrize("source", ["", "   ", "\t"])
def test_a_blank_source_is_refused_before_the_table_is_written(outside, capsys, source):
    codes, output = outside
    with pytest.raises(MeasurementError, match="blank"):
        table.write(*table.read_codes(codes), source)
    assert table.main([str(codes), source]) == 1
    assert len(capsys.readouterr().err.splitlines()) == 1
    assert list(output.iterdir()) == []


def test_the_table_is_written_into_the_project_from_another_folder(outside):
    codes, output = outside
    assert table.main([str(codes), "a known spread of 64 codes"]) == 0
    chosen, targets = read_table(output / "code_table.csv")
    assert len(set(chosen)) == 32
    assert list((output.parent / "elsewhere").iterdir()) == []


def test_a_missing_table_folder_is_refused_in_one_line(outside, capsys):
    codes, output = outside
    output.rmdir()
    assert table.main([str(codes), "a known spread of 64 codes"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("gadwall.table: ") and len(error.splitlines()) == 1
