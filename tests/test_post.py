import shutil
from pathlib import Path

import numpy as np
import pytest

from gadwall import MeasurementError, post, table
from gadwall.codes import read_table, split
from gadwall.spdata import read_wrdata

CASES = Path(__file__).parent / "cases"
STEP = 360.0 / 64


def write_through(path, gain_db, phase_deg, frequencies, sdd12=0.0, sdd22=0.0):
    """A purely differential two-port in wrdata layout, with Sdd11 of 0.1."""
    sdd21 = 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))
    sdd12 = np.broadcast_to(sdd12, len(frequencies))
    with open(path, "w") as handle:
        for k, frequency in enumerate(frequencies):
            s = np.zeros((4, 4), dtype=complex)
            s[2, 0] = s[3, 1] = sdd21[k] / 2
            s[2, 1] = s[3, 0] = -sdd21[k] / 2
            s[0, 0] = s[1, 1] = 0.05
            s[0, 1] = s[1, 0] = -0.05
            s[0, 2] = s[1, 3] = sdd12[k] / 2
            s[0, 3] = s[1, 2] = -sdd12[k] / 2
            s[2, 2] = s[3, 3] = sdd22 / 2
            s[2, 3] = s[3, 2] = -sdd22 / 2
            handle.write(" ".join(f"{frequency:.10e} {v.real:.10e} {v.imag:.10e}"
                                  for v in s.flatten()) + "\n")


@pytest.fixture
def run(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "clean_log.txt", folder / "run.log")
    monkeypatch.setattr(post, "TABLE", tmp_path / "code_table.csv")
    return folder


def fill_codes(folder, frequencies, gain=lambda code: np.full(3, 10.0), skew=0.0):
    for code in range(64):
        phases = np.full(len(frequencies), code * STEP + (skew if code % 2 else 0.0))
        write_through(folder / f"sp_{code}.txt", gain(code), phases, frequencies)


def test_codes_gap_and_gain(run):
    frequencies = [57e9, 60e9, 64e9]
    fill_codes(run, frequencies, gain=lambda code: np.array([9.0, 10.0, 8.0 if code == 5 else 9.5]))
    figures = post.codes(run)
    assert figures["max_gap_deg"] == pytest.approx(STEP)
    assert figures["min_gain_db"] == pytest.approx(8.0)
    rows = [line.split(",") for line in (run / "codes.csv").read_text().splitlines()[1:]]
    assert float(rows[8][1]) == pytest.approx(8 * STEP, abs=1e-3)
    assert float(rows[8][2]) == pytest.approx(10.0, abs=1e-3)


def test_table_then_states_and_band(run, tmp_path):
    frequencies = [57e9, 60e9, 64e9]
    fill_codes(run, frequencies, gain=lambda code: np.array([9.0, 10.0 + (code % 3), 8.5]), skew=1.0)
    post.codes(run)
    table.write(*table.read_codes(run / "codes.csv"), "a test", folder=tmp_path)
    codes, targets = read_table(tmp_path / "code_table.csv")
    assert len(set(codes)) == 32
    assert "compose table_codes values" in (tmp_path / "code_table.inc").read_text()

    # the table trades phase error within its bound for a lower gain error, and its note says how much
    note = (tmp_path / "code_table.csv").read_text().splitlines()[0]
    noted_phase = float(note.split("RMS phase error ")[1].split()[0])
    noted_gain = float(note.split("RMS gain error ")[1].split()[0])
    figures = post.states(run)
    assert figures["rms_phase_deg"] == pytest.approx(noted_phase, abs=0.01)
    assert figures["rms_phase_deg"] <= table.PHASE_BOUND_DEG
    assert figures["rms_gain_db"] == pytest.approx(noted_gain, abs=0.01)
    chosen_gains = 10.0 + (codes % 3)
    assert figures["s21_min_db"] == pytest.approx(chosen_gains.min())
    assert figures["rms_gain_db"] == pytest.approx(np.std(chosen_gains))

    figures = post.band(run)
    assert figures["flatness_db"] == pytest.approx(chosen_gains.max() - 8.5)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.1))


