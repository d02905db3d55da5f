from pathlib import Path

import numpy as np
import pytest

from gadwall import MeasurementError, plots, post
from gadwall.codes import CODES
from gadwall.figures import wrap

from test_post import write_through

SOURCE = "the codes, band and states benches at tt, schematic channel with the extracted rload"
BAND = np.array([57e9, 60e9, 64e9])
# the test table: sign 0 for even states, sign 1 for odd ones, 11.25 deg apart
STATE_CODES = [(state % 2) * 32 + state // 2 for state in range(32)]
TARGETS = 11.25 * np.arange(32)
PHASE_ERRORS = np.where(np.arange(32) % 4 == 0, 1.5, -0.5)


@pytest.fixture
def runs(tmp_path, monkeypatch):
    """Codes, band and states run folders in the layout of signoff sim, with a table of their own."""
    table = tmp_path / "code_table.csv"
    table.write_text("state,target_deg,sign,code\n" + "".join(
        f"{state},{target:.2f},{code // 32},{code % 32}\n"
        for state, (code, target) in enumerate(zip(STATE_CODES, TARGETS))))
    monkeypatch.setattr(post, "TABLE", table)

    root = tmp_path / "signoff"
    folders = {bench: root / f"channel.sim.{bench}" / "spec" / bench / "tt"
               for bench in ("codes", "band", "states")}
    for folder in folders.values():
        folder.mkdir(parents=True)
    (folders["codes"] / "codes.csv").write_text("code,phase_deg,gain_db\n" + "".join(
        f"{code},{wrap(-40.0 - 6.0 * (code % 32) + 180.0 * (code // 32)):.4f},{10 + code / 64:.4f}\n"
        for code in range(CODES)))
    # states 0 and 31 lose 2 dB at the top of the band
    for state, code in enumerate(STATE_CODES):
        top = 8.0 if state in (0, 31) else 10.0
        write_through(folders["band"] / f"sp_{code}.txt", [10.0, 10.5, top], np.zeros(3), BAND)
        write_through(folders["states"] / f"sp_{code}.txt", [12.0 + (state % 2)],
                      [TARGETS[state] + 20.0 + PHASE_ERRORS[state]], [60e9])
    return root


def test_phases_unwrap_within_each_sign():
    phases = wrap(-40.0 - 6.0 * (np.arange(CODES) % 32) + 180.0 * (np.arange(CODES) // 32))
    relative = plots.relative_phases(phases)
    assert relative[:32] == pytest.approx(-6.0 * np.arange(32))
    assert relative[32:] == pytest.approx(-180.0 - 6.0 * np.arange(32))


def test_phases_rising_with_the_code():
    phases = wrap(100.0 + 7.0 * (np.arange(CODES) % 32) + 170.0 * (np.arange(CODES) // 32))
    relative = plots.relative_phases(phases)
    assert relative[:32] == pytest.approx(7.0 * np.arange(32))
    assert relative[32:] == pytest.approx(-190.0 + 7.0 * np.arange(32))


def test_band_gains(runs):
    frequency, gains = plots.band_gains(plots.run_folder(runs, "band"))
    assert frequency == pytest.approx(BAND)
    assert gains.shape == (32, 3)
    assert gains[0] == pytest.approx([10.0, 10.5, 8.0])
    assert gains[31] == pytest.approx([10.0, 10.5, 8.0])
    assert gains[1] == pytest.approx([10.0, 10.5, 10.0])


def test_state_errors_agree_with_the_states_bench(runs):
    folder = plots.run_folder(runs, "states")
    phase_errors, gain_errors, rms_phase, rms_gain = plots.state_figures(folder)
    assert phase_errors == pytest.approx(PHASE_ERRORS, abs=1e-6)
    assert gain_errors == pytest.approx(np.where(np.arange(32) % 2, 0.5, -0.5), abs=1e-6)
    figures = post.states(folder)
    assert rms_phase == pytest.approx(figures["rms_phase_deg"])
    assert rms_gain == pytest.approx(figures["rms_gain_db"])
    assert rms_phase == pytest.approx(np.sqrt(0.75), abs=1e-6)
    assert rms_gain == pytest.approx(0.5, abs=1e-6)


def test_drawings_are_small(tmp_path):
    rng = np.random.default_rng(3)
    frequency = np.linspace(57e9, 64e9, 15)
    sizes = [
        plots.draw_codes(-5.5 * np.arange(CODES), 15 + rng.normal(size=CODES), SOURCE,
                         tmp_path / "codes.png"),
        plots.draw_band(frequency, 15 + rng.normal(size=(32, 15)), SOURCE, tmp_path / "band.png"),
        plots.draw_errors(rng.normal(size=32), rng.normal(size=32), 2.5, 0.99, SOURCE,
                          tmp_path / "errors.png"),
    ]
    for size, name in zip(sizes, ("codes.png", "band.png", "errors.png")):
        path = tmp_path / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 0 < size == path.stat().st_size < 100_000


def test_main_writes_the_three_figures(runs, tmp_path):
    out = tmp_path / "plots"
    assert plots.main([str(runs), SOURCE, str(out)]) == 0
    for name in plots.NAMES:
        assert 0 < (out / name).stat().st_size < 100_000


@pytest.mark.parametrize("missing", [
    "channel.sim.codes/spec/codes/tt/codes.csv",
    "channel.sim.band/spec/band/tt/sp_3.txt",
    "channel.sim.states/spec/states/tt/sp_40.txt",
    "channel.sim.states/spec/states/tt",
])
def test_missing_input_fails(runs, tmp_path, capsys, missing):
    path = runs / missing
    if path.is_dir():
        for child in path.iterdir():
            child.unlink()
        path.rmdir()
    else:
        path.unlink()
    assert plots.main([str(runs), SOURCE, str(tmp_path / "plots")]) == 1
    assert Path(missing).name in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_garbled_codes_fail(runs):
    path = plots.run_folder(runs, "codes") / "codes.csv"
    path.write_text(path.read_text().replace("\n5,", "\n5,x"))
    with pytest.raises(MeasurementError):
        plots.code_curves(path)


def test_missing_build_folder_fails(tmp_path):
    assert plots.main([str(tmp_path / "nothing"), SOURCE, str(tmp_path / "plots")]) == 1
