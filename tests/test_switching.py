import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from gadwall import MeasurementError, switching
from gadwall.codes import read_table
from gadwall.figures import wrap

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("switching_bench", ROOT / "benches" / "switching.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

DECK = ROOT / "benches" / "switching.sp"
TABLE = ROOT / "tests" / "cases" / "code_table.csv"
OMEGA = 2 * np.pi * switching.FREQUENCY
MIDPOINT = 500e-12
RAMP = 25e-12
TAU = 200e-12


def phase_track(before_deg, after_deg, tau=TAU):
    """Phase that jumps at the midpoint and then settles exponentially onto after_deg."""
    def phase(time):
        settling = after_deg + (before_deg - after_deg) * np.exp(-np.clip(time - MIDPOINT, 0, None) / tau)
        return np.radians(np.where(time < MIDPOINT, before_deg, settling))
    return phase


def gain_track(before_db, after_db, tau=TAU):
    """Gain in dB that jumps at the midpoint and then settles exponentially onto after_db."""
    def gain(time):
        settling = after_db + (before_db - after_db) * np.exp(-np.clip(time - MIDPOINT, 0, None) / tau)
        return 10 ** (np.where(time < MIDPOINT, before_db, settling) / 20)
    return gain


def record(path, phase, stop=4.5e-9, gain=3.4, columns="time edge input output gate_bias", seed=1,
           source=4.47e-3):
    """A wrdata file of a tone through a channel whose phase follows phase(time) and whose gain is a
    number or follows gain(time), on the uneven time points of a simulator (0.1 to 0.25 ps apart)."""
    generator = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(generator.uniform(0.1e-12, 0.25e-12, int(stop / 0.1e-12)))])
    time = time[time <= stop]
    edge = np.clip((time - MIDPOINT) / RAMP + 0.5, 0, 1)
    tone = source * np.sin(OMEGA * time)
    amplitude = gain(time) if callable(gain) else gain
    output = amplitude * 4.47e-3 * np.sin(OMEGA * time + phase(time))
    lines = [columns] + [f"{t:.10e} {e:.10e} {i:.10e} {o:.10e} 1.0952" for t, e, i, o in zip(time, edge, tone, output)]
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_settling(step_deg, tau=TAU):
    return tau * np.log(abs(step_deg) / switching.TOLERANCE_DEG)


def expected_gain_settling(step_db, tau=TAU):
    return tau * np.log(abs(step_db) / switching.TOLERANCE_DB)


# demodulation and settling

def test_a_known_step_and_settling_are_measured(tmp_path):
    result = switching.measure(record(tmp_path / "up.txt", phase_track(10, 100))).phase
    assert result.step == pytest.approx(90, abs=0.01)
    assert result.initial == pytest.approx(10, abs=0.01)
    assert result.final == pytest.approx(100, abs=0.01)
    assert result.time_s == pytest.approx(expected_settling(90), abs=0.5e-12)


def test_the_step_keeps_its_sign_and_direction(tmp_path):
    down = switching.measure(record(tmp_path / "down.txt", phase_track(100, 10))).phase
    assert down.step == pytest.approx(-90, abs=0.01)
    assert down.time_s == pytest.approx(expected_settling(90), abs=0.5e-12)
    across = switching.measure(record(tmp_path / "across.txt", phase_track(170, 210))).phase
    assert across.step == pytest.approx(40, abs=0.01)
    assert across.time_s == pytest.approx(expected_settling(40), abs=0.5e-12)


def test_a_sign_step_of_180_degrees(tmp_path):
    result = switching.measure(record(tmp_path / "sign.txt", phase_track(41, 221, tau=100e-12))).phase
    assert abs(result.step) == pytest.approx(180, abs=0.01)
    assert result.final == pytest.approx(-139, abs=0.01)
    assert result.time_s == pytest.approx(expected_settling(180, 100e-12), abs=0.5e-12)


def test_a_known_gain_step_and_settling_are_measured(tmp_path):
    result = switching.measure(record(tmp_path / "gain.txt", phase_track(10, 10), gain=gain_track(7.0, 5.8)))
    assert result.gain.step == pytest.approx(-1.2, abs=0.002)
    assert result.gain.initial == pytest.approx(7.0, abs=0.002)
    assert result.gain.final == pytest.approx(5.8, abs=0.002)
    assert result.gain.time_s == pytest.approx(expected_gain_settling(1.2), abs=0.5e-12)
    assert result.phase.time_s == pytest.approx(0, abs=0.5e-12)
    assert result.time_s == result.gain.time_s


