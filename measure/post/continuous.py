"""Back-to-back windows in continuous mode: count_2, count_3, cycles_2_3, sum_error_counts."""

import numpy as np

from ..counts import decode
from ..edges import crossings
from .common import load, main, report

TABLE = "continuous.txt"
BITS = [f"v(count{bit})" for bit in range(11, -1, -1)]
WINDOW_CYCLES = 64
WINDOWS = 3

# WINDOW follows the REFCLK edge that sets it by the logic's 0.4 ns and half the bridge's ramp
WINDOW_LATENESS = 5e-9

# a REFCLK or CLKOSC period this far from the median means an edge is missing or extra
PERIOD_TOLERANCE = 0.2


def regular(edges, name):
    """Median period of edges that must follow one another evenly."""
    if edges.size < 3:
        raise ValueError(f"{name}: {edges.size} rising edge(s)")
    periods = np.diff(edges)
    median = np.median(periods)
    odd = np.nonzero(np.abs(periods - median) > PERIOD_TOLERANCE * median)[0]
    if odd.size:
        at = edges[odd[0]]
        raise ValueError(f"{name}: period of {periods[odd[0]] * 1e9:.2f} ns after {at * 1e6:.4f} us, "
                         f"median {median * 1e9:.2f} ns")
    return median


def boundaries(time, window, reference, level):
    """The REFCLK edges of the first boundary and the WINDOWS boundaries after it."""
    rises = crossings(time, window, level, rising=True)
    if rises.size != 1:
        raise ValueError(f"WINDOW rose {rises.size} times, expected once")
    if crossings(time[time > rises[0]], window[time > rises[0]], level, rising=False).size:
        raise ValueError("WINDOW fell after it rose")

    edges = crossings(time, reference, level, rising=True)
    before = np.nonzero(edges <= rises[0])[0]
    if before.size == 0 or rises[0] - edges[before[-1]] > WINDOW_LATENESS:
        raise ValueError(f"WINDOW rose at {rises[0] * 1e6:.4f} us, not just after a REFCLK edge")

    first = before[-1]
    last = first + WINDOWS * WINDOW_CYCLES
    if last >= edges.size:
        raise ValueError(f"{(edges.size - 1 - first) // WINDOW_CYCLES} boundaries after the first, "
                         f"expected {WINDOWS}")
    period = regular(edges[first:last + 1], "REFCLK")
    return edges[first:last + 1:WINDOW_CYCLES], edges[first:], period


def sequence(seq1, seq0, instants, vdd):
    """SEQ[1:0] at each instant; both bits must be at a clear level."""
    values = []
    for bit in (seq1, seq0):
        high = bit > 0.9 * vdd
        unclear = np.nonzero(~high & (bit >= 0.1 * vdd))[0]
        if unclear.size:
            raise ValueError(f"SEQ bit at {bit[unclear[0]]:.3f} V at {instants[unclear[0]] * 1e6:.4f} us "
                             f"is neither level")
        values.append(high.astype(int))
    return 2 * values[0] + values[1]


def measure():
    time, window, reference, clock, done, seq1, seq0, supply = load(
        TABLE, "time", "v(xdut.window)", "v(refclk)", "v(xdut.clkosc)", "v(done)",
        "v(seq1)", "v(seq0)", "v(vddd)")
    bits = load(TABLE, *BITS)
    vdd = supply[0]
    level = 0.5 * vdd

    bounds, edges, period = boundaries(time, window, reference, level)

    # SEQ, DONE and COUNT change just after REFCLK edges, so read them half a cycle later
    instants = edges + 0.5 * period
    instants = instants[instants < time[-1]]
    seq = sequence(np.interp(instants, time, seq1), np.interp(instants, time, seq0), instants, vdd)
    changed = np.nonzero(np.diff(seq))[0] + 1
    for index in changed:
        if seq[index] != (seq[index - 1] + 1) % 4:
            raise ValueError(f"SEQ went from {seq[index - 1]} to {seq[index]} "
                             f"at {instants[index] * 1e6:.4f} us")

    # one new COUNT after each boundary but the first
    ends = np.append(bounds[1:], np.inf)
    writes = []
    for number, (start, stop) in enumerate(zip(bounds, ends)):
        inside = changed[(instants[changed] > start) & (instants[changed] < stop)]
        expected = 0 if number == 0 else 1
        if inside.size != expected:
            raise ValueError(f"SEQ stepped {inside.size} times after boundary {number}, expected {expected}")
        if number:
            writes.append(inside[0])

    ready = np.interp(instants, time, done)
    high = ready > 0.9 * vdd
    low = ready < 0.1 * vdd
    if not np.all(low[:writes[0]]) or not np.all(high[writes[0]:]):
        raise ValueError("DONE is not low before the first COUNT and high from it on")

    # each COUNT must hold until the next boundary or the end of the run
    counts = []
    for number, write in enumerate(writes, start=1):
        held = np.nonzero((np.arange(instants.size) >= write) & (instants < ends[number]))[0]
        values = {decode([np.interp(instants[index], time, bit) for bit in bits], vdd) for index in held}
        if len(values) != 1:
            raise ValueError(f"COUNT after boundary {number} took {len(values)} values: {sorted(values)}")
        counts.append(values.pop())

    clock_edges = crossings(time, clock, level, rising=True)
    under = clock_edges[(clock_edges > bounds[0]) & (clock_edges <= bounds[-1])]
    regular(under, "CLKOSC")
    cycles = np.count_nonzero((under > bounds[1]) & (under <= bounds[3]))

    delays = [edges[write] - bound for write, bound in zip(writes, bounds[1:])]
    report(count_1=counts[0], count_2=counts[1], count_3=counts[2],
           cycles_2_3=cycles,
           sum_error_counts=abs(counts[1] + counts[2] - cycles),
           f_osc_mhz=cycles / (bounds[3] - bounds[1]) / 1e6,
           seq_steps=len(changed),
           write_delay_ns=max(delays) * 1e9,
           end_margin_ns=(time[-1] - edges[writes[-1]]) * 1e9)


if __name__ == "__main__":
    main(measure)
