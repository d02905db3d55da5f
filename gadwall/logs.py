"""Checks of an ngspice log that must fail a run."""

from . import MeasurementError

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