def test_transient_operating_point_fails(run, capsys):
    shutil.copy(CASES / "transient_op_log.txt", run / "run.log")
    fill_codes(run, [57e9, 60e9, 64e9])
    assert post.main(["codes", str(run)]) == 1
    assert "transient" in capsys.readouterr().err


@pytest.fixture
def warm_run(run):
    """A folder as benches/warm.py leaves it, with one log a sign and no run.log."""
    (run / "run.log").unlink()
    for sign in (0, 1):
        shutil.copy(CASES / "sign_sweep_log.txt", run / f"run_{sign}.log")
    return run


def test_warm_folder_is_read_through_both_sign_logs(warm_run, capsys):
    fill_codes(warm_run, [57e9, 60e9, 64e9])
    assert post.main(["codes", str(warm_run)]) == 0
    assert f"max_gap_deg = {STEP:.6g}" in capsys.readouterr().out


@pytest.mark.parametrize("sign", [0, 1])
def test_warm_transient_operating_point_fails_in_either_sign(warm_run, capsys, sign):
    shutil.copy(CASES / "sign_sweep_transient_log.txt", warm_run / f"run_{sign}.log")
    fill_codes(warm_run, [57e9, 60e9, 64e9])
    assert post.main(["codes", str(warm_run)]) == 1
    error = capsys.readouterr().err
    assert f"run_{sign}.log" in error and "transient" in error


@pytest.mark.parametrize("sign", [0, 1])
def test_warm_folder_missing_a_sign_log_fails(warm_run, capsys, sign):
    (warm_run / f"run_{sign}.log").unlink()
    fill_codes(warm_run, [57e9, 60e9, 64e9])
    assert post.main(["codes", str(warm_run)]) == 1
    assert f"run_{sign}.log" in capsys.readouterr().err


def test_folder_without_any_log_fails(run, capsys):
    (run / "run.log").unlink()
    fill_codes(run, [57e9, 60e9, 64e9])
    assert post.main(["codes", str(run)]) == 1
    assert "run.log" in capsys.readouterr().err


def test_missing_code_fails(run):
    fill_codes(run, [57e9, 60e9, 64e9])
    (run / "sp_17.txt").unlink()
    with pytest.raises(MeasurementError):
        post.codes(run)


def test_truncated_code_fails(run):
    fill_codes(run, [57e9, 60e9, 64e9])
    shutil.copy(CASES / "truncated.txt", run / "sp_3.txt")
    assert post.main(["codes", str(run)]) == 1


def test_stability_needs_the_whole_sweep(run):
    fill_codes(run, [57e9, 60e9, 64e9])
    with pytest.raises(MeasurementError):
        post.stability(run)


def test_stability_picks_the_lowest_mu_in_both_orders(run):
    frequencies = np.linspace(1e9, 450e9, 4)
    # sdd11 = sdd22 = 0.1, sdd21 = 4 and sdd12 = 0.05 on one code, sdd12 = 0 elsewhere
    delta = 0.1 * 0.1 - 0.05 * 4.0
    expected = (1 - 0.01) / (abs(0.1 - delta * 0.1) + 0.05 * 4.0)
    for low in (3, 60):
        for code in range(64):
            write_through(run / f"sp_{code}.txt", np.full(4, 20 * np.log10(4.0)), np.zeros(4),
                          frequencies, sdd12=0.05 if code == low else 0.0, sdd22=0.1)
        assert post.stability(run)["mu_min"] == pytest.approx(expected)


def mu_of_through(sdd12):
    """mu of the differential through with Sdd11 = Sdd22 = 0.1 and Sdd21 = 4, worked by hand."""
    return 0.99 / (0.099 + 4.4 * sdd12)


def fill_stability(folder, coupled):
    """The 1 to 453 GHz sweep of the stability bench, Sdd12 = 0 but at the (code, GHz) points
    of coupled."""
    frequencies = np.arange(1e9, 454e9, 4e9)
    for code in range(64):
        sdd12 = np.zeros(len(frequencies))
        for (where, ghz), value in coupled.items():
            if where == code:
                sdd12[np.argmin(np.abs(frequencies - ghz * 1e9))] = value
        write_through(folder / f"sp_{code}.txt", np.full(len(frequencies), 20 * np.log10(4.0)),
                      np.zeros(len(frequencies)), frequencies, sdd12=sdd12, sdd22=0.1)