def test_the_slower_track_sets_the_settling_time(tmp_path):
    phase_slow = switching.measure(record(tmp_path / "phase.txt", phase_track(10, 100, tau=300e-12),
                                          gain=gain_track(6.0, 6.5, tau=100e-12)))
    gain_slow = switching.measure(record(tmp_path / "gain.txt", phase_track(10, 100, tau=100e-12),
                                         gain=gain_track(6.5, 6.0, tau=300e-12)))
    assert phase_slow.gain.step == pytest.approx(0.5, abs=0.002)
    assert gain_slow.gain.step == pytest.approx(-0.5, abs=0.002)
    assert phase_slow.time_s == pytest.approx(expected_settling(90, 300e-12), abs=0.5e-12)
    assert gain_slow.time_s == pytest.approx(expected_gain_settling(0.5, 300e-12), abs=0.5e-12)
    # a phase still turning in the window lowers the demodulated amplitude a little
    assert phase_slow.gain.time_s == pytest.approx(expected_gain_settling(0.5, 100e-12), abs=3e-12)
    assert gain_slow.phase.time_s == pytest.approx(expected_settling(90, 100e-12), abs=0.5e-12)


def test_a_gain_step_keeps_its_sign(tmp_path):
    up = switching.measure(record(tmp_path / "up.txt", phase_track(10, 10), gain=gain_track(5.0, 6.0)))
    down = switching.measure(record(tmp_path / "down.txt", phase_track(10, 10), gain=gain_track(6.0, 5.0)))
    assert up.gain.step == pytest.approx(1.0, abs=0.002)
    assert down.gain.step == pytest.approx(-1.0, abs=0.002)
    assert up.gain.time_s == pytest.approx(down.gain.time_s, abs=0.5e-12)


def test_a_step_within_the_tolerance_is_settled_at_the_edge(tmp_path):
    result = switching.measure(record(tmp_path / "small.txt", phase_track(10, 10.5)))
    assert result.phase.step == pytest.approx(0.5, abs=0.01)
    assert result.phase.time_s == pytest.approx(0, abs=0.5e-12)
    assert result.gain.step == pytest.approx(0, abs=1e-4)
    assert result.gain.time_s == pytest.approx(0, abs=0.5e-12)


def test_the_phase_is_the_output_against_the_input(tmp_path):
    path = record(tmp_path / "up.txt", phase_track(10, 100), gain=0.2)
    text = path.read_text().replace("time edge input output", "time edge output input")
    path.write_text(text)
    result = switching.measure(path)
    assert result.phase.step == pytest.approx(-90, abs=0.01)
    assert result.phase.initial == pytest.approx(-10, abs=0.01)
    # 0.2 of 4.47 mV through a 4.47 mV source reads as a loss of 14 dB the other way round
    assert result.gain.initial == pytest.approx(-20 * np.log10(0.2), abs=0.01)


@pytest.mark.parametrize("stop, problem", [
    (1.8e-9, "ends before the phase settles"),
    (1.2e-9, "ends less than 1 ns after the edge"),
])
def test_a_record_too_short_to_settle_fails(tmp_path, stop, problem):
    with pytest.raises(MeasurementError, match=problem):
        switching.measure(record(tmp_path / "short.txt", phase_track(10, 100), stop=stop))


def test_a_record_that_ends_before_the_gain_settles_fails(tmp_path):
    slow = gain_track(6.0, 5.0, tau=1.5e-9)
    with pytest.raises(MeasurementError, match="ends before the gain settles"):
        switching.measure(record(tmp_path / "short.txt", phase_track(10, 10), gain=slow, stop=4.5e-9))


def test_a_gain_moving_before_the_edge_fails(tmp_path):
    def drifting(time):
        return gain_track(6.0, 5.0)(time) * (1 + 0.2 * np.minimum(time, MIDPOINT) / 1e-9)
    with pytest.raises(MeasurementError, match="gain is still moving before the edge"):
        switching.measure(record(tmp_path / "drift.txt", phase_track(10, 10), gain=drifting))


