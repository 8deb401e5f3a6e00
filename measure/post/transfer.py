"""Frequency at seven inputs: f_high_mhz, f_ratio, inl_pct, input_vds_mv."""

from pathlib import Path

from ..edges import frequency, rising_edges
from ..linearity import inl_percent
from ..waves import column, read_table
from .common import load, main, report, run_folder

LEVELS = ["0.7", "0.8", "0.9", "1.0", "1.1", "1.2", "1.3"]
WINDOW = (1.0e-6, 2.5e-6)


def frequencies_in(folder):
    """Settled frequency at each level, from the transfer tables in one run folder."""
    values = []
    for level in LEVELS:
        path = Path(folder) / f"transfer_{level}"
        table = read_table(path)
        edges = rising_edges(column(table, "time", path), column(table, "v(clkosc)", path), *WINDOW)
        values.append(frequency(edges))
    return values


def measure():
    inputs = [float(level) for level in LEVELS]
    frequencies = frequencies_in(run_folder())

    time, drain, source = load("transfer_1.3", "time", "v(xvco.xvi.mirror_gate)",
                               "v(xvco.xvi.input_source)")
    settled = time >= WINDOW[0]
    vds = (drain[settled] - source[settled]).min()

    report(f_high_mhz=frequencies[-1] / 1e6,
           f_low_mhz=frequencies[0] / 1e6,
           f_ratio=frequencies[-1] / frequencies[0],
           inl_pct=inl_percent(inputs, frequencies),
           input_vds_mv=vds * 1e3)


if __name__ == "__main__":
    main(measure)
