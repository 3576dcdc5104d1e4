# ==============================================================================
# measure   Figures from ngspice raw files
# ==============================================================================

from .rawfile import RawError, Plot, read_raw
from .waveform import settling_time, window_mean, first_crossing, value_at
from .loop import broken_loop_gain, open_loop, tian_loop_gain, phase_margin, unity_gain
from .pick import worst
from .chop import Chopped, chopped

__all__ = [
    "RawError", "Plot", "read_raw",
    "settling_time", "window_mean", "first_crossing", "value_at",
    "broken_loop_gain", "open_loop", "tian_loop_gain", "phase_margin", "unity_gain",
    "worst", "Chopped", "chopped",
]