def test_a_record_without_the_output_tone_fails(tmp_path):
    with pytest.raises(MeasurementError, match="output tone is missing"):
        switching.measure(record(tmp_path / "dead.txt", phase_track(10, 100), gain=0.0))


def test_a_record_without_the_tone_fails(tmp_path):
    with pytest.raises(MeasurementError, match="tone is missing"):
        switching.measure(record(tmp_path / "silent.txt", phase_track(10, 100), source=0.0))


def test_a_phase_moving_before_the_edge_fails(tmp_path):
    def drifting(time):
        return phase_track(10, 100)(time) + np.radians(0.02) * time / 1e-12
    with pytest.raises(MeasurementError, match="before the edge"):
        switching.measure(record(tmp_path / "drift.txt", drifting))


def test_an_edge_too_early_fails(tmp_path):
    path = record(tmp_path / "early.txt", phase_track(10, 100))
    lines = path.read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) >= 0.45e-9]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasurementError, match="too close to the edge"):
        switching.measure(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="No such file"):
        switching.measure(tmp_path / "none.txt")


@pytest.mark.parametrize("garble, problem", [
    (lambda lines: [lines[0].replace("output", "out")] + lines[1:], "no column output"),
    (lambda lines: lines[:500] + [lines[500].replace("e-", "x-", 1)] + lines[501:], "not a number"),
    (lambda lines: lines[:500] + [" ".join(lines[500].split()[:3])] + lines[501:], "does not have the 5 columns"),
    (lambda lines: lines[:500] + [lines[500].replace(lines[500].split()[3], "nan")] + lines[501:], "not finite"),
    (lambda lines: lines[:500] + [lines[502], lines[501]] + lines[503:], "time does not rise"),
    (lambda lines: lines[:1], "no rows"),
    (lambda lines: lines[:60], "not from 0 to 1"),
])
def test_a_garbled_record_fails(tmp_path, garble, problem):
    path = record(tmp_path / "garbled.txt", phase_track(10, 100), stop=2e-9)
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasurementError, match=problem):
        switching.measure(path)


@pytest.mark.parametrize("edge, problem", [
    (lambda time: np.zeros_like(time), "not from 0 to 1"),
    (lambda time: np.clip((time - MIDPOINT) / RAMP, 0, 1) * (time < 1e-9), "not from 0 to 1"),
    (lambda time: np.clip((time - MIDPOINT) / RAMP, 0, 1) - 0.8 * ((time > 1e-9) & (time < 1.1e-9)),
     "crosses its midpoint 3 times"),
])
def test_an_edge_that_is_not_one_step_fails(edge, problem):
    time = np.linspace(0, 2e-9, 4001)
    with pytest.raises(MeasurementError, match=problem):
        switching.edge_times(time, edge(time))


def test_the_edge_midpoint_is_interpolated():
    time = np.linspace(0, 1e-9, 101)
    start, midpoint = switching.edge_times(time, np.clip((time - 503e-12) / RAMP + 0.5, 0, 1))
    assert midpoint == pytest.approx(503e-12, abs=1e-16)
    assert start == pytest.approx(500e-12, abs=1e-16)


def test_the_demodulated_phasor_is_the_tone():
    time = np.linspace(0, 0.5e-9, 2001)
    centres, phasors = switching.demodulate(time, 0.3 * np.cos(OMEGA * time + 0.7) + 0.05)
    assert np.allclose(phasors, 0.3 * np.exp(0.7j), atol=1e-5)
    assert centres[0] == pytest.approx(0.5 * switching.WINDOW_PERIODS / switching.FREQUENCY, rel=0.01)
    with pytest.raises(MeasurementError, match="shorter than two periods"):
        switching.demodulate(time[:100], np.cos(OMEGA * time[:100]))


# steps of the code table

def test_the_rtps_step_is_the_widest_pair_of_one_sign():
    codes, targets = read_table(TABLE)
    first, second = switching.largest_rtps_step(codes, targets)
    assert first // 32 == second // 32
    states = [int(np.nonzero(codes == code)[0][0]) for code in (first, second)]
    assert abs(wrap(targets[states[1]] - targets[states[0]])) == pytest.approx(168.75)


