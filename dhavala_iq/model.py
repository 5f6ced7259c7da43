"""State-space model of the complex leapfrog filter, from its blocks' parameters.

The states are the differential G voltages of the two integrators, v = [v1I, v1Q,
v2I, v2Q], and the output stage's two outputs. Every G row is Kirchhoff's current
law at that node. For the I half (the Q half has the signs of k swapped):

    c s vI = u - gm d vI - k gm' (1 - s tk) vQ + (leapfrog in)
    y      = -g gm (1 - s tf) vI            (leapfrog out)

gm is the half's shunt transconductance, c the capacitance at G, d the loss (one,
less the loss-cancel copy, plus the node's output conductance over gm), k the
cross-coupling gain of the other half's shunt (gm'), g the leapfrog gain and tk, tf
the lags of those copies. The first integrator takes the input converter's current
and the second's leapfrog output straight; the second takes the first's crossed,
so it sees -y. The output stage gives out = r vI / (1 + s / wo).
"""

from dataclasses import dataclass, field, replace

import numpy as np

HALVES = ("i", "q")


@dataclass
class Half:
    gm: float                 # shunt transconductance, S
    c: float                  # capacitance at G, F
    d: float                  # loss
    k: float                  # cross-coupling gain
    g: float                  # leapfrog gain
    k_lag: float = 0.0        # s
    g_lag: float = 0.0        # s
    quiescent: float = 0.0    # shunt current I0, A
    noise: float = 0.0        # current noise density into G, A^2/Hz
    g_noise: float = 0.0      # leapfrog output's own noise, A^2/Hz

    @property
    def wu(self):
        return self.gm / self.c


@dataclass
class Integrator:
    i: Half
    q: Half


@dataclass
class InputStage:
    """Differential current into the first G per volt at the pins, g0 + s g1."""
    g0: tuple                 # (I, Q), A/V
    g1: tuple = (0.0, 0.0)    # A s/V
    noise: tuple = (0.0, 0.0)  # A^2/Hz


@dataclass
class OutputStage:
    gain: tuple               # (I, Q), V/V from G to pins
    pole: tuple = (np.inf, np.inf)  # rad/s
    noise: tuple = (0.0, 0.0)  # V^2/Hz at the pins


