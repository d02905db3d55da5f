import importlib.util
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gadwall import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("kick", ROOT / "benches" / "kick.py")
kick = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(kick)

BENCH = ROOT / "benches" / "kick.sp"
FIXTURE = ".include benches/supply.spice"
CODE_PINS = ROOT / "benches" / "code_pins.spice"
SOURCE = "benches/kick_source.spice"
RING = "benches/kick_ring.spice"
CONFIG = ROOT / "signoff" / "channel.toml"

RESONANCE = 300e9
LIGHT = 20e-9
DAMPED = 0.5e-9
SWITCHED = 1e3
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$", re.M)


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def kick_limit():
    config = tomllib.loads(CONFIG.read_text())
    (row,) = [spec for spec in config["spec"] if spec["name"] == "kick"]
    return row["max"]


def resonator_parts(common=False):
    """Netlist of the bench without the channel's fixture, and its control section from the kick
    on, with the windows and the stop time printed."""
    _, netlist, control = kick.warm.split_deck(BENCH)
    if common:
        netlist, control = kick.common_mode(netlist, control)
    assert netlist.splitlines().count(FIXTURE) == 1
    netlist = [line for line in netlist.splitlines() if line.strip() != FIXTURE]
    control = control.splitlines()
    end = control.index(".endc")
    return "\n".join(netlist) + "\n", "\n".join([
        ".control", *control[control.index(f".include {RING}"):end],
        'echo "early_end = $&early_end"', 'echo "late_start = $&late_start"',
        "let stop = vecmax(time)", 'echo "stop = $&stop"', *control[end:], ""])


def resonator(inductance, damping="", both=False):
    """A series LC at 300 GHz from rfin_p to rfout_p, with the fixture's code source.

    damping is "" for none, or "high" or "low" for 1k in series that a switch shorts while the
    code is high or low. both puts the same LC from rfin_n to rfout_n.
    """
    capacitance = 1.0 / ((2 * np.pi * RESONANCE) ** 2 * inductance)
    (code_source,) = [line for line in CODE_PINS.read_text().splitlines() if line.startswith("vcode ")]
    lines = [code_source, f"lres rfin_p mid {inductance:.6e}"]
    if both:
        lines += [f"lres_n rfin_n mid_n {inductance:.6e}", f"cres_n mid_n rfout_n {capacitance:.6e}"]
    if not damping:
        return lines + [f"cres mid rfout_p {capacitance:.6e}"]
    lines.append(f"cres tail rfout_p {capacitance:.6e}")
    control = "code 0" if damping == "high" else "0 code"
    threshold = 31.5 if damping == "high" else -31.5
    return lines + [f"rdamp mid tail {SWITCHED:g}", f"sdamp mid tail {control} shorting",
                    f".model shorting sw vt={threshold} vh=0 ron=1m roff=1e12"]


def run_kick(tmp_path, circuit, common=False):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    netlist, control = resonator_parts(common)
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    (tmp_path / "benches").symlink_to(ROOT / "benches")
    logs = kick.run_codes(tmp_path, f".options {options}\n", "kick set-up on a known resonator",
                          "\n".join(circuit) + "\n" + netlist, control)
    figures = {name: float(value) for name, value in FIGURE.findall("\n".join(kick.report(logs)))}
    for name in ("ring_ratio", "ring_ratio_code0", "ring_ratio_code63", "kick_peak_code0_mv",
                 "early_end", "late_start", "stop"):
        assert name in figures, f"{name} missing from\n{logs}"
    return figures


def kick_pulse():
    """(times, slopes) of the corners of the bench's trapezoidal kick."""
    (line,) = [line for line in (ROOT / SOURCE).read_text().splitlines() if line.startswith("vkick ")]
    low, high, delay, rise, fall, width = map(number, re.search(r"pulse\(([^)]*)\)", line).group(1).split()[:6])
    step = high - low
    return (np.array([delay, delay + rise, delay + rise + width, delay + rise + width + fall]),
            np.array([step / rise, -step / rise, -step / fall, step / fall]))


