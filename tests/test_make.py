import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gadwall import MeasurementError, corners, nominal

ROOT = Path(__file__).resolve().parent.parent

# stands in for signoff: it records its arguments, and a sim leaves a one-row table, with the
# states figure that make channel reads, as signoff sim leaves them
STUB = """#!/bin/sh
echo "$*" >> called.txt
if [ "$1" = sim ]; then
  out=build/signoff/channel.sim.$3/spec
  mkdir -p $out/$3/tt
  printf '| Row | Status |\\n|---|---|\\n| row of %s | met |\\n' "$3" > $out/table.md
  if [ "$3" = states ]; then echo "rms_phase_deg = 4.9138" > $out/states/tt/command.log; fi
fi
exit ${STUB_EXIT:-0}
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "corners.toml", tmp_path / "signoff")
    stub = tmp_path / "signoff_stub"
    stub.write_text(STUB)
    stub.chmod(0o755)
    return tmp_path


def make(folder, *arguments, stub_exit=0):
    """The project's Makefile in folder, with the stub for signoff and without the layout."""
    # under make test this make is a child of another, which would print its directory
    # and pass down its own flags
    outer = ("MAKELEVEL", "MAKEFLAGS", "MFLAGS")
    environment = {name: value for name, value in os.environ.items() if name not in outer}
    environment.update(PYTHONPATH=str(ROOT), STUB_EXIT=str(stub_exit))
    return subprocess.run(
        ["make", "--no-print-directory", "-f", str(ROOT / "Makefile"), "-o", ".venv/ready", "-o", "layout",
         f"PYTHON={sys.executable}", f"SIGNOFF={folder / 'signoff_stub'}", *arguments],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=120)


def calls(folder):
    path = folder / "called.txt"
    return path.read_text().splitlines() if path.exists() else []


def earlier_run(folder, path):
    path = folder / path
    path.parent.mkdir(parents=True)
    path.write_text("earlier run\n")
    return path