def test_known_mu_of_the_through():
    assert mu_of_through(0.0) == pytest.approx(10.0)
    assert mu_of_through(0.05) == pytest.approx(3.1034, abs=1e-4)


@pytest.mark.parametrize("codes", [(3, 60), (60, 3)])
def test_stability_above_the_dc_blocks_ignores_the_low_points(run, codes):
    low, high = codes
    # the lowest mu of all lies at 9 GHz, and the 453 GHz point lies beyond the window
    fill_stability(run, {(low, 9): 0.05, (high, 61): 0.02, (low, 441): 0.01, (high, 453): 0.04})
    figures = post.stability(run)
    assert figures["mu_min"] == pytest.approx(mu_of_through(0.05))
    assert figures["mu_min_above_20"] == pytest.approx(mu_of_through(0.02))
    assert figures["mu_min_above_20_ghz"] == pytest.approx(61.0)


def test_stability_reads_the_first_and_last_points_of_the_window(run):
    fill_stability(run, {(7, 17): 0.05, (7, 21): 0.02, (40, 449): 0.03})
    figures = post.stability(run)
    assert figures["mu_min_above_20"] == pytest.approx(mu_of_through(0.03))
    assert figures["mu_min_above_20_ghz"] == pytest.approx(449.0)
    fill_stability(run, {(7, 17): 0.05, (7, 21): 0.03, (40, 449): 0.02})
    figures = post.stability(run)
    assert figures["mu_min_above_20"] == pytest.approx(mu_of_through(0.03))
    assert figures["mu_min_above_20_ghz"] == pytest.approx(21.0)


def test_stability_fails_on_a_missing_or_garbled_code(run):
    fill_stability(run, {})
    assert post.stability(run)["mu_min_above_20"] == pytest.approx(10.0)
    shutil.copy(CASES / "garbled.txt", run / "sp_12.txt")
    with pytest.raises(MeasurementError):
        post.stability(run)
    assert post.main(["stability", str(run)]) == 1
    (run / "sp_12.txt").unlink()
    with pytest.raises(MeasurementError):
        post.stability(run)


@pytest.mark.parametrize("low, high", [(9, 50), (50, 9)])
def test_touchstone_gain_range_in_both_orders(run, low, high):
    grid = np.arange(220, 265) * 0.25e9
    gains = {low: 7.0, high: 13.0}
    fill_codes(run, grid, gain=lambda code: np.full(len(grid), gains.get(code, 10.0)))
    figures = post.touchstone(run)
    assert figures["s21_min_db"] == pytest.approx(7.0)
    assert figures["s21_max_db"] == pytest.approx(13.0)


def test_touchstone_needs_its_grid(run):
    grid = np.arange(110, 133) * 0.5e9
    fill_codes(run, grid, gain=lambda code: np.full(len(grid), 10.0))
    with pytest.raises(MeasurementError, match="0.25 GHz steps"):
        post.touchstone(run)


def test_noise_worst_state_in_both_orders(run, tmp_path):
    fill_codes(run, [57e9, 60e9, 64e9])
    post.codes(run)
    table.write(*table.read_codes(run / "codes.csv"), "a test", folder=tmp_path)
    codes, _ = read_table(tmp_path / "code_table.csv")
    unit = 4 * 1.380649e-23 * 290 * 100
    for order in (1, -1):
        for rank, code in enumerate(codes[::order]):
            density = unit * (9.0 if rank == 0 else 1.0)
            (run / f"noise_{code}.txt").write_text(f"6.0e10 {np.sqrt(density):.9e}\n")
        figures = post.noise(run)
        assert figures["nf_max_db"] == pytest.approx(10.0)
        assert figures["nf_min_db"] == pytest.approx(10 * np.log10(2))


def test_noise_at_wrong_frequency_fails(run, tmp_path):
    fill_codes(run, [57e9, 60e9, 64e9])
    post.codes(run)
    table.write(*table.read_codes(run / "codes.csv"), "a test", folder=tmp_path)
    for code in read_table(tmp_path / "code_table.csv")[0]:
        (run / f"noise_{code}.txt").write_text("6.1e10 1e-18\n")
    with pytest.raises(MeasurementError):
        post.noise(run)