def test_the_widest_pair_is_found_in_both_orders():
    codes = np.array([1, 2, 3, 33, 34, 35])
    targets = np.array([0.0, 50.0, 100.0, 0.0, 90.0, 170.0])
    assert switching.largest_rtps_step(codes, targets) == (33, 35)
    assert switching.largest_rtps_step(codes[::-1], targets[::-1]) == (35, 33)
    targets = np.array([0.0, 50.0, 175.0, 0.0, 90.0, 170.0])
    assert switching.largest_rtps_step(codes, targets) == (1, 3)
    assert switching.largest_rtps_step(codes[::-1], targets[::-1]) == (3, 1)
    # a pair more than 180 degrees apart is nearer the other way round
    targets = np.array([0.0, 50.0, 200.0, 0.0, 90.0, 170.0])
    assert switching.largest_rtps_step(codes, targets) == (33, 35)


def test_no_pair_of_one_sign_fails():
    with pytest.raises(MeasurementError, match="share a sign"):
        switching.largest_rtps_step(np.array([1, 33]), np.array([0.0, 90.0]))


def test_both_steps_run_both_ways():
    codes = np.array([1, 2, 3, 33, 34, 35])
    targets = np.array([0.0, 50.0, 100.0, 0.0, 90.0, 170.0])
    assert [(step.kind, step.start, step.end) for step in switching.steps(codes, targets)] == [
        ("rtps", 33, 35), ("rtps", 35, 33), ("sign", 33, 1), ("sign", 1, 33)]


def test_the_worst_is_taken_in_both_orders():
    assert switching.worst([1.2e-9, 2.0e-9]) == switching.worst([2.0e-9, 1.2e-9]) == 2.0e-9


# the bench

def test_the_report_takes_the_slower_direction_of_each_step(tmp_path):
    steps = [switching.Step("rtps", 31, 3), switching.Step("rtps", 3, 31),
             switching.Step("sign", 31, 63), switching.Step("sign", 63, 31)]
    taus = {"31_to_3": 150e-12, "3_to_31": 250e-12, "31_to_63": 120e-12, "63_to_31": 80e-12}
    swings = {"31_to_3": (40, -160), "3_to_31": (-160, 40), "31_to_63": (40, 220), "63_to_31": (220, 40)}
    # the gain settles slower in the other direction of each step
    gain_taus = {"31_to_3": 400e-12, "3_to_31": 200e-12, "31_to_63": 150e-12, "63_to_31": 300e-12}
    gains = {"31_to_3": (5.0, 4.0), "3_to_31": (4.0, 5.0), "31_to_63": (5.0, 5.5), "63_to_31": (5.5, 5.0)}
    for step in steps:
        record(tmp_path / f"{step.name}.txt", phase_track(*swings[step.name], tau=taus[step.name]),
               gain=gain_track(*gains[step.name], tau=gain_taus[step.name]))
    figures = dict(line.split(" = ") for line in bench.report(tmp_path, steps))
    assert float(figures["phase_settling_3_to_31_ps"]) == pytest.approx(1e12 * expected_settling(200, 250e-12), abs=1)
    assert float(figures["gain_settling_31_to_3_ps"]) == pytest.approx(1e12 * expected_gain_settling(1.0, 400e-12), abs=2)
    assert float(figures["gain_settling_63_to_31_ps"]) == pytest.approx(1e12 * expected_gain_settling(0.5, 300e-12), abs=2)
    assert float(figures["phase_step_31_to_3_deg"]) == pytest.approx(160, abs=0.01)
    assert float(figures["phase_step_3_to_31_deg"]) == pytest.approx(-160, abs=0.01)
    assert float(figures["gain_step_31_to_3_db"]) == pytest.approx(-1.0, abs=0.002)
    assert float(figures["gain_step_63_to_31_db"]) == pytest.approx(-0.5, abs=0.002)
    assert float(figures["rtps_phase_settling_ps"]) == float(figures["phase_settling_3_to_31_ps"])
    assert float(figures["rtps_gain_settling_ps"]) == float(figures["gain_settling_31_to_3_ps"])
    assert float(figures["sign_phase_settling_ps"]) == float(figures["phase_settling_31_to_63_ps"])
    assert float(figures["sign_gain_settling_ps"]) == float(figures["gain_settling_63_to_31_ps"])
    assert float(figures["settling_ns"]) == pytest.approx(1e-3 * float(figures["phase_settling_3_to_31_ps"]), abs=1e-3)
    steps[0], steps[1] = steps[1], steps[0]
    steps[2], steps[3] = steps[3], steps[2]
    again = dict(line.split(" = ") for line in bench.report(tmp_path, steps))
    for name in ("rtps_phase_settling_ps", "rtps_gain_settling_ps", "sign_phase_settling_ps",
                 "sign_gain_settling_ps", "settling_ns"):
        assert again[name] == figures[name]


