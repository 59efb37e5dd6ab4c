"""Python model of hopjit's jitter compensation"""

from . import adc, calibration, compensation, reconstruction, spectrum, tdc
from .chain import CHECKPOINTS, FREQUENCY, JITTER_PS, PERIOD_PS, SAMPLES, WINDOW, Result, run, simulate

__all__ = [
    "adc", "calibration", "compensation", "reconstruction", "spectrum", "tdc",
    "CHECKPOINTS", "FREQUENCY", "JITTER_PS", "PERIOD_PS", "SAMPLES", "WINDOW",
    "Result", "run", "simulate",
]