def test_bad_tables_fail(tmp_path):
    path = tmp_path / "code_table.csv"
    path.write_text("# x\nstate,target_deg,sign,code,phase_deg\n0,0.0,0,3,0.0\n")
    with pytest.raises(MeasurementError):
        read_table(path)
    path.write_text("state,target_deg,sign,code\n" + "".join(
        f"{k},{k * 11.25},2,0\n" for k in range(32)))
    with pytest.raises(MeasurementError):
        read_table(path)


def test_code_split():
    assert split(37) == (1, 5)
    assert split(5) == (0, 5)
    with pytest.raises(MeasurementError):
        split(64)


def write_rtps(folder, frequencies, phase, loss, reflection=lambda code: 0.5):
    """Thirty-two rtps codes in the two-vector wrdata layout of the rload and rtps benches."""
    for code in range(32):
        through = 10 ** (-np.asarray(loss(code)) / 20) * np.exp(1j * np.radians(phase(code)))
        back = np.full(len(frequencies), reflection(code), dtype=complex)
        with open(folder / f"rtps_{code}.txt", "w") as handle:
            for k, frequency in enumerate(frequencies):
                handle.write(f"{frequency:.10e} {through[k].real:.10e} {through[k].imag:.10e} "
                             f"{frequency:.10e} {back[k].real:.10e} {back[k].imag:.10e}\n")


@pytest.mark.parametrize("direction", [1, -1])
def test_rload_range_loss_and_band_drop(run, direction):
    frequencies = [57e9, 60e9, 64e9]
    # 6 deg a code turns through 186 deg, past the wrap of the angle
    write_rtps(run, frequencies, phase=lambda code: np.full(3, 100.0 + direction * 6.0 * code),
               loss=lambda code: np.array([5.0, 5.0 + code / 10, 5.5 if code == 20 else 5.0]),
               reflection=lambda code: 0.1 if code == 7 else 0.5)
    figures = post.rload(run)
    assert figures["rtps_range_deg"] == pytest.approx(186.0)
    assert figures["rtps_step_max_deg"] == pytest.approx(6.0)
    assert figures["rtps_loss_min_db"] == pytest.approx(5.0)
    assert figures["rtps_loss_swing_db"] == pytest.approx(3.1)
    # code 31 peaks at 57 GHz and drops 3.1 dB at 60 GHz
    assert figures["rtps_band_drop_db"] == pytest.approx(3.1)
    assert figures["load_loss_max_db"] == pytest.approx(20.0)
    assert figures["load_loss_db_code7"] == pytest.approx(20.0)
    assert figures["load_loss_min_db"] == pytest.approx(-20 * np.log10(0.5))


def test_rtps_reflection_and_missing_code(run):
    frequencies = [57e9, 60e9, 64e9]
    write_rtps(run, frequencies, phase=lambda code: np.full(3, -3.0 * code),
               loss=lambda code: np.full(3, 6.0), reflection=lambda code: 0.2 if code == 3 else 0.05)
    figures = post.rtps(run)
    assert figures["rtps_range_deg"] == pytest.approx(93.0)
    assert figures["rtps_s11_max_db"] == pytest.approx(20 * np.log10(0.2))
    (run / "rtps_12.txt").unlink()
    with pytest.raises(MeasurementError):
        post.rtps(run)


def test_rload_needs_the_60_ghz_point(run):
    write_rtps(run, [57e9, 61e9, 64e9], phase=lambda code: np.zeros(3), loss=lambda code: np.zeros(3))
    with pytest.raises(MeasurementError):
        post.rload(run)
    shutil.copy(CASES / "garbled.txt", run / "rtps_0.txt")
    with pytest.raises(MeasurementError):
        post.rload(run)