def test_the_settling_figure_is_the_slowest_of_every_step_and_track(tmp_path):
    steps = [switching.Step("rtps", 0, 31), switching.Step("sign", 31, 63)]
    record(tmp_path / "0_to_31.txt", phase_track(0, 150, tau=100e-12), gain=gain_track(5.0, 4.5, tau=100e-12))
    record(tmp_path / "31_to_63.txt", phase_track(150, 330, tau=100e-12), gain=gain_track(4.5, 5.5, tau=500e-12))
    figures = dict(line.split(" = ") for line in bench.report(tmp_path, steps))
    # the last quarter still holds 0.003 dB of the tail, which moves the final value
    assert float(figures["settling_ns"]) == pytest.approx(1e9 * expected_gain_settling(1.0, 500e-12), abs=8e-3)
    again = dict(line.split(" = ") for line in bench.report(tmp_path, steps[::-1]))
    assert again["settling_ns"] == figures["settling_ns"]


def test_the_bench_refuses_an_unknown_mode(capsys):
    assert bench.main([]) == 2
    assert bench.main(["fast"]) == 2


def test_each_deck_sets_the_codes_and_stop_before_the_transient():
    title, netlist, control = bench.warm.split_deck(DECK)
    step = switching.Step("sign", 35, 3)
    lines = bench.step_control(control, step, 4.5e-9).splitlines()
    first = min(index for index, line in enumerate(lines) if re.match(r"(op|tran)\b", line))
    assert lines.index("alter vfrom dc = 35") < first
    assert lines.index("alter vto dc = 3") < first
    assert lines.index("let stop_time = 4.5e-09") < first
    assert [line.split()[1] for line in lines if line.startswith("wrdata ")] == ["35_to_3.txt"]
    assert "rusage everything" in lines


def test_a_deck_that_sets_the_codes_itself_fails():
    for control in (".control\nalter vfrom dc = 5\ntran 1p 1n\nwrdata step.txt edge\n.endc\n",
                    ".control\ntran 1p 1n\nwrdata other.txt edge\n.endc\n"):
        with pytest.raises(MeasurementError):
            bench.step_control(control, switching.Step("rtps", 31, 3), 1e-9)


def test_the_deck_steps_finely_with_trapezoidal_integration():
    text = DECK.read_text().lower()
    assert "method=trap" in text
    step = re.search(r"^tran (\S+) \$&stop_time 0 (\S+)$", text, re.M)
    assert step and step.group(1) == step.group(2) == "0.25p"
    assert "60g * time" in text and switching.FREQUENCY == 60e9
    edge = re.search(r"^vedge edge 0 dc 0 pwl\(0 0 (\d+)p 0 (\d+)p 1\)$", text, re.M)
    assert edge and int(edge.group(1)) == 500 and int(edge.group(2)) - int(edge.group(1)) == 25
    # the last quarter of the run after the edge, where the final value is taken, starts after 5 ns
    assert min(stop for stops in bench.STOP_S.values() for stop in stops.values()) >= 6.5e-9


def test_a_run_starts_from_the_solution_of_its_own_sign():
    assert [bench.start_code(code) for code in (3, 31, 35, 63)] == [0, 0, 63, 63]


# the record

