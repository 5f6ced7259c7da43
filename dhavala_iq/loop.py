"""Loop gain and phase margin from a node's driving-point impedance."""

import numpy as np

from .response import MeasureError


def _top_octave(freq):
    top = np.nonzero(freq >= freq[-1] / 2)[0]
    if len(top) < 2:
        raise MeasureError("the sweep has fewer than two points in its top octave")
    return top


def return_ratio(freq, impedance, tolerance=0.01):
    """T = Y / (jwC) - 1, with C read from Y at the top frequency of the sweep.

    The top is accepted only where the node is a plain capacitor: over the top octave
    Y / jw may move by no more than tolerance of its top value, and the loss there,
    Re Y / Im Y, must stay within tolerance too. A loop gain that still falls as 1/f
    or faster moves Y / jw by at least |T| over an octave, and any part of T in
    quadrature shows as loss, so passing both bounds |T| at the top by the tolerance.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = 1 / np.asarray(impedance, dtype=complex)
    omega = 2 * np.pi * freq
    apparent = admittance / (1j * omega)
    capacitance = apparent[-1].real
    if capacitance <= 0:
        raise MeasureError("node is not capacitive at the top of the sweep")
    top = _top_octave(freq)
    spread = np.max(np.abs(apparent[top] / apparent[-1] - 1))
    loss = abs(admittance[-1].real / admittance[-1].imag)
    if spread > tolerance or loss > tolerance:
        raise MeasureError(f"node is not capacitive to {tolerance:.0%} at {freq[-1]:.3g} Hz "
                           f"(Y/jw moves {spread:.2%} over the top octave, loss {loss:.2%})")
    return admittance / (1j * omega * capacitance) - 1


def shunt_return_ratio(freq, injected_g, injected_x, gm, tolerance=0.01):
    """T of an FVF loop with respect to its shunt's gm, from two injections.

    injected_g and injected_x are (v_g, v_x) for a unit current into G and into X.
    Their inverse is the two-port admittance between G and X, in which the shunt adds
    gm from G to X. Taking it out leaves the dead two-port, and Blackman's formula
    gives T = Z_dead / Z - 1 at G. T must have died to the tolerance over the top octave.
    """
    freq = np.asarray(freq, dtype=float)
    v_g_g, v_x_g = (np.asarray(vector, dtype=complex) for vector in injected_g)
    v_g_x, v_x_x = (np.asarray(vector, dtype=complex) for vector in injected_x)
    if gm <= 0:
        raise MeasureError("the shunt's gm must be positive")
    determinant = v_g_g * v_x_x - v_g_x * v_x_g
    y_gg, y_gx = v_x_x / determinant, -v_g_x / determinant
    y_xg, y_xx = -v_x_g / determinant, v_g_g / determinant
    y_xg_dead = y_xg - gm
    z_dead = y_xx / (y_gg * y_xx - y_gx * y_xg_dead)
    gain = z_dead / v_g_g - 1
    top = _top_octave(freq)
    if np.max(np.abs(gain[top])) > tolerance:
        raise MeasureError(f"loop gain {np.max(np.abs(gain[top])):.3g} has not died out at {freq[-1]:.3g} Hz")
    return gain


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
