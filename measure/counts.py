"""Counter figures of the whole converter."""

import numpy as np


def decode(bits, vdd):
    """COUNT from its pin voltages, most significant bit first; each must be a clear level."""
    value = 0
    for voltage in bits:
        if voltage > 0.9 * vdd:
            bit = 1
        elif voltage < 0.1 * vdd:
            bit = 0
        else:
            raise ValueError(f"COUNT bit at {voltage:.3f} V is neither level (VDD {vdd:.3f} V)")
        value = 2 * value + bit
    return value


def count_error(count, frequency, window):
    """COUNT against frequency times window, in LSB, as a magnitude."""
    return abs(count - frequency * window)


def smallest_rise(counts):
    """Smallest rise between neighbouring inputs given in rising order; negative if COUNT falls."""
    counts = np.asarray(counts, dtype=float)
    if counts.size < 2:
        raise ValueError("need at least two counts")
    return float(np.min(np.diff(counts)))
