"""Settling of an oscillator's period after wake-up."""

import numpy as np

from .edges import EdgeError, periods


def settle_time(edges, start, final_period, tolerance=0.01):
    """Time from start until every later period stays within tolerance of final_period.

    A period is known to be inside the band only when it ends, so the result is the edge
    that ends the first period of the last unbroken run inside the band, less start.  It
    fails if the last period is outside the band.
    """
    if final_period <= 0:
        raise ValueError(f"final period must be positive, got {final_period}")
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    spans = periods(edges)
    inside = np.abs(spans / final_period - 1.0) <= tolerance
    if not inside[-1]:
        raise EdgeError("the last period is still outside the band")
    outside = np.nonzero(~inside)[0]
    first_good = 0 if outside.size == 0 else outside[-1] + 1
    return edges[first_good + 1] - start


def final_period(edges, count):
    """Mean of the last count periods."""
    spans = periods(edges)
    if spans.size < count:
        raise EdgeError(f"{spans.size} periods, need {count}")
    return float(np.mean(spans[-count:]))
