"""Wake-up from power-down: settle_ns and wake_overshoot_mv."""

import numpy as np

from ..edges import crossings, rising_edges
from ..settle import final_period, settle_time
from .common import load, main, report

NODES = ["v(xvco.s1)", "v(xvco.s2)", "v(xvco.d1)", "v(xvco.d2)"]
FINAL_START = 1.0e-6
FINAL_PERIODS = 3


def measure():
    time, clock, enable, supply = load("startup.txt", "time", "v(clkosc)", "v(en)", "v(vdda)")
    wake = crossings(time, enable, 0.5 * supply[0], rising=True)
    if wake.size != 1:
        raise ValueError(f"EN rose {wake.size} times, expected once")

    edges = rising_edges(time, clock, start=wake[0])
    final = final_period(edges[edges >= FINAL_START], FINAL_PERIODS)
    settle = settle_time(edges, wake[0], final)

    nodes = load("startup.txt", *NODES)
    overshoot = max(np.max(node - supply) for node in nodes)

    report(settle_ns=settle * 1e9,
           final_period_ns=final * 1e9,
           wake_overshoot_mv=max(overshoot, 0.0) * 1e3)


if __name__ == "__main__":
    main(measure)
