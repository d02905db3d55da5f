"""Code numbering and the committed code table."""

import csv

import numpy as np

from . import MeasurementError
from .figures import STATES

BITS = 5
CODES = 2 ** (BITS + 1)


def split(code):
    """(sign, rtps code) of a channel code; the sign bit is worth 32."""
    if not 0 <= code < CODES:
        raise MeasurementError(f"code {code} is outside 0 to {CODES - 1}")
    return code >> BITS, code & (2 ** BITS - 1)


def read_table(path):
    """Read the code table as (codes, targets) in state order."""
    codes, targets = [], []
    try:
        with open(path) as handle:
            rows = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    reader = csv.DictReader(rows)
    try:
        for expected, row in enumerate(reader):
            if int(row["state"]) != expected:
                raise MeasurementError(f"{path}: state {row['state']} out of order")
            sign, code = int(row["sign"]), int(row["code"])
            if sign not in (0, 1) or not 0 <= code < 2 ** BITS:
                raise MeasurementError(f"{path}: state {expected} has sign {sign}, code {code}")
            codes.append(sign * 2 ** BITS + code)
            targets.append(float(row["target_deg"]))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable row ({error})") from None
    if len(codes) != STATES:
        raise MeasurementError(f"{path}: {len(codes)} states, expected {STATES}")
    return np.array(codes), np.array(targets)
