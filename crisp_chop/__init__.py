"""Waveform measurements for crisp-chop."""

from .measure import (
    CHOP_PERIOD,
    GainError,
    MeasurementError,
    Offset,
    Settling,
    Step,
    chop_edges,
    gain_error,
    moving_period_average,
    offset,
    period_means,
    ripple,
    settling,
    step_response,
)
from .waveform import PiecewiseLinear, Waveform, WaveformError, check_stop, read_waveform

__all__ = [
    "CHOP_PERIOD",
    "GainError",
    "MeasurementError",
    "Offset",
    "PiecewiseLinear",
    "Settling",
    "Step",
    "Waveform",
    "WaveformError",
    "check_stop",
    "chop_edges",
    "gain_error",
    "moving_period_average",
    "offset",
    "period_means",
    "read_waveform",
    "ripple",
    "settling",
    "step_response",
]
