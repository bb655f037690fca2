"""Errors of the measurement and trim code.

Every failed or garbled input raises one of these, so that a bench stops on it
instead of passing a repeated value, a zero or a NaN on to a judged figure.
"""


class MeasureError(Exception):
    """Base of every error raised by the wisla package."""


class RawFileError(MeasureError):
    """An ngspice raw file is missing, truncated, garbled or holds a NaN."""


class SimulationError(MeasureError):
    """ngspice failed, reported an error, timed out, or printed no usable value."""


class TouchstoneError(MeasureError):
    """A Touchstone file is missing, truncated, non-numeric or out of order."""


class PortOrderError(MeasureError):
    """An amplifier's S-parameters have |S12| >= |S21|: its ports look swapped."""


class SweepError(MeasureError):
    """A swept quantity is empty, holds a NaN, or is asked for outside its sweep."""


class NoiseError(MeasureError):
    """A noise density is negative, NaN, or does not match its frequencies."""


class PeakError(MeasureError):
    """The S21 peak cannot be found by the production trim procedure."""


class TrimError(MeasureError):
    """A trim sweep is incomplete, holds a NaN or repeats a value bit for bit."""


class TwoToneError(MeasureError):
    """A two-tone record is too short, not increasing, or its tones are off-grid."""


class ModelError(MeasureError):
    """A model parameter is missing, garbled or out of range, or the model's network is singular."""
