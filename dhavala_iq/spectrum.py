"""Harmonic distortion of a sampled tone."""

import numpy as np

from .response import MeasureError


def thd_db(time, signal, fundamental, cycles, harmonics=9, points_per_cycle=64):
    """THD over the last whole cycles, resampled onto a uniform grid."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 10:
        raise MeasureError("thd needs matching time and signal vectors")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    span = cycles / fundamental
    if time[-1] - time[0] < span:
        raise MeasureError(f"record shorter than {cycles} cycles")

    count = cycles * points_per_cycle
    grid = time[-1] - span + np.arange(count) * span / count
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples - samples.mean()) / count
    fundamental_power = abs(spectrum[cycles]) ** 2
    if fundamental_power == 0:
        raise MeasureError("no fundamental in the record")

    distortion = sum(abs(spectrum[order * cycles]) ** 2
                     for order in range(2, harmonics + 1) if order * cycles < len(spectrum))
    return 10 * np.log10(distortion / fundamental_power)
