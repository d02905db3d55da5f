import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def bench(name):
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# each command bench and the arguments signoff gives it
BENCHES = {"warm": ["states"], "model": None, "kick": [], "kick_common": ["common"], "p1db": None,
           "switching": ["settling"], "modes": None}


def run_main(name):
    arguments = BENCHES[name]
    module = bench(name.removesuffix("_common"))
    return module.main(arguments) if arguments is not None else module.main()


@pytest.fixture
def elsewhere(tmp_path, monkeypatch):
    """A working folder with nothing in it, and include files that exist."""
    folder = tmp_path / "work"
    folder.mkdir()
    monkeypatch.chdir(folder)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* include\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return folder


def refused(name, folder, capsys, problem):
    assert run_main(name) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1, error
    assert problem in error
    assert list(folder.iterdir()) == []


@pytest.mark.parametrize("name", BENCHES)
@pytest.mark.parametrize("value", [None, "", "no_such_folder"])
def test_a_bench_refuses_an_unset_empty_or_missing_run_folder(elsewhere, monkeypatch, capsys, name, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", value)
    refused(name, elsewhere, capsys, "SIGNOFF_DIR")


@pytest.mark.parametrize("name", BENCHES)
@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
@pytest.mark.parametrize("value", [None, "", "no_such_file.spice"])
def test_a_bench_refuses_a_missing_include(elsewhere, tmp_path, monkeypatch, capsys, name, variable, value):
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    if value is None:
        monkeypatch.delenv(variable)
    else:
        monkeypatch.setenv(variable, value)
    refused(name, elsewhere, capsys, variable)
    assert list(run.iterdir()) == []


def test_the_kick_row_names_the_width_of_the_kick_that_the_bench_gives():
    import re
    import tomllib

    rows = tomllib.loads((ROOT / "signoff" / "channel.toml").read_text())["spec"]
    (about,) = [row["about"] for row in rows if row["name"] == "kick"]
    stated = float(re.search(r"after a (\S+) ps (?:input )?kick", about).group(1))
    (line,) = [line for line in (ROOT / "benches" / "kick_source.spice").read_text().splitlines()
               if line.startswith("vkick ")]
    _, rise, fall, width = (float(value.rstrip("p")) for value in
                                re.search(r"pulse\(\S+ \S+ (\S+) (\S+) (\S+) (\S+)", line).groups())
    # width at half height
    assert stated == pytest.approx(rise / 2 + width + fall / 2)
