"""Edges, periods and frequency of a clock waveform."""

import numpy as np


class EdgeError(ValueError):
    """Too few edges to measure."""


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def mid_level(value):
    """Half way between the lowest and highest sample."""
    return 0.5 * (np.min(value) + np.max(value))


def rising_edges(time, value, start=None, stop=None, level=None):
    """Rising crossings of the mid level between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = np.ones(time.shape, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if np.count_nonzero(keep) < 2:
        raise EdgeError("no samples in the window")
    if level is None:
        level = mid_level(value[keep])
    return crossings(time[keep], value[keep], level, rising=True)


def frequency(edges):
    """Mean frequency from the first to the last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise EdgeError(f"{edges.size} edge(s), need at least 2")
    return (edges.size - 1) / (edges[-1] - edges[0])


def periods(edges):
    """Successive periods between edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise EdgeError(f"{edges.size} edge(s), need at least 2")
    return np.diff(edges)
