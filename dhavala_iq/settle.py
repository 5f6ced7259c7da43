"""Settling of a complex tone's envelope after power-down release."""

import numpy as np

from .response import MeasureError


def smoothed_envelope(time, vi, vq, period, points_per_period=50):
    """Envelope sqrt(vI^2 + vQ^2) on a uniform grid, averaged over one tone period.

    The average removes the ripple at twice the tone that a finite image
    rejection leaves on the envelope, and the final DC of each output is taken
    out first so that an offset does not read as envelope.
    """
    time = np.asarray(time, dtype=float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    step = period / points_per_period
    grid = np.arange(time[0], time[-1], step)
    if len(grid) < 4 * points_per_period:
        raise MeasureError("record shorter than four tone periods")
    vi = np.interp(grid, time, vi)
    vq = np.interp(grid, time, vq)
    last = grid >= grid[-1] - period
    vi = vi - vi[last].mean()
    vq = vq - vq[last].mean()
    envelope = np.sqrt(vi ** 2 + vq ** 2)
    window = np.ones(points_per_period) / points_per_period
    smooth = np.convolve(envelope, window, mode="valid")
    centre = (points_per_period - 1) // 2
    return grid[centre:centre + len(smooth)], smooth


def settling_time(time, vi, vq, release, period, tolerance=0.01):
    """Time from release until the smoothed envelope stays within tolerance of final."""
    grid, envelope = smoothed_envelope(time, vi, vq, period)
    final = envelope[grid >= grid[-1] - period].mean()
    if final <= 0:
        raise MeasureError("no tone at the output")
    outside = np.nonzero((np.abs(envelope / final - 1) > tolerance) & (grid >= release))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if grid[last] >= grid[-1] - 2 * period:
        raise MeasureError("envelope still moving at the end of the record")
    return grid[last + 1] - release


def line_settling_time(time, value, start, tolerance=0.02, tail=0.5e-6, scale=None):
    """Time from start until value stays within tolerance of its final level.

    The final level is the mean over the last tail seconds of the record. The band is
    tolerance times scale, or times the final level when no scale is given.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 10:
        raise MeasureError("settling needs matching time and value vectors")
    if time[-1] - start < 2 * tail:
        raise MeasureError("record too short after the start")
    final = value[time >= time[-1] - tail].mean()
    reference = abs(final) if scale is None else abs(scale)
    if reference == 0:
        raise MeasureError("settling band is zero")
    outside = np.nonzero((np.abs(value - final) > tolerance * reference) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= time[-1] - tail:
        raise MeasureError("still moving at the end of the record")
    return time[last + 1] - start


def step_settling_time(time, value, start, tolerance=0.01, tail=0.5e-6):
    """Time from a step at start until value stays within tolerance of the step it made."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 10:
        raise MeasureError("settling needs matching time and value vectors")
    before = time < start
    if not np.any(before):
        raise MeasureError("no record before the step")
    initial = np.interp(start, time, value)
    final = value[time >= time[-1] - tail].mean()
    if final == initial:
        raise MeasureError("the step moved nothing")
    return line_settling_time(time, value, start, tolerance, tail, scale=final - initial)


def crossing_time(time, value, level, rising=True):
    """First time value crosses level in the given direction, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    sign = 1 if rising else -1
    above = sign * (value - level) >= 0
    if above[0]:
        raise MeasureError(f"already past {level:g} at the start of the record")
    hits = np.nonzero(above)[0]
    if len(hits) == 0:
        raise MeasureError(f"never crosses {level:g}")
    index = hits[0]
    fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def supply_reached(time, supply, level, slack=1e-3):
    """Time the supply first reaches level, or its own top less slack if that is lower."""
    supply = np.asarray(supply, dtype=float)
    return crossing_time(time, supply, min(level, supply.max() - slack))