def expected(figures, inductance, series=0.0):
    """Early peak and ring ratio of the series LC between the 50 ohm source and load, exactly.

    The current is the sum of the responses to the four ramps of the kick.
    """
    capacitance = 1.0 / ((2 * np.pi * RESONANCE) ** 2 * inductance)
    alpha = (100.0 + series) / (2 * inductance)
    omega = np.sqrt(1 / (inductance * capacitance) - alpha ** 2)
    time = np.arange(0.0, figures["stop"], 0.01e-12)

    def ramp(t):
        t = np.clip(t, 0.0, None)
        return ((omega - np.exp(-alpha * t) * (alpha * np.sin(omega * t) + omega * np.cos(omega * t)))
                / (inductance * omega * (alpha ** 2 + omega ** 2)))

    corners, slopes = kick_pulse()
    out = np.abs(50.0 * sum(slope * ramp(time - corner) for corner, slope in zip(corners, slopes)))
    early = out[time <= figures["early_end"]].max()
    return early, out[time >= figures["late_start"]].max() / early


def test_the_bench_takes_its_whole_kick_from_the_shared_files():
    _, netlist, control = kick.warm.split_deck(BENCH)
    assert f".include {SOURCE}" in netlist.splitlines()
    assert control.splitlines().count(f".include {RING}") == 1
    assert "vcode" not in control
    own = [line for line in BENCH.read_text().lower().splitlines()
           if re.match(r"\s*\.?(tran|options?|meas|vkick|rin_|rout_)\b", line)]
    assert own == []
    assert "method=trap" in (ROOT / SOURCE).read_text()
    step = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", (ROOT / RING).read_text(), re.M)
    assert step and number(step.group(3)) <= 0.05e-12


@pytest.mark.parametrize("code", kick.CODES)
def test_each_deck_sets_the_code_before_its_operating_point(code):
    title, netlist, control = kick.warm.split_deck(BENCH)
    deck = kick.code_deck(title, ".include header\n", netlist, control, code)
    lines = deck.splitlines()
    first = min(index for index, line in enumerate(lines)
                if re.match(r"(op|tran)\b", line) or line == f".include {RING}")
    dc = [(index, number(found.group(1))) for index, line in enumerate(lines)
          if (found := re.fullmatch(r"alter vcode dc = (\S+)", line))]
    pwl = [(index, found.group(1).split()) for index, line in enumerate(lines)
           if (found := re.fullmatch(r"alter @vcode\[pwl\] = \[ (.*) \]", line))]
    assert len(dc) == 1 and len(pwl) == 1
    assert dc[0][0] < first and pwl[0][0] < first
    assert dc[0][1] == code
    times, values = pwl[0][1][::2], pwl[0][1][1::2]
    assert number(times[0]) == 0 and len(times) == len(values) >= 2
    assert [number(value) for value in values] == [code] * len(values)


def test_a_bench_that_sets_the_code_itself_fails():
    with pytest.raises(MeasurementError, match="vcode"):
        kick.set_code(".control\nalter vcode dc = 5\nop\n.endc\n.end\n", 63)


def test_a_log_without_a_ring_figure_fails():
    log = "i_lna_p_ma = 2.9\nring_ratio = 2.4e-06\nkick_peak_mv = 27.5\n"
    assert kick.kick_figures(log, 63) == {"ring_ratio": 2.4e-6, "kick_peak_mv": 27.5}
    bad = [log.replace("ring_ratio = 2.4e-06\n", ""), log.replace("kick_peak_mv = 27.5\n", ""),
           log.replace("2.4e-06", "nan"), log.replace("2.4e-06", "2.4e-06x"),
           log + "ring_ratio = 3e-05\n", log.replace("27.5", "0"),
           log + "Note: vcode: " + kick.STALE_START + ".\n"]
    for text in bad:
        with pytest.raises(MeasurementError):
            kick.kick_figures(text, 63)


def test_the_report_takes_the_worse_code_and_the_currents_at_code_0():
    logs = {0: "i_lna_p_ma = 2.9\nring_ratio = 2e-06\nkick_peak_mv = 27.5\n",
            63: "i_lna_p_ma = 3.1\nring_ratio = 3e-05\nkick_peak_mv = 16.5\n"}
    assert kick.report(logs) == ["i_lna_p_ma = 2.9", "ring_ratio_code0 = 2e-06",
                                 "kick_peak_code0_mv = 27.5", "ring_ratio_code63 = 3e-05",
                                 "kick_peak_code63_mv = 16.5", "ring_ratio = 3e-05"]
    logs[0], logs[63] = logs[63], logs[0]
    assert kick.report(logs)[-1] == "ring_ratio = 3e-05"


