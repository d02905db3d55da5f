"""Step the channel's code under a 60 GHz tone and time how long the output phase and gain take to
settle.

    python3 benches/switching.py record      the table's widest rtps step and the sign step, both
                                             ways (make switching, sweeps/switching.toml)
    python3 benches/switching.py settling    the worst rtps step and a sign step, one way each
                                             (the settling row of signoff/channel.toml)

signoff runs this as a command bench in $SIGNOFF_DIR.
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
# the edge of the deck starts at 500 ps, and the final value is the mean over the last quarter of
# the run after the edge, so a run must end well after the settling time it can report
STOP_S = {"record": {"rtps": 8.5e-9, "sign": 8.5e-9}, "settling": {"rtps": 6.5e-9, "sign": 6.5e-9}}
MODES = tuple(STOP_S)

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


def run_steps(folder, includes, title, netlist, control, steps, stops):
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
                + step_control(control, step, stops[step.kind]))
        logs[step.name] = warm.run(folder, step.name, deck)
    return start_log, logs


def report(folder, steps):
    lines = []
    settled = {(step.kind, track): [] for step in steps for track in ("phase", "gain")}
    for step in steps:
        result = switching.measure(folder / f"{step.name}.txt")
        lines.append(f"phase_step_{step.name}_deg = {result.phase.step:.4f}")
        lines.append(f"phase_settling_{step.name}_ps = {1e12 * result.phase.time_s:.1f}")
        lines.append(f"gain_step_{step.name}_db = {result.gain.step:.4f}")
        lines.append(f"gain_settling_{step.name}_ps = {1e12 * result.gain.time_s:.1f}")
        settled[step.kind, "phase"].append(result.phase.time_s)
        settled[step.kind, "gain"].append(result.gain.time_s)
    for (kind, track), times in settled.items():
        lines.append(f"{kind}_{track}_settling_ps = {1e12 * switching.worst(times):.1f}")
    lines.append(f"settling_ns = {1e9 * switching.worst([time for times in settled.values() for time in times]):.4f}")
    return lines


def main(argv):
    if len(argv) != 1 or argv[0] not in MODES:
        print(f"usage: python3 benches/switching.py {{{','.join(MODES)}}}", file=sys.stderr)
        return 2
    mode = argv[0]
    try:
        folder = warm.run_folder()
        if mode == "record":
            steps = switching.steps(*read_table(TABLE))
        else:
            steps = switching.SETTLING_STEPS
        start_log, logs = run_steps(folder, warm.signoff_includes(), *warm.split_deck(BENCH), steps, STOP_S[mode])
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
    sys.exit(main(sys.argv[1:]))