@dataclass
class Filter:
    first: Integrator
    second: Integrator
    input: InputStage = field(default_factory=lambda: InputStage((1.0, 1.0)))
    output: OutputStage = field(default_factory=lambda: OutputStage((1.0, 1.0)))

    def descriptor(self, s):
        """(s E - A) and B at complex frequency s; states v1I v1Q v2I v2Q oI oQ."""
        n = np.atleast_1d(s).astype(complex)
        system = np.zeros((len(n), 6, 6), dtype=complex)
        drive = np.zeros((len(n), 6, 2), dtype=complex)

        for row, integ in ((0, self.first), (2, self.second)):
            for side, (half, other) in enumerate(((integ.i, integ.q), (integ.q, integ.i))):
                sign = 1 if side == 0 else -1
                r, o = row + side, row + 1 - side
                system[:, r, r] = n * half.c + half.gm * half.d
                system[:, r, o] = sign * half.k * other.gm * (1 - n * half.k_lag)

        # leapfrog: y = -g gm (1 - s tf) v, straight into the first, crossed into the second
        for side, (one, two) in enumerate(zip((self.first.i, self.first.q),
                                              (self.second.i, self.second.q))):
            system[:, side, 2 + side] = two.g * two.gm * (1 - n * two.g_lag)
            system[:, 2 + side, side] = -one.g * one.gm * (1 - n * one.g_lag)

        for side in range(2):
            pole = self.output.pole[side]
            system[:, 4 + side, 4 + side] = 1 + n / pole
            system[:, 4 + side, 2 + side] = -self.output.gain[side]
            drive[:, side, side] = self.input.g0[side] + n * self.input.g1[side]
        return system, drive

    def matrices(self):
        """Real E, A, B and C of E x' = A x + B u, y = C x."""
        system0, drive0 = self.descriptor(0.0)
        system1, _ = self.descriptor(1.0)
        e = (system1 - system0)[0].real
        a = -system0[0].real
        b = drive0[0].real
        # the input converter's g1 needs u' as an input; it is carried in outputs() only
        c = np.zeros((2, 6))
        c[0, 4] = c[1, 5] = 1.0
        return e, a, b, c

    def states(self, freq, image=False):
        """States for a unit tone at each frequency; Q lags I unless image."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
        system, drive = self.descriptor(s)
        tone = np.array([1.0, 1j if image else -1j])
        return np.linalg.solve(system, (drive @ tone)[..., None])[..., 0]

    def outputs(self, freq, image=False):
        """Differential I and Q output voltages for a unit tone (1 V per channel)."""
        x = self.states(freq, image)
        return x[:, 4], x[:, 5]

    def poles(self):
        """The four G poles, then the output stage's (rad/s)."""
        e, a, _, _ = self.matrices()
        g_poles = np.linalg.eigvals(np.linalg.solve(e[:4, :4], a[:4, :4]))
        return np.concatenate((g_poles, [-pole for pole in self.output.pole if np.isfinite(pole)]))

    def noise_density(self, freq, channel=0):
        """Output noise density (V^2/Hz) of one channel's differential pins."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
        system, _ = self.descriptor(s)
        gain = np.linalg.inv(system)[:, 4 + channel, :]

        # current into each G: the input converter and the other leapfrog land on the first
        sources = []
        for side, name in enumerate(HALVES):
            one, two = getattr(self.first, name), getattr(self.second, name)
            sources.append(self.input.noise[side] + one.noise + two.g_noise)
        for side, name in enumerate(HALVES):
            one, two = getattr(self.first, name), getattr(self.second, name)
            sources.append(two.noise + one.g_noise)
        density = sum(abs(gain[:, node]) ** 2 * sources[node] for node in range(4))
        return density + self.output.noise[channel]

    def tone_amplitude(self, freq):
        """Pin amplitude of a positive tone that swings the most driven shunt by half its I0."""
        v = self.states([freq])[0]
        swing = []
        for row, integ in ((0, self.first), (2, self.second)):
            for side, half in enumerate((integ.i, integ.q)):
                if half.quiescent <= 0:
                    raise ValueError("the tone level needs every half's quiescent current")
                # each pseudo-differential side carries half the differential G voltage
                swing.append(half.gm * abs(v[row + side]) / 2 / half.quiescent)
        return 0.5 / max(swing)


def from_dict(values):
    """A Filter from the dictionary that dataclasses.asdict made of one."""
    def integrator(halves):
        return Integrator(Half(**halves["i"]), Half(**halves["q"]))
    stage = {name: tuple(item) for name, item in values["input"].items()}
    output = {name: tuple(item) for name, item in values["output"].items()}
    return Filter(integrator(values["first"]), integrator(values["second"]),
                  InputStage(**stage), OutputStage(**output))


def prototype_half(wu, k, d, g):
    return Half(gm=1.0, c=1.0 / wu, d=d, k=k, g=g, quiescent=1.0)


def architecture_filter(centre=2e6):
    """The Butterworth prototype with k = 4 and d = g = 1/sqrt(2), shifted to the centre."""
    wu = 2 * np.pi * centre / 4.0
    d = g = np.sqrt(0.5)
    halves = [prototype_half(wu, 4.0, d, g) for _ in range(4)]
    return Filter(Integrator(halves[0], halves[1]), Integrator(halves[2], halves[3]))


def with_k(filt, factor):
    """A copy with every k scaled, e.g. -1 for a flipped shift."""
    def scaled(integ):
        return Integrator(replace(integ.i, k=integ.i.k * factor), replace(integ.q, k=integ.q.k * factor))
    return replace(filt, first=scaled(filt.first), second=scaled(filt.second))


def complex_pole(half, other):
    """Pole of one complex integrator with equal halves, s = wu (-d + j k)."""
    return half.wu * (-half.d + 1j * half.k * other.gm / half.gm)


def analytic_image_rejection_db(k, d, g12, g21, offset):
    """Closed-form image rejection of the shifted prototype at +-offset (in units of w_u)."""
    def denominator(s):
        return (s - 1j * k + d) ** 2 + g12 * g21
    return 20 * np.log10(abs(denominator(-1j * offset)) / abs(denominator(1j * offset)))
