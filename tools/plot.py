"""Plots of the main curves from a finished run: transfer, wake-up, supply, VPTAT, and the model's
counts and jitter estimate.

Usage: python3 tools/plot.py RUNS OUT
RUNS holds transfer/<corner>/, startup/<corner>/, supply/<corner>/, ptat_mismatch/<corner>/ and
model/<corner>/ as signoff leaves them (for example build/signoff/converter/spec); the PNG files go to OUT.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.edges import frequency, rising_edges  # noqa: E402
from measure.post import ptat_mismatch  # noqa: E402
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
    axes.set_title("Transfer, extracted leaves")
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
    axes[0].set_title("Wake-up at 1.0 V input, tt, extracted leaves")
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
    axes.set_title("Supply, extracted leaves")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "supply.png")


def vptat(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    temperatures = ptat_mismatch.TEMPERATURES
    samples = sorted((runs / "ptat_mismatch").glob("tt_sample_*"))
    for number, folder in enumerate(samples):
        levels = ptat_mismatch.read_levels(folder / "ptat_mismatch.txt")
        axes.plot(temperatures, [levels[("vptat", float(t))] for t in temperatures], color="0.8",
                  linewidth=0.6, label=f"{len(samples)} samples at tt" if number == 0 else None)
    for corner in CORNERS:
        levels = ptat_mismatch.read_levels(runs / "ptat_mismatch" / corner / "ptat_mismatch.txt")
        axes.plot(temperatures, [levels[("vptat", float(t))] for t in temperatures], "o-", label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VPTAT (V)")
    axes.set_title("VPTAT, ptat schematic, at each corner's supply")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "vptat.png")


def read_csv(path):
    with open(path) as source:
        rows = list(csv.DictReader(source))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def counts(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    styles = {"ss_cold": ":", "tt": "-", "ff_hot": "--"}
    colours = {"count_16us": "C0", "count_32us": "C1", "count_64us": "C2"}
    for corner in CORNERS:
        table = read_csv(runs / "model" / corner / "model_transfer.csv")
        for name, colour in colours.items():
            label = f"{name[6:]} window" if corner == "tt" else None
            axes.plot(table["vin_v"], table[name], styles[corner], color=colour, label=label)
    axes.axhline(4095, color="k", linewidth=0.6)
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("COUNT")
    axes.set_title("Count per window, model (dotted ss_cold, dashed ff_hot)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "counts.png")


def jitter(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner in CORNERS:
        table = read_csv(runs / "model" / corner / "model_noise_estimate.csv")
        axes.plot(table["vin_v"], table["period_jitter_ps_estimate"], "o-", label=corner)
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("period jitter, rms (ps)")
    axes.set_title("ESTIMATE: model's period jitter from .noise", fontsize=9)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "jitter_estimate.png")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    transfer(runs, out)
    startup(runs, out)
    supply(runs, out)
    vptat(runs, out)
    counts(runs, out)
    jitter(runs, out)


if __name__ == "__main__":
    main()