def test_a_light_ring_fails_the_kick_row(tmp_path):
    figures = run_kick(tmp_path, resonator(LIGHT))
    early, ratio = expected(figures, LIGHT)
    assert figures["kick_peak_code0_mv"] == pytest.approx(1e3 * early, rel=0.02)
    assert figures["ring_ratio_code0"] == pytest.approx(ratio, rel=0.02)
    assert figures["ring_ratio"] == pytest.approx(ratio, rel=0.02)
    assert figures["ring_ratio"] > 10 * kick_limit()


def test_a_damped_ring_meets_the_kick_row(tmp_path):
    figures = run_kick(tmp_path, resonator(DAMPED))
    early, ratio = expected(figures, DAMPED)
    assert ratio < 1e-9
    assert figures["kick_peak_code0_mv"] == pytest.approx(1e3 * early, rel=0.02)
    assert figures["ring_ratio"] < 1e-6


@pytest.mark.parametrize("damping", ["high", "low"])
def test_the_worse_sign_is_taken_in_both_orders(tmp_path, damping):
    figures = run_kick(tmp_path, resonator(LIGHT, damping))
    _, light = expected(figures, LIGHT)
    _, switched = expected(figures, LIGHT, SWITCHED)
    assert switched < kick_limit() < light
    light_code, damped_code = ("code0", "code63") if damping == "low" else ("code63", "code0")
    assert figures[f"ring_ratio_{light_code}"] == pytest.approx(light, rel=0.02)
    assert figures[f"ring_ratio_{damped_code}"] == pytest.approx(switched, rel=0.05)
    assert figures["ring_ratio"] == pytest.approx(light, rel=0.02)


def test_spice_numbers():
    assert number("20m") == pytest.approx(0.02)
    assert number("0.05p") == pytest.approx(5e-14)
    assert number("1") == 1.0
    with pytest.raises(ValueError):
        number("2x")


def test_the_common_kick_drives_both_inputs_and_judges_the_common_output():
    _, netlist, control = kick.warm.split_deck(BENCH)
    netlist, control = kick.common_mode(netlist, control)
    assert ".include benches/kick_common_source.spice" in netlist.splitlines()
    assert ".include benches/kick_source.spice" not in netlist.splitlines()
    assert "let ring = max(late, late_common) / early_common" in control.splitlines()
    assert "let peak = 1e3 * early_common" in control.splitlines()
    source = (ROOT / "benches" / "kick_common_source.spice").read_text().split()
    assert source[source.index("rin_p") + 1] == "kick" and source[source.index("rin_n") + 1] == "kick"
    assert "method=trap" in source[source.index(".options") + 1]


def test_a_deck_that_lacks_or_repeats_a_common_mode_line_fails():
    _, netlist, control = kick.warm.split_deck(BENCH)
    with pytest.raises(MeasurementError, match="kick_source"):
        kick.common_mode(netlist.replace(".include benches/kick_source.spice", ""), control)
    with pytest.raises(MeasurementError, match="early"):
        kick.common_mode(netlist, control + "let peak = 1e3 * early\n")


def test_a_light_common_ring_fails_the_kick_common_row(tmp_path):
    figures = run_kick(tmp_path, resonator(LIGHT, both=True), common=True)
    early, ratio = expected(figures, LIGHT)
    assert figures["kick_peak_code0_mv"] == pytest.approx(1e3 * early, rel=0.02)
    assert figures["ring_ratio"] == pytest.approx(ratio, rel=0.02)
    assert figures["ring_ratio"] > 10 * kick_limit()


def test_a_damped_common_ring_meets_the_kick_common_row(tmp_path):
    figures = run_kick(tmp_path, resonator(DAMPED, both=True), common=True)
    early, _ = expected(figures, DAMPED)
    assert figures["kick_peak_code63_mv"] == pytest.approx(1e3 * early, rel=0.02)
    assert figures["ring_ratio"] < 1e-6


def test_the_common_kick_row_keeps_the_kick_row_limit():
    config = tomllib.loads(CONFIG.read_text())
    (row,) = [spec for spec in config["spec"] if spec["name"] == "kick_common"]
    assert row["max"] == kick_limit() and row["corners"] == ["ff_cold"]
    (bench,) = [bench for bench in config["bench"] if bench["name"] == "kick_common"]
    assert bench["command"] == "python3 benches/kick.py common"


@pytest.mark.parametrize("argv", [["differential"], ["common", "common"]])
def test_an_unknown_mode_is_refused(argv, capsys):
    assert kick.main(argv) == 2
    assert "usage" in capsys.readouterr().err


def test_an_empty_run_folder_is_refused(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert kick.main(["common"]) == 1
    assert list(tmp_path.iterdir()) == []
