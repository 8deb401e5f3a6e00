"""Writes the small waveform files in this folder (run from the project root)."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def trapezoid(frequency, stop, rise=0.2e-9, high=1.8, start=0.0):
    """Times and values of a 50% clock whose first rising edge is centred at start."""
    period = 1.0 / frequency
    times, values = [0.0], [0.0]
    edge = start
    while edge + period <= stop:
        for centre, low_to_high in ((edge, True), (edge + period / 2, False)):
            before, after = (0.0, high) if low_to_high else (high, 0.0)
            times += [centre - rise / 2, centre + rise / 2]
            values += [before, after]
        edge += period
    times.append(stop)
    values.append(values[-1])
    return np.array(times), np.array(values)


def write(path, header, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    time, clock = trapezoid(10e6, 2.0e-6, start=25e-9)
    write(HERE / "clock_10mhz.txt", ["time", "v(clkosc)"], [time, clock])
    (HERE / "garbled.txt").write_text("time v(clkosc)\n0 0\n1e-9 0.9\n2e-9 nan-ish\n")
    (HERE / "short_row.txt").write_text("time v(clkosc) v(en)\n0 0 0\n1e-9 0.9\n2e-9 1.8 1.8\n")
