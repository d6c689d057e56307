"""urbel measurements: edges from ngspice waveforms and the whole-loop bench's figures."""

from .edges import MeasError, Wave, crossings, read_wrdata, wave_edges
from .loop import (
    SwallowCount,
    first_last_freq_error_ppm,
    freq_error_ppm,
    ls_period,
    phase_errors,
    phase_window_ns,
    swallow_count,
    swallow_events,
    swallow_miscount,
    swallows,
    tie,
    tie_pp_ns,
)

__all__ = [
    "MeasError", "Wave", "crossings", "read_wrdata", "wave_edges",
    "SwallowCount", "first_last_freq_error_ppm", "freq_error_ppm", "ls_period",
    "phase_errors", "phase_window_ns", "swallow_count", "swallow_events",
    "swallow_miscount", "swallows", "tie", "tie_pp_ns",
]
