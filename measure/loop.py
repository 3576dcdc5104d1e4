# ==============================================================================
# loop.py   Loop gain by Tian's method, phase margin
# ==============================================================================

import numpy as np

from .rawfile import RawError


def tian_loop_gain(v_drive, v_load, i_probe):
    """Loop gain from the two injection runs.

    v_drive, v_load: node voltages on either side of the probe source in the
    voltage run (probe 1 V, current source 0); i_probe: current through the
    probe from the driving side to the loaded side in the current run
    (probe 0 V, 1 A injected into the driving side).
    """
    v_drive = np.asarray(v_drive, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if not (v_drive.shape == v_load.shape == i_probe.shape):
        raise RawError("the two runs have different lengths")
    if np.any(v_load == 0) or np.any(i_probe == 0):
        raise RawError("probe quantity is zero")
    voltage_gain = -v_drive / v_load
    current_gain = (1.0 - i_probe) / i_probe
    return (voltage_gain * current_gain - 1.0) / (voltage_gain + current_gain + 2.0)


def broken_loop_gain(v_out, v_sense):
    """Open-loop gain with the loop broken at sense, which drives the inverting
    input, so the gain is -out/sense and positive at the lowest frequency."""
    v_out = np.asarray(v_out, dtype=complex)
    v_sense = np.asarray(v_sense, dtype=complex)
    if v_out.shape != v_sense.shape or np.any(v_sense == 0):
        raise RawError("the drive at sense is missing or zero")
    gain = -v_out / v_sense
    if gain[0].real <= 0:
        raise RawError("no positive gain at the lowest frequency")
    return gain


def open_loop(frequency, v_out, v_sense):
    """Broken-loop gain of an AC sweep and its DC gain in dB, read at the first
    point, which must lie at 1 Hz or below."""
    if np.real(np.asarray(frequency))[0] > 1.0:
        raise RawError("the sweep starts above 1 Hz")
    gain = broken_loop_gain(v_out, v_sense)
    return gain, 20 * np.log10(abs(gain[0]))


def unity_gain(frequency, gain):
    """First frequency where |gain| falls through 1, by log interpolation."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if magnitude[0] <= 1.0:
        raise RawError("gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise RawError("gain never falls to 1")
    k = below[0]
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    return float(np.exp(x0 - y0 * (x1 - x0) / (y1 - y0))), k


def phase_margin(frequency, gain):
    """Phase margin in degrees of a negative-feedback loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if gain[0].real <= 0:
        raise RawError("loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    crossover, k = unity_gain(frequency, gain)
    phase = np.unwrap(np.angle(gain))
    at = np.interp(np.log(crossover), np.log(frequency[k - 1:k + 1]), phase[k - 1:k + 1])
    return float(180.0 + np.degrees(at)), crossover
