"""Wisla measurement and trim code: ngspice runs and raw files, S-parameters,
noise figure, S21 peak, production trim codes and two-tone IIP3."""

from .errors import (MeasureError, NoiseError, PeakError, PortOrderError, RawFileError,
                     SimulationError, SweepError, TouchstoneError, TrimError,
                     TwoToneError)

__all__ = ["MeasureError", "NoiseError", "PeakError", "PortOrderError", "RawFileError",
           "SimulationError", "SweepError", "TouchstoneError", "TrimError", "TwoToneError"]
