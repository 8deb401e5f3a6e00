"""Running block decks in ngspice and reading the tables they write."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """A block simulation failed, or wrote nothing that could be read."""


# ngspice often exits 0 after an error in batch mode, so the log is searched as well
FAILURE = re.compile(
    r"error|abort|timestep too small|singular matrix|iteration limit|no convergence|"
    r"no such vector|not found",
    re.IGNORECASE)

# what signoff's own .spiceinit sets; written only when we run outside signoff
INIT_LINES = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]


class Simulator:
    """Decks that include the run's header and netlist, run in one folder."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)

        self.environment = dict(os.environ)
        if not self.environment.get("SPICE_USERINIT_DIR"):
            (self.folder / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")
            self.environment["SPICE_USERINIT_DIR"] = str(self.folder)

    @classmethod
    def from_environment(cls, folder):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"{' and '.join(missing)} not set")
        return cls(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    def run(self, name, title, body):
        """Write NAME.sp, run it and return its log; any sign of failure raises."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(
            f"* {title}\n"
            f".include {self.header}\n"
            f".include {self.netlist}\n"
            f"{body.strip()}\n"
            ".end\n")

        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment,
                                    stdout=output, stderr=subprocess.STDOUT, check=False)
        text = log.read_text(errors="replace")
        check_log(text, log, result.returncode)
        return text

    def table(self, name):
        return read_table(self.folder / name)


def check_log(text, path, returncode=0):
    if returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {returncode}")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"{path}: {line.strip()}")
    if "Simulation executed from .control section" not in text:
        raise SimulationError(f"{path}: the control section did not finish")


def read_table(path):
    """Return {name: array} from a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name and comes back complex."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path}: no rows")

    names = lines[0]
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path}: not a number in the table") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite value")

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def vector(table, name, path="table"):
    try:
        return table[name]
    except KeyError:
        raise SimulationError(f"{path}: no vector {name!r} (has {', '.join(table)})") from None