LOG = """# start: 541 iterations for codes (0, 63)
phase_step_35_to_63_deg = -159.7
phase_settling_35_to_63_ps = 1660.0
gain_step_35_to_63_db = -1.31
gain_settling_35_to_63_ps = 1210.0
phase_step_63_to_35_deg = 159.7
phase_settling_63_to_35_ps = 2020.0
gain_step_63_to_35_db = 1.31
gain_settling_63_to_35_ps = 1750.0
phase_step_35_to_3_deg = -179.9
phase_settling_35_to_3_ps = 560.0
gain_step_35_to_3_db = 0.01
gain_settling_35_to_3_ps = 900.0
phase_step_3_to_35_deg = -179.9
phase_settling_3_to_35_ps = 540.0
gain_step_3_to_35_db = -0.01
gain_settling_3_to_35_ps = 880.0
rtps_phase_settling_ps = 2020.0
rtps_gain_settling_ps = 1750.0
sign_phase_settling_ps = 560.0
sign_gain_settling_ps = 900.0
settling_ns = 2.02
# ngspice cpu time: 6.0 min
"""


def write_runs(root, log_tt, log_ss_cold=None):
    for corner, log in (("tt", log_tt), ("ss_cold", log_ss_cold if log_ss_cold is not None else log_tt)):
        if log is not False:
            (root / corner).mkdir()
            (root / corner / "command.log").write_text(log)


def test_the_record_names_the_codes_and_figures(tmp_path):
    write_runs(tmp_path, LOG, LOG.replace("1750.0", "2750.0").replace("6.0 min", "6.5 min"))
    output = tmp_path / "switching.rst"
    assert switching.main([str(tmp_path), str(TABLE), str(output), "a test run"]) == 0
    text = output.read_text()
    assert text.startswith(".. generated by gadwall.switching from a test run")
    assert "     - 35 to 63" in text and "     - 2 to 19" in text
    assert "     - 2020 ps" in text and "     - -159.70 deg" in text and "     - 180.10 deg" in text
    assert "     - +1.31 dB" in text and "     - 1750 ps" in text and "     - 2750 ps" in text
    tt, ss_cold = text.split("At tt")[1].split("At ss_cold")
    assert "6.0 min" in tt and "1750 ps in gain" in tt
    assert "6.5 min" in ss_cold and "2750 ps in gain" in ss_cold


@pytest.mark.parametrize("log", [None, LOG.replace("gain_settling_3_to_35_ps = 880.0\n", ""),
                                 LOG.replace("2020.0\n", "nan\n", 1), LOG + "rtps_gain_settling_ps = 1.0\n",
                                 LOG.replace("# ngspice cpu time: 6.0 min\n", "")])
def test_a_record_from_an_incomplete_run_fails(tmp_path, log):
    if log is not None:
        write_runs(tmp_path, log, LOG)
    assert switching.main([str(tmp_path), str(TABLE), str(tmp_path / "switching.rst"), "a test run"]) == 1
    assert not (tmp_path / "switching.rst").exists()


def test_a_record_without_the_cold_corner_fails(tmp_path):
    write_runs(tmp_path, LOG, False)
    assert switching.main([str(tmp_path), str(TABLE), str(tmp_path / "switching.rst"), "a test run"]) == 1
    assert not (tmp_path / "switching.rst").exists()


def test_the_configuration_runs_the_record_at_two_corners_of_the_sign_off():
    import tomllib

    config = tomllib.loads((ROOT / "sweeps" / "switching.toml").read_text())
    corners = tomllib.loads((ROOT / "signoff" / "corners.toml").read_text())
    assert [corner["name"] for corner in config["corner"]] == list(switching.CORNERS)
    assert config["corner"] == [corner for corner in corners["corner"] if corner["name"] in switching.CORNERS]
    assert [entry["name"] for entry in config["bench"]] == ["switching"]
    assert config["bench"][0]["command"] == "python3 benches/switching.py record"
    assert "spec" not in config


def test_the_settling_row_runs_the_settling_steps_at_tt():
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "channel.toml").read_text())
    [row] = [row for row in config["spec"] if row["name"] == "settling"]
    [entry] = [entry for entry in config["bench"] if entry["name"] == "settling"]
    assert row["figure"] == "settling.settling_ns" and row["max"] == 5 and row["corners"] == ["tt"]
    assert entry["command"] == "python3 benches/switching.py settling"
    assert [step.kind for step in switching.SETTLING_STEPS] == ["rtps", "sign"]
