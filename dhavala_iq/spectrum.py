"""Harmonic distortion of a sampled tone."""

import numpy as np

from .response import MeasureError


def harmonic_amplitudes(time, signal, fundamental, cycles, harmonics=9, points_per_cycle=64):
    """Peak amplitudes of the fundamental and its harmonics up to the given order, over the
    last whole cycles resampled onto a uniform grid; entry 0 is the fundamental."""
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
    orders = [order for order in range(1, harmonics + 1) if order * cycles < len(spectrum)]
    return np.array([2 * abs(spectrum[order * cycles]) for order in orders])


def thd_db(time, signal, fundamental, cycles, harmonics=9, points_per_cycle=64):
    """THD over the last whole cycles, resampled onto a uniform grid."""
    amplitudes = harmonic_amplitudes(time, signal, fundamental, cycles, harmonics, points_per_cycle)
    if amplitudes[0] == 0:
        raise MeasureError("no fundamental in the record")
    return 10 * np.log10(np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2)
