"""Kick the channel at codes 0 and 63 with benches/kick.sp, each code in an ngspice run of its own.

    python3 benches/kick.py [common]

signoff runs this as a command bench in $SIGNOFF_DIR, once for each corner and sample. With
common, both inputs are kicked together and the ring is judged against the common-mode output.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import warm  # noqa: E402
from gadwall import MeasurementError  # noqa: E402
from gadwall.logs import PRINTED, printed_figure  # noqa: E402

BENCH = ROOT / "benches" / "kick.sp"
CODES = (0, 63)
RING = ("ring_ratio", "kick_peak_mv")
# ngspice takes a transient's operating point from a source's dc value and only notes it, so a
# code set in the pwl alone is kicked while the code pins are still switching
STALE_START = "dc value used for op instead of transient time=0 value"
# the lines of kick.sp that the common-mode kick replaces, each found exactly once
COMMON = {
    ".include benches/kick_source.spice": ".include benches/kick_common_source.spice",
    "let ring = max(late, late_common) / early": "let ring = max(late, late_common) / early_common",
    "let peak = 1e3 * early": "let peak = 1e3 * early_common",
}


def set_code(control, code):
    """The control section with vcode's dc value and pwl both at the code before any analysis.

    A second transient in one ngspice 45 run crashed at tt, so every code gets a deck and a
    process of its own.
    """
    if not control.startswith(".control\n"):
        raise MeasurementError("the control section must open with .control")
    if "vcode" in control:
        raise MeasurementError("the kick deck must leave vcode to benches/kick.py")
    lines = [f"alter vcode dc = {code}", f"alter @vcode[pwl] = [ 0 {code} 1 {code} ]"]
    return control.replace(".control\n", ".control\n" + "\n".join(lines) + "\n", 1)


def common_mode(netlist, control):
    """The netlist and control section of kick.sp turned into the common-mode kick."""
    parts = [netlist, control]
    for old, new in COMMON.items():
        counts = [part.splitlines().count(old) for part in parts]
        if sum(counts) != 1:
            raise MeasurementError(f"the kick deck must hold the line {old!r} exactly once")
        parts = [part.replace(old, new) for part in parts]
    return tuple(parts)


def code_deck(title, includes, netlist, control, code):
    return f"{title} at code {code}\n{includes}{netlist}{set_code(control, code)}"


def kick_figures(text, code):
    """The ring ratio and early peak of one code's log."""
    if STALE_START in text:
        raise MeasurementError(f"code {code}: the transient started from another code")
    figures = {name: printed_figure(text, name, f"code {code}") for name in RING}
    if min(figures.values()) < 0:
        raise MeasurementError(f"code {code}: a negative ring figure")
    if figures["kick_peak_mv"] == 0:
        raise MeasurementError(f"code {code}: no early peak")
    return figures


def report(logs):
    """The bench's figures from the log of each code, the operating point's from code 0."""
    lines = [f"{name} = {value}" for name, value in PRINTED.findall(logs[CODES[0]])
             if name not in RING]
    kicks = {code: kick_figures(logs[code], code) for code in CODES}
    for code in CODES:
        lines.append(f"ring_ratio_code{code} = {kicks[code]['ring_ratio']:.6g}")
        lines.append(f"kick_peak_code{code}_mv = {kicks[code]['kick_peak_mv']:.6g}")
    worst = max(kicks[code]["ring_ratio"] for code in CODES)
    lines.append(f"ring_ratio = {worst:.6g}")
    return lines


def run_codes(folder, includes, title, netlist, control):
    logs = {}
    for code in CODES:
        deck = code_deck(title, includes, netlist, control, code)
        logs[code] = warm.run(folder, f"kick_{code}", deck)
    return logs


def main(argv):
    if argv not in ([], ["common"]):
        print("usage: python3 benches/kick.py [common]", file=sys.stderr)
        return 2
    try:
        folder = warm.run_folder()
        title, netlist, control = warm.split_deck(BENCH)
        if argv:
            netlist, control = common_mode(netlist, control)
        logs = run_codes(folder, warm.signoff_includes(), title, netlist, control)
        lines = report(logs)
    except (MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"kick: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
