"""Loop gain and phase margin from a node's driving-point impedance."""

import numpy as np

from .response import MeasureError


def return_ratio(freq, impedance):
    """T = Y / (jwC) - 1, with C read from Y at the top frequency of the sweep."""
    freq = np.asarray(freq, dtype=float)
    admittance = 1 / np.asarray(impedance, dtype=complex)
    omega = 2 * np.pi * freq
    capacitance = admittance[-1].imag / omega[-1]
    if capacitance <= 0:
        raise MeasureError("node is not capacitive at the top of the sweep")
    return admittance / (1j * omega * capacitance) - 1


def phase_margin_deg(freq, loop_gain):
    """Phase margin at the first fall of |T| through 1, and that frequency."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the bottom of the sweep")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        raise MeasureError("loop gain never falls through 1")
    index = falls[0]
    phase = np.unwrap(np.angle(loop_gain))
    # rebase so that the low-frequency phase of a negative-feedback loop reads 0
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    span = np.log(magnitude[index]) - np.log(magnitude[index + 1])
    fraction = np.log(magnitude[index]) / span
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    crossing = freq[index] * (freq[index + 1] / freq[index]) ** fraction
    return 180 + np.degrees(crossing_phase), crossing