# mixed-mode ports d_in, d_out, c_in, c_out from single-ended in_p, in_n, out_p, out_n
PAIRS = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)
# the test table: sign 0 for even states, sign 1 for odd ones
STATE_CODES = [(state % 2) * 32 + state // 2 for state in range(32)]


def write_mixed(path, frequencies, mixed):
    """A four-port in wrdata layout from its mixed-mode S, (points, 4, 4)."""
    single = PAIRS.T @ np.asarray(mixed) @ PAIRS
    with open(path, "w") as handle:
        for frequency, s in zip(frequencies, single):
            handle.write(" ".join(f"{frequency:.10e} {v.real:.10e} {v.imag:.10e}"
                                  for v in s.flatten()) + "\n")


def array_port_state(worst):
    """Mixed-mode S at 57, 60 and 64 GHz of one state. Every term that the figures could be
    confused with has a value of its own, and worst sets the state's poorer values."""
    sdd21 = 10 ** (10 / 20)
    mixed = np.zeros((3, 4, 4), complex)
    mixed[:, 1, 0] = sdd21
    mixed[:, 0, 0] = 0.4
    mixed[:, 1, 1] = 0.2
    mixed[:, 0, 1] = 1e-4
    mixed[:, 2, 2] = mixed[:, 3, 3] = 0.7
    mixed[:, 3, 2] = 0.5 * sdd21
    mixed[:, 2, 3] = 8.0 * sdd21
    mixed[:, 1, 2] = 0.01 * sdd21
    mixed[:, 3, 0] = 0.03 * sdd21
    mixed[:, 2, 1] = mixed[:, 0, 3] = 0.06 * sdd21
    mixed[:, 0, 2] = mixed[:, 2, 0] = mixed[:, 1, 3] = mixed[:, 3, 1] = 0.02
    # common-mode gain above the differential one away from 60 GHz does not count
    mixed[0, 3, 2] = 4.0 * sdd21
    if "out" in worst:
        mixed[2, 1, 1] = 0.3
    if "isolation" in worst:
        mixed[0, 0, 1] = 3e-4
    if "common" in worst:
        mixed[1, 3, 2] = 2.0 * sdd21
    if "conversion" in worst:
        mixed[1, 1, 2] = 0.05 * sdd21
    return mixed


@pytest.mark.parametrize("first, second", [(3, 28), (28, 3)])
def test_band_array_port_figures_in_both_orders(run, first, second):
    post.TABLE.write_text("state,target_deg,sign,code\n" + "".join(
        f"{state},{11.25 * state:.2f},{code // 32},{code % 32}\n"
        for state, code in enumerate(STATE_CODES)))
    worst = {first: ("out", "common"), second: ("isolation", "conversion")}
    for state, code in enumerate(STATE_CODES):
        write_mixed(run / f"sp_{code}.txt", [57e9, 60e9, 64e9], array_port_state(worst.get(state, ())))
    figures = post.band(run)
    assert figures["out_return_loss_db"] == pytest.approx(-20 * np.log10(0.3))
    assert figures["isolation_db"] == pytest.approx(-20 * np.log10(3e-4))
    assert figures["cmrr_db"] == pytest.approx(-20 * np.log10(2.0))
    assert figures["mode_conversion_db"] == pytest.approx(-20 * np.log10(0.05))
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.4))


def test_band_array_port_reads_the_pairs_as_in_and_out(run):
    post.TABLE.write_text("state,target_deg,sign,code\n" + "".join(
        f"{state},{11.25 * state:.2f},{code // 32},{code % 32}\n"
        for state, code in enumerate(STATE_CODES)))
    for state, code in enumerate(STATE_CODES):
        write_mixed(run / f"sp_{code}.txt", [57e9, 60e9, 64e9], array_port_state(()))
    figures = post.band(run)
    assert figures["out_return_loss_db"] == pytest.approx(-20 * np.log10(0.2))
    assert figures["isolation_db"] == pytest.approx(80.0)
    assert figures["cmrr_db"] == pytest.approx(-20 * np.log10(0.5))
    assert figures["mode_conversion_db"] == pytest.approx(40.0)

    # in and out swapped on the single-ended side, as a bench with its ports the wrong way would write
    for code in STATE_CODES:
        path = run / f"sp_{code}.txt"
        network = read_wrdata(path)
        write_mixed(path, [57e9, 60e9, 64e9], PAIRS @ network.s[:, [2, 3, 0, 1]][:, :, [2, 3, 0, 1]] @ PAIRS.T)
    figures = post.band(run)
    assert figures["out_return_loss_db"] == pytest.approx(-20 * np.log10(0.4))
    assert figures["isolation_db"] < 0


