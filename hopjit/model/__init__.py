"""Python model of hopjit's jitter compensation"""

from . import adc, calibration, compensation, jittery, reconstruction, spectrum, tdc, trim
from .chain import CHECKPOINTS, CHUNK, FREQUENCY, JITTER_PS, PERIOD_PS, SAMPLES, WINDOW, Result, compare, conversion_gain, run, simulate

__all__ = [
    "adc", "calibration", "compensation", "jittery", "reconstruction", "spectrum", "tdc", "trim",
    "CHECKPOINTS", "CHUNK", "FREQUENCY", "JITTER_PS", "PERIOD_PS", "SAMPLES", "WINDOW",
    "Result", "compare", "conversion_gain", "run", "simulate",
]
