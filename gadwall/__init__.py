"""Measurements of the gadwall-phaser receive channel."""

class MeasurementError(Exception):
    """A result file or log that cannot give a trustworthy figure."""
