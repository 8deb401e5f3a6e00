"""Deviation of a transfer curve from its best-fit line."""

import numpy as np


def inl_percent(x, y):
    """Largest deviation from the least-squares line, in percent of the output span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 3:
        raise ValueError(f"need at least three (x, y) pairs, got {x.size} and {y.size}")
    span = np.max(y) - np.min(y)
    if span <= 0:
        raise ValueError("the output does not move")
    slope, offset = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - (slope * x + offset))) / span * 100.0)
