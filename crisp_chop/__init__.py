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
from .noise import NoiseError, NoiseEstimate, NoiseSummary, chopped_path_noise, read_summary
from .waveform import PiecewiseLinear, Waveform, WaveformError, check_stop, read_waveform

__all__ = [
    "CHOP_PERIOD",
    "GainError",
    "MeasurementError",
    "NoiseError",
    "NoiseEstimate",
    "NoiseSummary",
    "Offset",
    "PiecewiseLinear",
    "Settling",
    "Step",
    "Waveform",
    "WaveformError",
    "check_stop",
    "chop_edges",
    "chopped_path_noise",
    "gain_error",
    "moving_period_average",
    "offset",
    "period_means",
    "read_summary",
    "read_waveform",
    "ripple",
    "settling",
    "step_response",
]
