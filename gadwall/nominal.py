"""The nominal RMS phase error of a states run, printed under the results table of make channel.

Run as `python3 -m gadwall.nominal RUN_FOLDER`, where RUN_FOLDER is the states bench's nominal
run (its command.log). The rms_phase row runs on mismatch samples only, so a run without
samples leaves it out of the table.
"""

import sys
from pathlib import Path

from . import MeasurementError, corners
from .logs import printed_figure


def rms_phase(folder):
    folder = Path(folder)
    if folder.name not in corners.names():
        raise MeasurementError(f"{folder}: not the nominal run of a corner")
    log = folder / "command.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise MeasurementError(f"{log}: {error.strerror}") from None
    return printed_figure(text, "rms_phase_deg", log)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m gadwall.nominal RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        value = rms_phase(folder)
    except MeasurementError as error:
        print(f"gadwall.nominal: {error}", file=sys.stderr)
        return 1
    print(f"RMS phase error at 60 GHz of the 32 table states, nominal at {folder.name} with no "
          f"mismatch (states bench): {value:.2f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
