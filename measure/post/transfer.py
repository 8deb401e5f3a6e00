"""Frequency at seven inputs: f_high_mhz, f_ratio, inl_pct, input_vds_mv."""

from ..edges import frequency, rising_edges
from ..linearity import inl_percent
from .common import load, main, report

LEVELS = ["0.7", "0.8", "0.9", "1.0", "1.1", "1.2", "1.3"]
WINDOW = (1.0e-6, 2.5e-6)


def measure():
    inputs, frequencies = [], []
    for level in LEVELS:
        time, clock = load(f"transfer_{level}", "time", "v(clkosc)")
        frequencies.append(frequency(rising_edges(time, clock, *WINDOW)))
        inputs.append(float(level))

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
