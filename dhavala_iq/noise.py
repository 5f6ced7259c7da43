"""Integrated output noise and the dynamic range estimate."""

import numpy as np

from .response import MeasureError


def integrated_rms(freq, density, low, high):
    """RMS of a noise density (units per root hertz) integrated from low to high."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(freq) != len(density) or len(freq) < 2:
        raise MeasureError("noise needs matching frequency and density vectors")
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(f"noise sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover the band")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    band = (freq >= low) & (freq <= high)
    grid = np.unique(np.concatenate(([low], freq[band], [high])))
    power = np.interp(grid, freq, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def dynamic_range_db(tone_rms, noise_rms):
    if tone_rms <= 0 or noise_rms <= 0:
        raise MeasureError("dynamic range needs a tone and a noise above zero")
    return 20 * np.log10(tone_rms / noise_rms)
