"""State-space model of the two-integrator complex leapfrog filter.

With x1, x2 the complex state currents and w_u = gm/C:

    s x1 = w_u (u - d1 x1 - g12 x2 + j k1 x1)
    s x2 = w_u (g21 x1 - d2 x2 + j k2 x2)
    y    = c x2

Each complex state is written as its I and Q parts, so that I/Q mismatch
(unequal w_u or k in the I and Q halves) can be carried.
"""

from dataclasses import dataclass, field

import numpy as np


@dataclass
class Integrator:
    wu: float            # gm/C of the I half, rad/s
    k: float = 4.0
    d: float = 0.714
    wu_q_ratio: float = 1.0   # Q half's gm/C over the I half's
    k_q_ratio: float = 1.0    # Q half's k over the I half's


@dataclass
class Filter:
    first: Integrator
    second: Integrator
    g12: float = 0.714
    g21: float = 0.714
    c: float = 1.0
    extra: dict = field(default_factory=dict)

    def matrices(self):
        """Real A (4x4), B (4x2) and C (2x4) over states [x1I, x1Q, x2I, x2Q]."""
        one, two = self.first, self.second
        rows = []
        for integ in (one, two):
            wi, wq = integ.wu, integ.wu * integ.wu_q_ratio
            ki, kq = integ.k, integ.k * integ.k_q_ratio
            rows.append((wi, wq, ki, kq, integ.d))
        (w1i, w1q, k1i, k1q, d1), (w2i, w2q, k2i, k2q, d2) = rows

        a = np.zeros((4, 4))
        a[0] = [-d1 * w1i, -k1i * w1i, -self.g12 * w1i, 0]
        a[1] = [k1q * w1q, -d1 * w1q, 0, -self.g12 * w1q]
        a[2] = [self.g21 * w2i, 0, -d2 * w2i, -k2i * w2i]
        a[3] = [0, self.g21 * w2q, k2q * w2q, -d2 * w2q]
        b = np.array([[w1i, 0], [0, w1q], [0, 0], [0, 0]])
        c = np.array([[0, 0, self.c, 0], [0, 0, 0, self.c]])
        return a, b, c

    def outputs(self, freq, image=False):
        """Complex I and Q outputs for a unit tone at each frequency.

        Positive frequency means Q lags I by 90 degrees; image=True drives Q
        90 degrees ahead instead, which is the same as a tone at -freq.
        """
        a, b, c = self.matrices()
        u = np.array([1.0, 1j if image else -1j])
        out = []
        for f in np.atleast_1d(freq):
            x = np.linalg.solve(2j * np.pi * f * np.eye(4) - a, b @ u)
            out.append(c @ x)
        out = np.array(out)
        return out[:, 0], out[:, 1]


def architecture_filter(centre=2e6):
    """The Butterworth prototype of the plan with k = 4, shifted to the centre."""
    wu = 2 * np.pi * centre / 4.0
    d = g = np.sqrt(0.5)
    return Filter(Integrator(wu, 4.0, d), Integrator(wu, 4.0, d), g12=g, g21=g)


def analytic_image_rejection_db(k, d, g12, g21, offset):
    """Closed-form image rejection of the shifted prototype at +-offset (in units of w_u)."""
    def denominator(s):
        return (s - 1j * k + d) ** 2 + g12 * g21
    return 20 * np.log10(abs(denominator(-1j * offset)) / abs(denominator(1j * offset)))
