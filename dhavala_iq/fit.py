"""Model parameters fitted from the block runs of benches/model.

Each block run leaves, for one trim code, an operating-point table (op_CODE.txt)
and an ac table for each block and drive (block_CODE_DRIVE_SOURCE.txt, I or Q
driven, SOURCE naming the block's drive). The G
rows of the model are linear in their parameters, so every fit is a least-squares
solve over the frequencies and both drives, real and imaginary parts together.
"""

from dataclasses import dataclass

import numpy as np

from . import wrdata
from .model import Filter, Half, InputStage, Integrator, OutputStage
from .response import MeasureError

DRIVES = ("i", "q")
SIDES = ("p", "n")
# the first integrator's place is "a", the second's "b"
PLACES = ("a", "b")
# G and leapfrog noise tables of each place; the second place's kept their first names
NOISE_PLACES = {"a": ("ga", "lfa"), "b": ("g", "lf")}
NOISE_TABLES = ("ga_i", "ga_q", "lfa_i", "lfa_q", "g_i", "g_q", "lf_i", "lf_q",
                "input_i", "input_q", "output_i", "output_q")
BLOCK_TABLES = {"iin_a": ("va_i", "va_q", "ya_i", "ya_q"), "iin_b": ("vb_i", "vb_q", "yb_i", "yb_q"),
                "vmix": ("um_i", "um_q"), "vo": ("out_i", "out_q")}


@dataclass
class Fit:
    filter: Filter
    residual: float           # worst relative rms misfit of the G and leapfrog rows


def _solve(columns, target):
    """Real least squares of complex equations: sum(p_n columns_n) = target."""
    matrix = np.array([np.concatenate((col.real, col.imag)) for col in columns]).T
    rhs = np.concatenate((target.real, target.imag))
    params, *_ = np.linalg.lstsq(matrix, rhs, rcond=None)
    misfit = matrix @ params - rhs
    scale = np.sqrt(np.mean(rhs ** 2)) or 1.0
    return params, float(np.sqrt(np.mean(misfit ** 2)) / scale)


def _check(tables):
    freq = tables["i"]["frequency"]
    if len(freq) < 4 or np.any(np.diff(freq) <= 0):
        raise MeasureError("a block table needs a rising sweep of four points or more")
    if len(tables["q"]["frequency"]) != len(freq) or np.any(tables["q"]["frequency"] != freq):
        raise MeasureError("the I and Q block tables have different sweeps")
    for drive in DRIVES:
        for name, values in tables[drive].items():
            if name != "frequency" and not np.iscomplexobj(values):
                raise MeasureError(f"block table {drive}: {name} is not complex")
    return 2j * np.pi * freq


def integrator_halves(tables, place, op):
    """Both halves of one integrator place from its G voltages and leapfrog currents.

    Rows, with u the drive's differential current (1 in its own half):
        u = s c v + a v + b1 v' + s b2 v'     (a = gm d, b1 = +-k gm', b2 = -+k gm' tk)
        y = -(h v) + s (h tf) v               (h = g gm)
    """
    s = _check(tables)
    gm = {half: np.mean([op[f"gm_{place}_{half}{side}"] for side in SIDES]) for half in DRIVES}
    quiescent = {half: np.mean([op[f"id_{place}_{half}{side}"] for side in SIDES]) for half in DRIVES}
    halves, worst = {}, 0.0
    for half, other in (("i", "q"), ("q", "i")):
        sign = 1 if half == "i" else -1
        columns = [[], [], [], []]
        target, lf_columns, lf_target = [], [[], []], []
        for drive in DRIVES:
            table = tables[drive]
            v, vo = table[f"v{place}_{half}"], table[f"v{place}_{other}"]
            for column, values in zip(columns, (s * v, v, vo, s * vo)):
                column.append(values)
            target.append(np.full(len(s), 1.0 if drive == half else 0.0, dtype=complex))
            lf_columns[0].append(-v)
            lf_columns[1].append(s * v)
            lf_target.append(table[f"y{place}_{half}"])
        (c, a, b1, b2), miss = _solve([np.concatenate(col) for col in columns], np.concatenate(target))
        (h, htf), lf_miss = _solve([np.concatenate(col) for col in lf_columns], np.concatenate(lf_target))
        worst = max(worst, miss, lf_miss)
        if c <= 0 or gm[half] <= 0 or quiescent[half] <= 0:
            raise MeasureError(f"integrator {place} {half}: capacitance or gm not positive")
        k_gm = sign * b1
        halves[half] = dict(gm=gm[half], c=c, d=a / gm[half], k=k_gm / gm[other],
                            k_lag=-sign * b2 / k_gm, g=h / gm[half], g_lag=htf / h,
                            quiescent=quiescent[half])
    return {half: Half(**values) for half, values in halves.items()}, worst


def input_stage(tables):
    """u = g0 + s g1 per volt at the pins, from the input converter in place."""
    s = _check(tables)
    g0, g1, worst = [], [], 0.0
    for half in DRIVES:
        (zero, one), miss = _solve([np.ones(len(s), dtype=complex), s], tables[half][f"um_{half}"])
        g0.append(zero)
        g1.append(one)
        worst = max(worst, miss)
    return g0, g1, worst


