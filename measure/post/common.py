"""Shared steps of the bench post-processors."""

import os
import sys
from pathlib import Path

from ..waves import WaveError, column, read_table


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(folder)


def load(name, *vectors):
    """Named vectors of one table in the run folder."""
    path = run_folder() / name
    table = read_table(path)
    return [column(table, vector, path) for vector in vectors]


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run one post-processor; any measurement error is printed and exits non-zero."""
    try:
        measure()
    except (ValueError, OSError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
