"""Wisla measurement and trim code: ngspice runs and raw files, S-parameters,
noise figure, S21 peak, production trim codes, two-tone IIP3 and the noise and gain model."""

from .errors import (MeasureError, ModelError, NoiseError, PeakError, PortOrderError, RawFileError,
                     SimulationError, SweepError, TouchstoneError, TrimError,
                     TwoToneError)

__all__ = ["MeasureError", "ModelError", "NoiseError", "PeakError", "PortOrderError", "RawFileError",
           "SimulationError", "SweepError", "TouchstoneError", "TrimError", "TwoToneError"]
