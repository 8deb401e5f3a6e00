"""Start from a balanced, discharged core as the force pin rises: restart_settle_ns."""

from ..edges import crossings, rising_edges
from ..settle import final_period, settle_time
from .common import load, main, report

TARGETS = ["0.7", "1.0", "1.3"]
FINAL_START = 1.2e-6
FINAL_PERIODS = 3


def measure():
    settles = []
    for target in TARGETS:
        time, clock, force = load(f"restart_{target}", "time", "v(clkosc)", "v(vforce)")
        arrived = crossings(time, force, 0.9 * float(target), rising=True)
        if arrived.size < 1:
            raise ValueError(f"VFORCE never reached 90% of {target} V")
        edges = rising_edges(time, clock, start=arrived[0])
        final = final_period(edges[edges >= FINAL_START], FINAL_PERIODS)
        settles.append(settle_time(edges, arrived[0], final))
    report(restart_settle_ns=max(settles) * 1e9)


if __name__ == "__main__":
    main(measure)