def test_band_needs_every_state_and_the_60_ghz_point(run):
    post.TABLE.write_text("state,target_deg,sign,code\n" + "".join(
        f"{state},{11.25 * state:.2f},{code // 32},{code % 32}\n"
        for state, code in enumerate(STATE_CODES)))
    for code in STATE_CODES:
        write_mixed(run / f"sp_{code}.txt", [57e9, 61e9, 64e9], array_port_state(()))
    with pytest.raises(MeasurementError, match="60 GHz"):
        post.band(run)
    for code in STATE_CODES:
        write_mixed(run / f"sp_{code}.txt", [57e9, 60e9, 64e9], array_port_state(()))
    shutil.copy(CASES / "garbled.txt", run / f"sp_{STATE_CODES[7]}.txt")
    assert post.main(["band", str(run)]) == 1
    (run / f"sp_{STATE_CODES[7]}.txt").unlink()
    with pytest.raises(MeasurementError):
        post.band(run)


def write_noise_sweep(path, factors, grid=post.NOISE_GRID):
    """A .noise sweep of the noise_band bench whose noise factor at each point is given."""
    unit = 4 * 1.380649e-23 * 290 * 100
    density = unit * (np.asarray(factors, dtype=float) - 1)
    path.write_text("".join(f" {f:.6e}  {np.sqrt(d):.9e}\n" for f, d in zip(grid, density)))


@pytest.mark.parametrize("worst, best", [(0, 31), (31, 0)])
def test_noise_band_worst_state_in_both_orders(run, worst, best):
    post.TABLE.write_text("state,target_deg,sign,code\n" + "".join(
        f"{state},{11.25 * state:.2f},{code // 32},{code % 32}\n"
        for state, code in enumerate(STATE_CODES)))
    grid = post.NOISE_GRID
    for state, code in enumerate(STATE_CODES):
        factors = np.full(len(grid), 2.0)
        if state == worst:
            # 10 at 55 GHz, outside the band, 4 at 64 GHz and 3 at 60 GHz
            factors[0], factors[18], factors[10] = 10.0, 4.0, 3.0
        if state == best:
            factors[5] = 1.25
        write_noise_sweep(run / f"noise_{code}.txt", factors)
    figures = post.noise_band(run)
    assert figures["nf_max_db"] == pytest.approx(10.0, abs=1e-6)
    assert figures["nf_band_max_db"] == pytest.approx(10 * np.log10(4), abs=1e-6)
    assert figures["nf_centre_max_db"] == pytest.approx(10 * np.log10(3), abs=1e-6)
    assert figures["nf_min_db"] == pytest.approx(10 * np.log10(1.25), abs=1e-6)


def test_noise_band_fails_on_a_short_garbled_or_missing_sweep(run):
    post.TABLE.write_text("state,target_deg,sign,code\n" + "".join(
        f"{state},{11.25 * state:.2f},{code // 32},{code % 32}\n"
        for state, code in enumerate(STATE_CODES)))
    for code in STATE_CODES:
        write_noise_sweep(run / f"noise_{code}.txt", np.full(len(post.NOISE_GRID), 2.0))
    assert post.noise_band(run)["nf_max_db"] == pytest.approx(10 * np.log10(2), abs=1e-6)

    path = run / f"noise_{STATE_CODES[9]}.txt"
    write_noise_sweep(path, np.full(22, 2.0), grid=post.NOISE_GRID[:-1])
    with pytest.raises(MeasurementError, match="23 points"):
        post.noise_band(run)
    write_noise_sweep(path, np.full(23, 2.0), grid=post.NOISE_GRID + 0.25e9)
    with pytest.raises(MeasurementError, match="23 points"):
        post.noise_band(run)
    path.write_text(" 5.5e10 1.0e-9\n 5.55e10 x\n")
    assert post.main(["noise_band", str(run)]) == 1
    path.unlink()
    with pytest.raises(MeasurementError):
        post.noise_band(run)


def test_an_empty_run_folder_is_not_the_working_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert post.main(["states"]) == 2
    assert "no run folder ''" in capsys.readouterr().err