def output_stage(tables):
    """1 / out = (1 + s / wo) / r per volt at G, from the output stage in place."""
    s = _check(tables)
    gain, pole, worst = [], [], 0.0
    for half in DRIVES:
        (inverse, slope), miss = _solve([np.ones(len(s), dtype=complex), s], 1 / tables[half][f"out_{half}"])
        if inverse <= 0:
            raise MeasureError(f"output stage {half}: gain not positive")
        gain.append(1 / inverse)
        pole.append(inverse / slope if slope > 0 else np.inf)
        worst = max(worst, miss)
    return gain, pole, worst


def read_code(folder, code):
    """The op table and both ac tables of one code."""
    op_table = wrdata.read(folder / f"op_{code}.txt")
    op = {}
    for name, values in op_table.items():
        if name == "frequency":
            continue
        values = np.ravel(values)
        if len(values) != 1:
            raise MeasureError(f"op_{code}: {name} should be one value")
        op[name] = float(values[0])
    tables = {}
    for drive in DRIVES:
        merged = {}
        for source, names in BLOCK_TABLES.items():
            name = f"block_{code}_{drive}_{source}.txt"
            table = wrdata.read(folder / name)
            if "frequency" in merged and (len(table["frequency"]) != len(merged["frequency"])
                                          or np.any(table["frequency"] != merged["frequency"])):
                raise MeasureError(f"{name}: a different sweep from the other blocks")
            merged["frequency"] = table["frequency"]
            for vector in names:
                if vector not in table:
                    raise MeasureError(f"{name}: no {vector} column")
                merged[vector] = table[vector]
        tables[drive] = merged
    return op, tables


def fit_code(folder, code):
    """The whole filter's model at one code."""
    op, tables = read_code(folder, code)
    first, miss_a = integrator_halves(tables, "a", op)
    second, miss_b = integrator_halves(tables, "b", op)
    g0, g1, miss_in = input_stage(tables)
    gain, pole, miss_out = output_stage(tables)
    filt = Filter(Integrator(first["i"], first["q"]), Integrator(second["i"], second["q"]),
                  InputStage(tuple(g0), tuple(g1)), OutputStage(tuple(gain), tuple(pole)))
    return Fit(filt, max(miss_a, miss_b, miss_in, miss_out))


def _density(folder, name, code):
    table = wrdata.read(folder / f"noise_{name}_{code}.txt")
    values = table.get(f"noise_{name}")
    if values is None:
        raise MeasureError(f"noise_{name}_{code}: no noise_{name} column")
    values = np.asarray(values, dtype=float)
    if np.any(values < 0):
        raise MeasureError(f"noise_{name}_{code}: negative noise density")
    return table["frequency"], values ** 2


def _referred(impedance, voltage_i, voltage_q, known):
    """Equal current density in both G halves that leaves the G voltage noise.

    known holds the I and Q densities of sources on G that the model carries
    elsewhere, and these are taken out first.
    """
    gain = abs(impedance) ** 2
    carried = sum(np.sum(gain[:, :, column], axis=1) * known[column] for column in range(2))
    return (voltage_i + voltage_q - carried) / np.sum(gain, axis=(1, 2))


LEFTOVER_TOLERANCE = 0.05


def add_noise(fit, folder, code, freq):
    """Block noise densities on the model, at the given frequencies.

    Each integrator's G noise is referred to an equal current density in its I and Q
    halves, because near the passband one half's noise reaches both G voltages
    almost equally and the two cannot be told apart. The first place also carries
    the input converter's noise on G, which the model adds on its own, so it is
    taken out. The leapfrog output's own noise is what its current carries beyond
    the copy of the G noise.
    """
    densities = {}
    for name in NOISE_TABLES:
        sweep, power = _density(folder, name, code)
        if sweep[0] > freq[0] or sweep[-1] < freq[-1]:
            raise MeasureError(f"noise_{name}_{code} does not cover the band")
        densities[name] = np.interp(freq, sweep, power)

    filt = fit.filter
    s = 2j * np.pi * np.asarray(freq)
    system, _ = filt.descriptor(s)
    silent = np.zeros(len(s))
    known = {"a": (densities["input_i"], densities["input_q"]), "b": (silent, silent)}

    band = lambda values: float(np.mean(values))
    for place, row, integ in (("a", 0, filt.first), ("b", 2, filt.second)):
        g_name, lf_name = NOISE_PLACES[place]
        # the integrator's own G rows, no leapfrog in
        impedance = np.linalg.inv(system[:, row:row + 2, row:row + 2])
        g_noise = band(_referred(impedance, densities[f"{g_name}_i"], densities[f"{g_name}_q"], known[place]))
        if g_noise <= 0:
            raise MeasureError(f"integrator {place}: no G noise left beyond the input converter's")
        for side, half in enumerate((integ.i, integ.q)):
            name = "iq"[side]
            copy = half.g * half.gm * (1 - s * half.g_lag)
            measured = densities[f"{lf_name}_{name}"]
            own = measured - abs(copy) ** 2 * densities[f"{g_name}_{name}"]
            # Small negative leftovers are the fit's rounding; a large one means that the
            # leapfrog table and the G table do not belong together.
            if band(own) < -LEFTOVER_TOLERANCE * band(measured):
                raise MeasureError(f"integrator {place}, {name} half: the leapfrog output carries less noise "
                                   "than its copy of the G noise")
            half.noise = g_noise
            half.g_noise = band(np.maximum(own, 0))
    filt.input.noise = (band(densities["input_i"]), band(densities["input_q"]))
    filt.output.noise = (band(densities["output_i"]), band(densities["output_q"]))
    return fit
