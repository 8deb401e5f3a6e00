"""Test pin against the normal path: error_pct."""

from ..edges import frequency, rising_edges
from .common import load, main, report

FORCED = (1.0e-6, 6.0e-6)
NORMAL = (7.0e-6, 12.0e-6)


def measure():
    time, test_pin, clock = load("testmode.txt", "time", "v(tp)", "v(xdut.clkosc)")
    forced = 16 * frequency(rising_edges(time, test_pin, *FORCED))
    normal = frequency(rising_edges(time, clock, *NORMAL))
    report(error_pct=abs(forced - normal) / normal * 100,
           f_forced_mhz=forced / 1e6,
           f_normal_mhz=normal / 1e6)


if __name__ == "__main__":
    main(measure)
