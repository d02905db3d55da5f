"""Checks of an ngspice log that must fail a run."""

import math
import re

from . import MeasurementError

PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)$", re.M)

# ngspice falls back to a transient operating point and still writes complete results
FALLBACK = ("Transient op started", "Transient operation point")


def check_log(path):
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    if not text.strip():
        raise MeasurementError(f"{path}: empty log")
    for marker in FALLBACK:
        if marker in text:
            raise MeasurementError(f"{path}: the operating point came from a transient ({marker!r})")
    return text


def printed_figure(text, name, where):
    """The one finite value printed as 'name = value' in a log's text."""
    values = [value for found, value in PRINTED.findall(text) if found == name]
    if len(values) != 1:
        raise MeasurementError(f"{where}: expected one {name} line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {name} = {values[0]} is not a number")
    return value
