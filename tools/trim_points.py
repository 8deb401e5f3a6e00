"""Choose the two trim voltages from the transfer bench's frequencies at the corners and crossings.

Usage: python3 tools/trim_points.py RUN_FOLDER   (a signoff sim run of the transfer bench, for example
       signoff sim benches/crossings/converter.toml transfer --corner ... --out RUN_FOLDER)
"""

import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.edges import EdgeError  # noqa: E402
from measure.post.transfer import LEVELS, frequencies_in  # noqa: E402
from measure.waves import WaveError  # noqa: E402

INPUTS_MV = np.array([round(float(level) * 1000) for level in LEVELS])
CANDIDATES_MV = np.arange(700, 1301, 10)
SPAN_MV = 600.0


def frequencies(folder):
    """The seven settled frequencies of one corner's transfer run, in Hz."""
    values = np.array(frequencies_in(folder))
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{folder}: frequency does not rise with the input")
    return values


def errors_mv(curve, v_a, v_b):
    """Reading minus input at the seven inputs, for the line through the two trim points."""
    f_a, f_b = curve(v_a), curve(v_b)
    readings = v_a + (v_b - v_a) * (curve(INPUTS_MV) - f_a) / (f_b - f_a)
    return readings - INPUTS_MV


def worst_mv(curves, v_a, v_b):
    return max(np.max(np.abs(errors_mv(curve, v_a, v_b))) for curve in curves.values())


def choose(curves):
    """The pair with the least worst error over every condition."""
    best = None
    for v_a in CANDIDATES_MV:
        for v_b in CANDIDATES_MV[CANDIDATES_MV >= v_a + 200]:
            worst = worst_mv(curves, v_a, v_b)
            if best is None or worst < best[0]:
                best = (worst, int(v_a), int(v_b))
    return best


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    runs = Path(sys.argv[1]) / "spec" / "transfer"
    if not runs.is_dir():
        sys.exit(f"{runs}: no transfer runs there")

    curves = {}
    try:
        for folder in sorted(path for path in runs.iterdir() if path.is_dir()):
            curves[folder.name] = CubicSpline(INPUTS_MV, frequencies(folder))
    except (WaveError, EdgeError, ValueError) as error:
        sys.exit(f"cannot read the transfer runs: {error}")
    if not curves:
        sys.exit(f"{runs}: no corner folders")

    worst, v_a, v_b = choose(curves)
    pairs = {"chosen": (v_a, v_b), "Chebyshev nodes": (788, 1212), "ends of the range": (700, 1300)}

    print(f"chosen trim points: V_A = {v_a} mV, V_B = {v_b} mV, worst error {worst:.2f} mV "
          f"({worst / SPAN_MV * 100:.2f}% of span) over {len(curves)} conditions")
    print()
    print("| Condition | " + " | ".join(f"{name} ({a}, {b} mV)" for name, (a, b) in pairs.items()) + " |")
    print("|---|" + "---|" * len(pairs))
    for name, curve in curves.items():
        cells = [f"{np.max(np.abs(errors_mv(curve, a, b))):.2f}" for a, b in pairs.values()]
        print(f"| {name} | " + " | ".join(cells) + " |")
    print()
    print("Signed error at the seven inputs with the chosen points (mV):")
    print()
    print("| Condition | " + " | ".join(f"{value} mV" for value in INPUTS_MV) + " |")
    print("|---|" + "---|" * len(INPUTS_MV))
    for name, curve in curves.items():
        print(f"| {name} | " + " | ".join(f"{error:+.2f}" for error in errors_mv(curve, v_a, v_b)) + " |")


if __name__ == "__main__":
    main()
