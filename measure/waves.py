"""Reading the tables that the benches write with ngspice's wrdata."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file is missing, empty or garbled."""


def read_table(path):
    """Return {name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two samples")

    names = lines[0].split()
    if names[0] != "time":
        raise WaveError(f"{path}: header does not start with 'time': {lines[0]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line!r}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name, path="table"):
    """One named vector of a table, with a clear error when it is missing."""
    try:
        return table[name]
    except KeyError:
        raise WaveError(f"{path}: no vector {name!r} (has {', '.join(table)})") from None
