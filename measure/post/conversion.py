"""Three conversions: count_error_lsb, count_rise_min, wake_margin_ns."""

import numpy as np

from ..counts import count_error, decode, smallest_rise
from ..edges import crossings, frequency, rising_edges
from ..settle import settle_time
from .common import load, main, report

INPUTS = ["0p7", "1p0", "1p3"]
BITS = [f"v(count{bit})" for bit in range(11, -1, -1)]
READ_BEFORE_EN_FALLS = 50e-9


def conversions(time, enable, level):
    """(EN rise, EN fall) pairs of the run."""
    rises = crossings(time, enable, level, rising=True)
    falls = crossings(time, enable, level, rising=False)
    if rises.size != len(INPUTS) or falls.size != len(INPUTS):
        raise ValueError(f"EN rose {rises.size} and fell {falls.size} times, "
                         f"expected {len(INPUTS)} each")
    return list(zip(rises, falls))


def measure():
    time, enable, window, clock, done, supply = load(
        "conversion.txt", "time", "v(en)", "v(xdut.window)", "v(xdut.clkosc)", "v(done)", "v(vddd)")
    bits = load("conversion.txt", *BITS)
    vdd = supply[0]
    level = 0.5 * vdd

    counts, errors, margins = [], [], []
    for name, (wake, sleep) in zip(INPUTS, conversions(time, enable, level)):
        inside = (time >= wake) & (time <= sleep)
        opens = crossings(time[inside], window[inside], level, rising=True)
        closes = crossings(time[inside], window[inside], level, rising=False)
        if opens.size != 1 or closes.size != 1:
            raise ValueError(f"conversion at {name}: window opened {opens.size} "
                             f"and closed {closes.size} times")

        read = np.searchsorted(time, sleep - READ_BEFORE_EN_FALLS)
        if done[read] < 0.9 * vdd:
            raise ValueError(f"conversion at {name}: DONE is low when COUNT is read")
        count = decode([bit[read] for bit in bits], vdd)

        edges = rising_edges(time, clock, start=wake, stop=sleep, level=level)
        under_window = edges[(edges >= opens[0]) & (edges <= closes[0])]
        oscillator = frequency(under_window)
        settle = settle_time(edges[edges <= closes[0]], wake, 1.0 / oscillator)

        counts.append(count)
        errors.append(count_error(count, oscillator, closes[0] - opens[0]))
        margins.append(opens[0] - wake - settle)
        report(**{f"count_{name}": count, f"f_{name}_mhz": oscillator / 1e6,
                  f"settle_{name}_ns": settle * 1e9})

    report(count_error_lsb=max(errors),
           count_rise_min=smallest_rise(counts),
           wake_margin_ns=min(margins) * 1e9)


if __name__ == "__main__":
    main(measure)
