"""Figures of the four-channel macro from AC runs that drive one port at a time.

Each run of a steering angle writes ac_STEERING_PORT.txt for PORT 0 to 3 (an antenna port) and
out (the combiner port), with the differential voltage of the combiner port and of the four
channel outputs. Every port is driven by 2 V differential behind 100 ohm, so a voltage across a
100 ohm port is the wave ratio from the driven port.
"""

import numpy as np

from . import MeasurementError
from .array import BAND, CENTRE, TOLERANCE, gain_loss_db, pointing_error
from .spdata import read_vectors

ELEMENTS = 4
DRIVEN = ("0", "1", "2", "3", "out")
COLUMNS = 1 + ELEMENTS
IDEAL_COMBINING_DB = 10 * np.log10(ELEMENTS)


def read_runs(folder, steering):
    """Frequency and voltages (driven port, point, column) of one steering angle's runs."""
    runs = [read_vectors(folder / f"ac_{steering}_{port}.txt", COLUMNS) for port in DRIVEN]
    frequency = runs[0][0]
    if any(not np.array_equal(other, frequency) for other, _ in runs[1:]):
        raise MeasurementError(f"{folder}: the runs of steering {steering} differ in frequency")
    for point in (BAND[0], CENTRE, BAND[1]):
        if np.min(np.abs(frequency - point)) > TOLERANCE:
            raise MeasurementError(f"{folder}: steering {steering} has no point at {point / 1e9:g} GHz")
    return frequency, np.stack([values for _, values in runs])


def centre_index(frequency):
    return int(np.argmin(np.abs(np.asarray(frequency) - CENTRE)))


def path_transfers(voltages):
    """Transfer from each antenna port to the combiner port, (point, element)."""
    return voltages[:ELEMENTS, :, 0].T


def output_reflection(voltages):
    return voltages[ELEMENTS, :, 0] - 1.0


def return_loss_db(reflection):
    """Lowest return loss over the points."""
    return float(np.min(-20 * np.log10(np.abs(reflection))))


def isolation_db(voltages):
    """Lowest ratio, over pairs and points, of the driven channel's output voltage to that of
    another channel's output."""
    outputs = np.abs(voltages[:ELEMENTS, :, 1:])
    if np.any(outputs == 0):
        raise MeasurementError("a channel output has no voltage at all")
    worst = np.inf
    for driven in range(ELEMENTS):
        for other in range(ELEMENTS):
            if other != driven:
                ratio = outputs[driven, :, driven] / outputs[driven, :, other]
                worst = min(worst, float(np.min(20 * np.log10(ratio))))
    return worst


def coherent_gain_db(transfers):
    """Gain at broadside with every antenna port driven in phase, against one port's power."""
    return float(20 * np.log10(np.abs(np.sum(transfers, axis=-1))))


def combiner_loss_db(coherent_db, channel_s21_db):
    """Loss of the combiner beyond its ideal 6 dB, from the broadside gain and one channel's S21."""
    return channel_s21_db + IDEAL_COMBINING_DB - coherent_db


def beam(transfers, angle_deg, frequency):
    """Pointing error (deg) and gain loss (dB) at every point, against ideal elements."""
    return (pointing_error(transfers, angle_deg, frequency),
            gain_loss_db(transfers, angle_deg, frequency))
