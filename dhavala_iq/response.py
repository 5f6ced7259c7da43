"""Passband edges, centre, bandwidth and image rejection of the complex filter."""

import numpy as np


class MeasureError(ValueError):
    pass


class EdgeOutside(MeasureError):
    """A -3 dB edge of a passband lies beyond the sweep."""


def output_power(vi, vq):
    """Total output power of the I and Q outputs (any common scale)."""
    return np.abs(vi) ** 2 + np.abs(vq) ** 2


def _crossing(freq, level_db, target_db, start, step):
    index = start
    while 0 <= index + step < len(freq):
        here, there = level_db[index], level_db[index + step]
        if here >= target_db > there:
            fraction = (here - target_db) / (here - there)
            return freq[index] + fraction * (freq[index + step] - freq[index])
        index += step
    return None


def passband(freq, power):
    """Return (fc, bandwidth, f_low, f_high) from the -3 dB edges around the peak."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(power, dtype=float)
    if len(freq) < 3 or len(freq) != len(power):
        raise MeasureError("passband needs matching frequency and power vectors")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    if np.any(power <= 0):
        raise MeasureError("power must be positive")

    level_db = 10 * np.log10(power)
    peak = int(np.argmax(level_db))
    target = level_db[peak] - 3.0103
    low = _crossing(freq, level_db, target, peak, -1)
    high = _crossing(freq, level_db, target, peak, +1)
    if low is None or high is None:
        raise EdgeOutside("a -3 dB edge lies outside the sweep")
    return (low + high) / 2, high - low, low, high


def image_rejection_db(power_positive, power_image):
    if power_positive <= 0 or power_image <= 0:
        raise MeasureError("image rejection needs two positive powers")
    return 10 * np.log10(power_positive / power_image)


def pick_trim(centres, target):
    """Code whose centre is nearest the target, the lower code on a tie; codes that gave no
    centre are skipped."""
    measured = {code: fc for code, fc in centres.items() if fc is not None}
    if not measured:
        raise MeasureError("no trim code gave a centre frequency")
    return min(measured, key=lambda code: (abs(measured[code] - target), code))
