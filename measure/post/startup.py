"""Wake-up from power-down: settle_ns and wake_overshoot_mv."""

import numpy as np

from ..edges import crossings, rising_edges
from ..settle import final_period, settle_time
from .common import load, main, report

NODES = ["s1", "s2", "d1", "d2"]
FINAL_START = 1.0e-6
FINAL_PERIODS = 3


def wake(table, prefix):
    """Settling time, final period and highest oscillator node above VDDA, from EN rising."""
    time, clock, enable, supply = load(table, "time", "v(clkosc)", "v(en)", "v(vdda)")
    rises = crossings(time, enable, 0.5 * supply[0], rising=True)
    if rises.size != 1:
        raise ValueError(f"EN rose {rises.size} times, expected once")

    edges = rising_edges(time, clock, start=rises[0])
    final = final_period(edges[edges >= FINAL_START], FINAL_PERIODS)
    settle = settle_time(edges, rises[0], final)

    nodes = load(table, *[f"v({prefix}{node})" for node in NODES])
    overshoot = max(np.max(node - supply) for node in nodes)
    return settle, final, max(overshoot, 0.0)


def measure():
    settle, final, overshoot = wake("startup.txt", "xvco.")
    report(settle_ns=settle * 1e9,
           final_period_ns=final * 1e9,
           wake_overshoot_mv=overshoot * 1e3)


if __name__ == "__main__":
    main(measure)
