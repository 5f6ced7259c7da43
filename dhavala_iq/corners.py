"""Worst case of a figure over corners, halves or channels."""

import math

from .response import MeasureError


def worst(values, sense):
    """Return (corner, value) of the worst entry: the least for a minimum, the most for a maximum."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be min or max, not {sense!r}")
    if not values:
        raise MeasureError("no corners to pick from")
    missing = [str(corner) for corner, value in values.items() if value is None]
    if missing:
        raise MeasureError(f"no value at {', '.join(missing)}")
    # a nan compares false both ways, so min and max would keep whatever came first
    broken = [str(corner) for corner, value in values.items() if not math.isfinite(value)]
    if broken:
        raise MeasureError(f"no finite value at {', '.join(broken)}")
    pick = min if sense == "min" else max
    corner = pick(values, key=lambda name: (values[name], name))
    return corner, values[corner]