def test_plain_make_lists_every_target_and_runs_nothing(project):
    result = make(project)
    assert result.returncode == 0, result.stderr
    phony = re.search(r"^\.PHONY:(.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    listed = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("make ")]
    assert sorted(listed) == sorted(set(phony) - {"help"})
    assert listed[:2] == ["channel", "test"]
    assert calls(project) == []


@pytest.mark.parametrize("target, variable, kept", [
    ("array", "ARRAY_CORNER", "build/array/runs/spec/model/tt/command.log"),
    ("touchstone", "TOUCHSTONE_CORNER", "build/touchstone/tt/gadwall_code00.s4p"),
    ("touchstone", "TOUCHSTONE_CORNER", "build/signoff/channel.sim.touchstone/spec/touchstone/tt/run_0.log"),
])
@pytest.mark.parametrize("corner", ["typ", "nokit", "tt,ss_hot"])
def test_a_wrong_corner_fails_before_anything_runs(project, target, variable, kept, corner):
    earlier = earlier_run(project, kept)
    result = make(project, target, f"{variable}={corner}")
    assert result.returncode != 0
    assert f"'{corner}' is not a corner" in result.stderr
    assert earlier.read_text() == "earlier run\n"
    assert calls(project) == []


@pytest.mark.parametrize("target, variable, expected", [
    ("array", "ARRAY_CORNER", "--corner ss_hot --samples 20"),
    ("touchstone", "TOUCHSTONE_CORNER", "touchstone --corner ss_hot --samples 0"),
])
def test_a_corner_of_the_file_reaches_signoff(project, target, variable, expected):
    result = make(project, target, f"{variable}=ss_hot", stub_exit=1)
    assert result.returncode != 0
    assert len(calls(project)) == 1 and expected in calls(project)[0]


def test_touchstone_runs_at_typical_by_default(project):
    result = make(project, "touchstone", stub_exit=1)
    assert result.returncode != 0
    assert calls(project) == ["sim signoff/channel.toml touchstone --corner tt --samples 0"]


def test_channel_prints_the_nominal_rms_phase_error_after_the_table(project):
    result = make(project, "channel")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    rows = [index for index, line in enumerate(lines) if line.startswith("| row of")]
    assert [lines[index] for index in rows] == [
        f"| row of {bench} | met |" for bench in ("codes", "states", "band", "noise", "power")]
    assert lines[-1] == ("RMS phase error at 60 GHz of the 32 table states, nominal at tt with no "
                         "mismatch (states bench): 4.91 deg")
    assert max(rows) < len(lines) - 1


def test_channel_fails_without_the_states_figure(project):
    stub = project / "signoff_stub"
    stub.write_text(STUB.replace("4.9138", "nan"))
    result = make(project, "channel")
    assert result.returncode != 0
    assert "rms_phase_deg = nan is not a number" in result.stderr


@pytest.mark.parametrize("log, problem", [
    (None, "No such file"),
    ("rms_gain_db = 0.99\n", "found 0"),
    ("rms_phase_deg = 2.5\nrms_phase_deg = 2.7\n", "found 2"),
    ("rms_phase_deg = 2.4x\n", "not a number"),
])
def test_nominal_figure_must_be_there_once(tmp_path, monkeypatch, log, problem):
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "tt"
    folder.mkdir()
    if log is not None:
        (folder / "command.log").write_text(log)
    with pytest.raises(MeasurementError, match=problem):
        nominal.rms_phase(folder)
    assert nominal.main([str(folder)]) == 1


def test_nominal_figure_comes_from_the_nominal_run_only(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    for name, value in (("ss_hot", "4.9138"), ("ss_hot_sample_3", "5.49")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(f"s21_min_db = 10.2\nrms_phase_deg = {value}\n")
    assert nominal.rms_phase(tmp_path / "ss_hot") == pytest.approx(4.9138)
    assert nominal.main([str(tmp_path / "ss_hot_sample_3")]) == 1


def test_the_corner_names_are_those_of_the_file(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert corners.names() == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert corners.main(["ff_cold"]) == 0
    assert corners.main(["ff"]) == 1
    broken = tmp_path / "corners.toml"
    broken.write_text('kit = "nokit"\n')
    with pytest.raises(MeasurementError, match="no named"):
        corners.names(broken)
    broken.write_text("[[corner]\nname = tt\n")
    with pytest.raises(MeasurementError):
        corners.names(broken)


@pytest.mark.parametrize("stub_exit", [0, 1])
def test_model_params_runs_every_corner_and_keeps_the_files_of_a_failed_run(project, stub_exit):
    earlier = earlier_run(project, "models/params/tt.json")
    result = make(project, "model-params", stub_exit=stub_exit)
    assert result.returncode != 0
    assert calls(project) == ["sim signoff/channel.toml model --corner tt,ss_hot,ss_cold,ff_cold "
                              "--samples 0 -j 2 --out build/model_params"]
    if stub_exit == 0:
        assert "gadwall.params: build/model_params/spec/model: no run at tt" in result.stderr
    assert earlier.read_text() == "earlier run\n"


@pytest.mark.parametrize("stub_exit", [0, 1])
def test_system_plots_run_the_sweep_at_typical_and_keep_the_plots_of_a_failed_run(project, stub_exit):
    earlier = earlier_run(project, "doc/plots/wideband_s11.png")
    result = make(project, "system-plots", stub_exit=stub_exit)
    assert result.returncode != 0
    assert calls(project) == ["sim sweeps/plots.toml touchstone noise_band --corner tt --samples 0 "
                              "-j 2 --out build/system_plots"]
    if stub_exit == 0:
        assert "gadwall.wideband: no run folder build/system_plots/spec/touchstone/tt" in result.stderr
    assert earlier.read_text() == "earlier run\n"


def test_switching_runs_its_own_configuration_at_two_corners(project):
    result = make(project, "-n", "switching")
    assert result.returncode == 0, result.stderr
    (sim,) = [line for line in result.stdout.splitlines() if " sim " in line]
    assert sim.split()[1:4] == ["sim", "sweeps/switching.toml", "switching"]
    assert "--corner tt,ss_cold" in sim and "--samples 0" in sim and "signoff/channel.toml" not in sim
    assert "-m gadwall.switching" in result.stdout and "doc/switching.rst" in result.stdout
    assert calls(project) == []


@pytest.mark.parametrize("stub_exit", [0, 1])
def test_switching_keeps_the_record_of_a_failed_run(project, stub_exit):
    earlier = earlier_run(project, "doc/switching.rst")
    (project / "tables").mkdir()
    shutil.copy(ROOT / "tables" / "code_table.csv", project / "tables")
    result = make(project, "switching", stub_exit=stub_exit)
    assert result.returncode != 0
    assert calls(project) == ["sim sweeps/switching.toml switching --corner tt,ss_cold --samples 0 -j 2 "
                              "--out build/switching"]
    assert "gadwall.switching: build/switching/spec/switching/tt/command.log" in result.stderr
    assert earlier.read_text() == "earlier run\n"


def test_plain_make_marks_the_long_targets(project):
    result = make(project)
    long = {line.split()[1] for line in result.stdout.splitlines()
            if line.startswith("make ") and "long" in line}
    assert {"test", "signoff", "macro", "array", "model-params", "equalizer", "switching"} <= long
    assert not long & {"channel", "unit", "table", "example", "cases", "touchstone", "system-plots"}
    assert any(line.startswith("(long)") for line in result.stdout.splitlines())


@pytest.mark.parametrize("target, variable, kept", [
    ("array", "ARRAY_CORNER", "build/array/runs/spec/model/tt/command.log"),
    ("touchstone", "TOUCHSTONE_CORNER", "build/touchstone/tt/gadwall_code00.s4p"),
])
def test_an_empty_corner_is_named_as_empty(project, target, variable, kept):
    earlier = earlier_run(project, kept)
    result = make(project, target, f"{variable}=")
    assert result.returncode != 0
    assert f"{variable} is empty" in result.stderr and "'.o'" not in result.stderr
    assert earlier.read_text() == "earlier run\n"
    assert calls(project) == []


LAYOUT_SOURCES = ("layout/rload.py", "layout/tank.py", "circuit/rload.spice", "signoff/rload.toml")


def layout_dry_run(folder):
    outer = ("MAKELEVEL", "MAKEFLAGS", "MFLAGS")
    environment = {name: value for name, value in os.environ.items() if name not in outer}
    return subprocess.run(
        ["make", "--no-print-directory", "-n", "-f", str(ROOT / "Makefile"), "-o", ".venv/ready",
         f"PYTHON={sys.executable}", "KLAYOUT_PYTHON=klayout_python", f"SIGNOFF={folder / 'signoff_stub'}",
         "layout"], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("newer", LAYOUT_SOURCES)
def test_the_layout_is_redrawn_only_when_a_source_is_newer(project, newer):
    for number, name in enumerate((*LAYOUT_SOURCES, "build/layout/rload.spice")):
        path = project / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("text\n")
        os.utime(path, (1_000_000 + number, 1_000_000 + number))
    current = layout_dry_run(project)
    assert current.returncode == 0, current.stderr
    assert "layout/rload.py" not in current.stdout

    os.utime(project / newer, (2_000_000, 2_000_000))
    stale = layout_dry_run(project)
    assert stale.returncode == 0, stale.stderr
    assert "klayout_python layout/rload.py" in stale.stdout
    assert "layout/tank.py" in stale.stdout
