"""Midscale frequency: f_mid_mhz."""

from ..edges import frequency, rising_edges
from .common import load, main, report

WINDOW = (1.0e-6, 2.0e-6)


def measure():
    time, clock = load("midscale.txt", "time", "v(clkosc)")
    report(f_mid_mhz=frequency(rising_edges(time, clock, *WINDOW)) / 1e6)


if __name__ == "__main__":
    main(measure)
