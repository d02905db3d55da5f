import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "models" / "inductor.spice"
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.M)

# 480 pH of 5 um TopMetal2 is 96 squares at 11 mohm
LINE_480P = 96 * 11e-3


def run(tmp_path, temperature=27):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    deck = tmp_path / "inductor.sp"
    deck.write_text(f"""inductor check
.include {MODEL}
.temp {temperature}
vsingle single 0 dc 0 ac 1
xsingle single 0 ind l=480p
vhalf half 0 dc 0 ac 1
xpair half other 0 ind_ct l=127p
rother other 0 1e6
vdc line 0 dc 1m
xdc line 0 ind l=480p
.control
op
let line_ohm = -v(line) / i(vdc)
let branch = l.xdc.l1#branch / i(vdc)
echo "line_ohm = $&line_ohm"
echo "branch_share = $&branch"
ac lin 1 60e9 60e9
let zsingle = -v(single) / i(vsingle)
let zhalf = -v(half) / i(vhalf)
let q_single = imag(zsingle) / real(zsingle)
let q_half = imag(zhalf) / real(zhalf)
echo "q_single = $&q_single"
echo "q_half = $&q_half"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    return figures(result.stdout, ("line_ohm", "branch_share", "q_single", "q_half"))


def figures(text, names):
    found = {name: float(value) for name, value in PRINTED.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return found


def test_q_is_15_at_60_ghz_and_the_dc_is_the_line(tmp_path):
    result = run(tmp_path)
    assert result["q_single"] == pytest.approx(15, abs=0.01)
    assert result["q_half"] == pytest.approx(15, abs=0.01)
    assert result["line_ohm"] == pytest.approx(LINE_480P, rel=1e-3)
    assert result["branch_share"] == pytest.approx(-1, abs=1e-6)


def test_the_line_follows_the_sheet_temperature_coefficient(tmp_path):
    result = run(tmp_path, temperature=85)
    assert result["line_ohm"] == pytest.approx(LINE_480P * (1 + 3800e-6 * 58), rel=1e-3)
    assert result["q_single"] == pytest.approx(15, abs=0.3)


def test_a_missing_figure_fails():
    with pytest.raises(ValueError):
        figures("q_single = 15\n", ("q_single", "q_half"))
