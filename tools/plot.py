"""Plots of the main curves from a finished run: transfer, wake-up and supply.

Usage: python3 tools/plot.py RUNS OUT
RUNS holds transfer/<corner>/, startup/<corner>/ and supply/<corner>/ as signoff leaves
them (for example build/signoff/converter/spec); the PNG files go to OUT.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.edges import frequency, rising_edges  # noqa: E402
from measure.post import supply as supply_bench  # noqa: E402
from measure.post.transfer import LEVELS, WINDOW  # noqa: E402
from measure.waves import read_table  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]


def transfer(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner in CORNERS:
        inputs, megahertz = [], []
        for level in LEVELS:
            table = read_table(runs / "transfer" / corner / f"transfer_{level}")
            edges = rising_edges(table["time"], table["v(clkosc)"], *WINDOW)
            inputs.append(float(level))
            megahertz.append(frequency(edges) / 1e6)
        axes.plot(inputs, megahertz, "o-", label=corner)
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("CLKOSC (MHz)")
    axes.set_title("Transfer, extracted core")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "transfer.png")


def startup(runs, out):
    table = read_table(runs / "startup" / "tt" / "startup.txt")
    time = table["time"] * 1e9
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), dpi=110, sharex=True)
    for name in ["v(xvco.s1)", "v(xvco.s2)", "v(xvco.d1)", "v(xvco.d2)"]:
        axes[0].plot(time, table[name], label=name[7:-1].upper(), linewidth=0.8)
    axes[0].plot(time, table["v(en)"], "k--", label="EN", linewidth=0.8)
    axes[0].set_ylabel("V")
    axes[0].legend(ncol=5, fontsize=7, loc="lower right")
    axes[0].set_title("Wake-up at 1.0 V input, tt, extracted core")
    axes[1].plot(time, table["v(clkosc)"], linewidth=0.8)
    axes[1].set_ylabel("CLKOSC (V)")
    axes[1].set_xlabel("time (ns)")
    axes[1].set_xlim(0, 600)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "startup.png")


def supply(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner in CORNERS:
        volts, shifts = [], []
        middle = None
        for level in supply_bench.SUPPLIES:
            table = read_table(runs / "supply" / corner / f"supply_{level}")
            edges = rising_edges(table["time"], table["v(clkosc)"], *supply_bench.WINDOW)
            volts.append(float(level))
            shifts.append(frequency(edges))
            if level == "1.80":
                middle = shifts[-1]
        axes.plot(volts, [(value / middle - 1) * 100 for value in shifts], "o-", label=corner)
    axes.set_xlabel("VDDA (V)")
    axes.set_ylabel("f(1.0 V input) shift from 1.80 V (%)")
    axes.set_title("Supply, extracted core")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "supply.png")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    transfer(runs, out)
    startup(runs, out)
    supply(runs, out)


if __name__ == "__main__":
    main()
