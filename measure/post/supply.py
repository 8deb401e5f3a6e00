"""Midscale frequency across the supply range: shift_pct."""

from ..edges import frequency, rising_edges
from .common import load, main, report

SUPPLIES = ["1.62", "1.80", "1.98"]
WINDOW = (1.0e-6, 2.0e-6)


def measure():
    frequencies = {}
    for supply in SUPPLIES:
        time, clock = load(f"supply_{supply}", "time", "v(clkosc)")
        frequencies[supply] = frequency(rising_edges(time, clock, *WINDOW))
    spread = max(frequencies.values()) - min(frequencies.values())
    report(shift_pct=spread / frequencies["1.80"] * 100,
           f_low_supply_mhz=frequencies["1.62"] / 1e6,
           f_high_supply_mhz=frequencies["1.98"] / 1e6)


if __name__ == "__main__":
    main(measure)
