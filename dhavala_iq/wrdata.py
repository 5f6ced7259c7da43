"""Reader for ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path):
    """Return {name: array}; a name that repeats in adjacent columns is complex."""
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if len(lines) < 2:
        raise WrdataError(f"{path}: no header and data")

    names = lines[0].split()
    if _is_number(names[0]):
        raise WrdataError(f"{path}: first line is data, not vector names (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WrdataError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WrdataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WrdataError(f"{path}: nan or inf in the data")

    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise WrdataError(f"{path}: vector {name} appears twice")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def write(path, columns, header=None):
    """Write {name: array} in the same layout (used for test cases)."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    with open(path, "w") as handle:
        if header:
            handle.write(f"# {header}\n")
        handle.write(" ".join(f"{name:<15s}" for name in names) + "\n")
        for row in np.array(data).T:
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")
