"""Checks a corner name against signoff/corners.toml, before a make target runs or empties
anything at that corner.

Run as `python3 -m gadwall.corners NAME [VARIABLE]` from the project root, VARIABLE naming the
make variable that gave NAME.
"""

import sys
import tomllib
from pathlib import Path

from . import MeasurementError

CORNERS = Path("signoff/corners.toml")


def names(path=CORNERS):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    found = [corner.get("name") for corner in data.get("corner", [])]
    if not found or not all(isinstance(name, str) and name for name in found):
        raise MeasurementError(f"{path}: no named [[corner]] tables")
    return found


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 -m gadwall.corners NAME [VARIABLE]", file=sys.stderr)
        return 2
    try:
        known = names()
    except MeasurementError as error:
        print(f"gadwall.corners: {error}", file=sys.stderr)
        return 1
    if not argv[0].strip():
        variable = argv[1] if len(argv) == 2 else "the corner"
        print(f"gadwall.corners: {variable} is empty, give one of {', '.join(known)}", file=sys.stderr)
        return 1
    if argv[0] not in known:
        print(f"gadwall.corners: {argv[0]!r} is not a corner of {CORNERS} ({', '.join(known)})",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