def mode_state(worst):
    """Mixed-mode S at 57, 60 and 64 GHz of one state for the states bench's mode figures.

    Every term that could be taken for another has a value of its own, and worst sets the
    state's poorer values at 60 GHz.
    """
    sdd21 = 10 ** (10 / 20) * np.exp(0.3j)
    mixed = np.zeros((3, 4, 4), complex)
    mixed[:, 1, 0] = sdd21
    mixed[:, 0, 0] = mixed[:, 1, 1] = 0.1
    mixed[:, 2, 2] = mixed[:, 3, 3] = 0.6
    mixed[:, 3, 2] = 0.25 * sdd21
    mixed[:, 1, 2] = 0.01 * sdd21
    mixed[:, 3, 0] = 0.003 * sdd21
    # reverse and transposed terms that the figures must not read
    mixed[:, 2, 3] = mixed[:, 2, 1] = mixed[:, 0, 3] = mixed[:, 0, 2] = 0.5 * sdd21
    # common-mode gain above the differential one away from 60 GHz does not count
    mixed[0, 3, 2] = mixed[2, 3, 2] = 4.0 * sdd21
    if "common" in worst:
        mixed[1, 3, 2] = 0.5 * sdd21
    if "dc" in worst:
        mixed[1, 1, 2] = 0.05 * sdd21
    if "cd" in worst:
        mixed[1, 3, 0] = 0.02 * sdd21
    return mixed


def write_table(path):
    path.write_text("state,target_deg,sign,code\n" + "".join(
        f"{state},{11.25 * state:.2f},{code // 32},{code % 32}\n"
        for state, code in enumerate(STATE_CODES)))


def test_states_mode_figures_of_plain_states(run):
    write_table(post.TABLE)
    for code in STATE_CODES:
        write_mixed(run / f"sp_{code}.txt", [57e9, 60e9, 64e9], mode_state(()))
    figures = post.states(run)
    assert figures["cmrr_db"] == pytest.approx(20 * np.log10(4.0))
    assert figures["conversion_dc_db"] == pytest.approx(40.0)
    assert figures["conversion_cd_db"] == pytest.approx(-20 * np.log10(0.003))
    assert figures["s21_min_db"] == pytest.approx(10.0)


@pytest.mark.parametrize("first, second", [(3, 28), (28, 3)])
def test_states_mode_figures_take_the_worst_state_in_both_orders(run, first, second):
    write_table(post.TABLE)
    worst = {first: ("common", "cd"), second: ("dc",)}
    for state, code in enumerate(STATE_CODES):
        write_mixed(run / f"sp_{code}.txt", [57e9, 60e9, 64e9], mode_state(worst.get(state, ())))
    figures = post.states(run)
    assert figures["cmrr_db"] == pytest.approx(20 * np.log10(2.0))
    assert figures["conversion_dc_db"] == pytest.approx(-20 * np.log10(0.05))
    assert figures["conversion_cd_db"] == pytest.approx(-20 * np.log10(0.02))


def test_the_common_mode_rejection_is_differential_over_common():
    centre = np.zeros((2, 4, 4), complex)
    centre[:, 1, 0] = 1.0
    centre[:, 3, 2] = [0.5, 2.0]
    centre[:, 1, 2] = centre[:, 3, 0] = 0.1
    assert post.mode_figures(centre)["cmrr_db"] == pytest.approx(-20 * np.log10(2.0))
    centre[1, 3, 2] = 0.0
    assert post.mode_figures(centre)["cmrr_db"] == pytest.approx(20 * np.log10(2.0))


def test_states_fail_on_a_garbled_or_missing_state(run):
    write_table(post.TABLE)
    for code in STATE_CODES:
        write_mixed(run / f"sp_{code}.txt", [57e9, 60e9, 64e9], mode_state(()))
    shutil.copy(CASES / "garbled.txt", run / f"sp_{STATE_CODES[11]}.txt")
    assert post.main(["states", str(run)]) == 1
    shutil.copy(CASES / "truncated.txt", run / f"sp_{STATE_CODES[11]}.txt")
    with pytest.raises(MeasurementError):
        post.states(run)
    (run / f"sp_{STATE_CODES[11]}.txt").unlink()
    with pytest.raises(MeasurementError):
        post.states(run)
