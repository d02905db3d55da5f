"""Run one of the channel's code-sweep decks from a start at its own operating points.

    python3 benches/warm.py BENCH        (BENCH: states, codes, band, noise, noise_band, stability
                                          or touchstone)

signoff runs this as a command bench, once for each corner and sample. In $SIGNOFF_DIR it
1. solves the channel at codes 0 and 63 from the simulator's own start (gmin stepping where
   direct Newton fails), with the deck's netlist and $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
2. for each sign, writes that solution as .nodeset lines for the channel's pins and active
   blocks (gadwall.start), and runs benches/BENCH.sp over the codes of that sign, each from
   that start, with the sparse solver KLU but for the noise decks,
3. prints the deck's own figures and those of `gadwall.post BENCH` from its files, and for
   the band deck the active chain's tilt from benches/chain.sp.
Every deck includes the same header, so they draw the same mismatch sample. Any failed run,
error line, transient operating point or missing file exits 1. Only the start changes:
ngspice releases the nodesets and iterates to its own tolerances.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gadwall import MeasurementError, post  # noqa: E402
from gadwall.logs import check_log  # noqa: E402
from gadwall.start import nodesets, read_operating_point  # noqa: E402

BENCHES = ("states", "codes", "band", "noise", "noise_band", "stability", "touchstone")
# block decks run beside a sweep, whose figures the bench prints too
COMPANIONS = {"band": "chain"}
# ngspice 45 runs .noise with the sparse solver only
SPARSE = ("noise", "noise_band")
# the start of each sign: code 0 is sign 0 with every bit low, code 63 sign 1 with every bit high
START_CODES = (0, 63)
# the line of each deck that a sweep of one sign replaces
ALL_SIGNS = "let run_sign = -1"
# the nodes that get a .nodeset: the channel's own, not the bench's, and none in the rtps,
# whose hybrid and loads Newton solves from its own start
WITHIN = "xchannel."
LEAVE = ("xrtps",)
# and the nets on the channel's supply, reference and rf pins, from its instance line in the
# fixture; the code pins follow the code, so a start from another code would pull them wrong
FIXTURE = ROOT / "benches" / "fixture.spice"
# the stability deck runs the channel behind its supply network instead
FIXTURES = (FIXTURE, ROOT / "benches" / "supply.spice")
CODE_PINS = ("code0", "code1", "code2", "code3", "code4", "sign")
TIMEOUT_S = 1800
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|unable to open", re.I | re.M)
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")

START = """
.control
set filetype=ascii
optran 1 1 1 0 1u 0
{solves}
rusage everything
.endc
.end
"""

SOLVE = """alter vcode dc = {code}
op
write start_{code}.raw all"""


def split_deck(path):
    """The title, the netlist part and the control part of a bench deck."""
    text = path.read_text()
    title, _, rest = text.partition("\n")
    netlist, marker, control = rest.partition(".control\n")
    if not marker:
        raise MeasurementError(f"{path}: no .control section")
    return title, netlist, marker + control


def run(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    text = check_log(log)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode}")
    if "cannot create a new element" in text:
        raise MeasurementError(f"{name}: KLU refused a .nodeset")
    found = ERROR.search(text)
    if found:
        raise MeasurementError(f"{name}: {found.group(0).strip()!r} in {log.name}")
    return text


def fixture_of(netlist):
    """The one channel fixture that a deck's netlist includes."""
    found = [path for path in FIXTURES
             if f".include {path.relative_to(ROOT)}" in (line.strip() for line in netlist.splitlines())]
    if len(found) != 1:
        raise MeasurementError(f"expected one channel fixture in the deck, found {len(found)}")
    return found[0]


def pin_nets(path):
    """The nets of the channel instance's pins but ground and the code pins, from its one line
    in the fixture."""
    lines = [line.split() for line in path.read_text().splitlines() if line.startswith("xchannel ")]
    if len(lines) != 1:
        raise MeasurementError(f"{path}: expected one xchannel line, found {len(lines)}")
    if not set(CODE_PINS) <= set(lines[0]):
        raise MeasurementError(f"{path}: the xchannel line lacks a code pin")
    return tuple(net for net in lines[0][1:-1] if net != "0" and net not in CODE_PINS)


def iterations(text):
    found = re.search(r"^Total iterations = (\d+)", text, re.M)
    if not found:
        raise MeasurementError("ngspice printed no iteration count")
    return int(found.group(1))


def sweep(folder, bench, title, includes, netlist, control, sign, point):
    """Run the deck over the codes of one sign from that sign's operating point."""
    name = f"run_{sign}"
    (folder / f"start_{sign}.inc").write_text(
        "\n".join(nodesets(point, WITHIN, LEAVE, pin_nets(fixture_of(netlist)))) + "\n")
    if control.count(ALL_SIGNS) != 1:
        raise MeasurementError(f"{bench}.sp: expected one line '{ALL_SIGNS}'")
    solver = "" if bench in SPARSE else ".options klu\n"
    deck = (f"{title}\n{includes}.include start_{sign}.inc\n{solver}{netlist}"
            + control.replace(ALL_SIGNS, f"let run_sign = {sign}")
            .replace(".endc", "rusage everything\n.endc", 1))
    return run(folder, name, deck)


def sweep_both_signs(bench, folder, includes):
    """Solve the two starts and run the deck over each sign; returns the logs, start first."""
    title, netlist, control = split_deck(ROOT / "benches" / f"{bench}.sp")
    solves = "\n".join(SOLVE.format(code=code) for code in START_CODES)
    start_log = run(folder, "start", f"{title} start\n{includes}{netlist}"
                    + START.format(solves=solves))
    logs = [sweep(folder, bench, title, includes, netlist, control, sign,
                  read_operating_point(folder / f"start_{code}.raw"))
            for sign, code in enumerate(START_CODES)]
    return [start_log, *logs]


def block_run(folder, name, includes):
    """Run a block deck of benches/ from the simulator's own start."""
    title, _, body = (ROOT / "benches" / f"{name}.sp").read_text().partition("\n")
    return run(folder, f"block_{name}", f"{title}\n{includes}{body}")


def run_folder():
    """$SIGNOFF_DIR, refused before anything is written unless it and the two include files exist.

    Path("") is the working folder, so an empty name is refused by name.
    """
    name = os.environ.get("SIGNOFF_DIR", "")
    if not name or not Path(name).is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {name!r} is not a run folder")
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable, "")
        if not path or not Path(path).is_file():
            raise MeasurementError(f"{variable} {path!r} is not a file")
    return Path(name)


def signoff_includes():
    return (f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n")


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 benches/warm.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        folder = run_folder()
        includes = signoff_includes()
        start_log, *logs = sweep_both_signs(bench, folder, includes)
        figures = post.BENCHES[bench](folder)
        companion = block_run(folder, COMPANIONS[bench], includes) if bench in COMPANIONS else ""
        counts = [iterations(text) for text in [start_log, *logs]]
    except (MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"warm {bench}: {error}", file=sys.stderr)
        return 1
    gmin = gmin_steps(logs)
    print(f"# start: {counts[0]} iterations for codes {START_CODES}")
    print(f"# sweeps: {counts[1]} and {counts[2]} iterations, {gmin} operating points by gmin stepping")
    # the deck's own figures, as the sign 0 sweep printed them, and the companion's
    for line in (logs[0] + "\n" + companion).splitlines():
        found = FIGURE.match(line.strip())
        if found:
            print(line.strip())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def gmin_steps(logs):
    return sum(text.count("Starting dynamic gmin stepping") + text.count("Starting true gmin stepping")
               for text in logs)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
