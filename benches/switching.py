"""Step the channel's code under a 60 GHz tone and time how long the output phase takes to settle.

signoff runs this as a command bench in $SIGNOFF_DIR (sweeps/switching.toml, tt only).
"""

import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import warm  # noqa: E402
from gadwall import MeasurementError, switching  # noqa: E402
from gadwall.codes import read_table  # noqa: E402
from gadwall.start import nodesets, read_operating_point  # noqa: E402

BENCH = ROOT / "benches" / "switching.sp"
TABLE = ROOT / "tables" / "code_table.csv"
RECORD = "wrdata step.txt "
# the edge of the deck starts at 500 ps. The sign step is over about 1 ns later, and the rtps
# step leaves a tail while the varactor gate bias recovers from its kick, about 1.4 ns a time constant
STOP_S = {"rtps": 10.5e-9, "sign": 4.5e-9}

START = """
.control
optran 1 1 1 0 1u 0
set filetype=ascii
{solves}
rusage everything
.endc
.end
"""

SOLVE = """alter vfrom dc = {code}
alter vto dc = {code}
op
write start_{code}.raw all"""


def step_control(control, step, stop_s):
    """The control section with the codes and stop time set before the transient, and the record
    named after the step."""
    if not control.startswith(".control\n"):
        raise MeasurementError("the control section must open with .control")
    if control.count(RECORD) != 1:
        raise MeasurementError(f"the control section must write exactly one '{RECORD.strip()}'")
    if "vfrom" in control or "vto" in control or "stop_time =" in control:
        raise MeasurementError("the switching deck must leave the codes and stop time to benches/switching.py")
    lines = [f"alter vfrom dc = {step.start}", f"alter vto dc = {step.end}", f"let stop_time = {stop_s:.6g}"]
    control = control.replace(".control\n", ".control\n" + "\n".join(lines) + "\n", 1)
    control = control.replace(RECORD, f"wrdata {step.name}.txt ", 1)
    return control.replace(".endc", "rusage everything\n.endc", 1)


def start_code(code):
    """The code whose solved operating point starts a run at this code: 0 or 63, by sign."""
    return warm.START_CODES[code // switching.SIGN]


def run_steps(folder, includes, title, netlist, control, steps):
    solves = "\n".join(SOLVE.format(code=code) for code in warm.START_CODES)
    start_log = warm.run(folder, "start", f"{title} start\n{includes}{netlist}" + START.format(solves=solves))
    pins = warm.pin_nets(BENCH)
    for code in warm.START_CODES:
        point = read_operating_point(folder / f"start_{code}.raw")
        (folder / f"start_{code}.inc").write_text("\n".join(nodesets(point, warm.WITHIN, warm.LEAVE, pins)) + "\n")
    logs = {}
    for step in steps:
        deck = (f"{title} from code {step.start} to {step.end}\n{includes}"
                f".include start_{start_code(step.start)}.inc\n.options klu\n{netlist}"
                + step_control(control, step, STOP_S[step.kind]))
        logs[step.name] = warm.run(folder, step.name, deck)
    return start_log, logs


def report(folder, steps):
    lines = []
    settled = {kind: [] for kind in STOP_S}
    for step in steps:
        result = switching.measure(folder / f"{step.name}.txt")
        lines.append(f"phase_step_{step.name}_deg = {result.step_deg:.4f}")
        lines.append(f"settling_{step.name}_ps = {1e12 * result.time_s:.1f}")
        settled[step.kind].append(result.time_s)
    for kind, times in settled.items():
        lines.append(f"{kind}_settling_ps = {1e12 * switching.worst(times):.1f}")
    return lines


def main():
    try:
        folder = warm.run_folder()
        codes, targets = read_table(TABLE)
        steps = switching.steps(codes, targets)
        start_log, logs = run_steps(folder, warm.signoff_includes(), *warm.split_deck(BENCH), steps)
        lines = report(folder, steps)
        counts = [warm.iterations(text) for text in [start_log, *logs.values()]]
    except (MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"switching: {error}", file=sys.stderr)
        return 1
    minutes = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    print(f"# start: {counts[0]} iterations for codes {warm.START_CODES}")
    print(f"# steps: {', '.join(str(count) for count in counts[1:])} iterations, "
          f"{warm.gmin_steps(logs.values())} operating points by gmin stepping")
    print("\n".join(lines))
    print(f"# ngspice cpu time: {minutes:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
