"""Model bench: block simulations, the model's figures, and the transistors at 0.7, 1.0 and 1.3 V."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.edges import EdgeError, frequency, rising_edges
from measure.linearity import inl_percent
from measure.post.midscale import WINDOW
from measure.waves import WaveError, column, read_table

from . import ModelError, blocks, oscillator, supply_from_environment, transfer
from .ngspice import SimulationError, Simulator

ROOT = Path(__file__).resolve().parents[1]

SEVEN = np.round(np.arange(0.7, 1.3001, 0.1), 2)
FINE = np.round(np.arange(0.7, 1.3001, 0.02), 2)  # 31 inputs, 20 mV apart
LOW, MIDSCALE, HIGH = 0.7, 1.0, 1.3
SUPPLIES = (1.62, 1.80, 1.98)
NOISE_INPUTS = (LOW, MIDSCALE, HIGH)
WINDOW_64US = 64e-6
WINDOWS = (16e-6, 32e-6, 64e-6)

# Noise slower than this is drift between conversions rather than noise within one, and is left
# out of the 1/f integrals.
DRIFT_HZ = 10.0


def transistor_deck(text, vin, name):
    """The midscale deck's body with VIN at vin and its table written as NAME.txt."""
    lines = text.splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:] if line.strip().lower() != ".end"]

    def found(words):
        return [index for index, line in enumerate(body)
                if [word.lower() for word in line.split()[:len(words)]] == words]

    sources = found(["vin", "vin_src", "0"])
    writes = found(["wrdata", "midscale.txt"])
    if len(sources) != 1 or len(writes) != 1:
        raise SimulationError("the midscale deck must have exactly one VIN source and one wrdata midscale.txt")
    body[sources[0]] = f"vin vin_src 0 {vin:g}"
    body[writes[0]] = " ".join(["wrdata", f"{name}.txt"] + body[writes[0]].split()[2:])
    return "\n".join(body)


def transistor_frequency(simulator, vin):
    """Frequency of the whole vco at vin, from the midscale bench's deck on the same netlist."""
    name = f"transistors_{vin:.2f}"
    text = (ROOT / "benches" / "midscale.sp").read_text()
    simulator.run(name, f"vco at {vin:g} V input, transistors", transistor_deck(text, vin, name))
    path = simulator.folder / f"{name}.txt"
    table = read_table(path)
    edges = rising_edges(column(table, "time", path), column(table, "v(clkosc)", path), *WINDOW)
    return frequency(edges)


def noise_at(simulator, supply, result, vin, tag):
    index = result.at(vin)
    point = result.points[index]
    oscillation = result.frequencies[index]
    current_noise = blocks.tail_noise(simulator, supply, point, tag)
    trip_noise = blocks.trip_noise(simulator, supply, point, tag)
    counts = oscillator.count_noise(oscillation, WINDOW_64US, point.current, result.capacitance,
                                    current_noise, trip_noise, DRIFT_HZ)
    jitter = oscillator.period_jitter(oscillation, point.current, result.capacitance,
                                      current_noise, trip_noise, DRIFT_HZ)
    return counts, jitter


def write_curves(folder, result, noise):
    """The model's transfer with its counts, and its noise estimates, for the datasheet's plots."""
    with open(Path(folder) / "model_transfer.csv", "w") as output:
        output.write("vin_v,f_model_hz," + ",".join(f"count_{round(w * 1e6)}us" for w in WINDOWS) + "\n")
        for vin, oscillation in zip(result.inputs, result.frequencies):
            counts = ",".join(str(int(oscillator.count(oscillation, window))) for window in WINDOWS)
            output.write(f"{vin:.3f},{oscillation:.6e},{counts}\n")
    with open(Path(folder) / "model_noise_estimate.csv", "w") as output:
        output.write("vin_v,period_jitter_ps_estimate,count_noise_64us_estimate\n")
        for vin, (counts, jitter) in sorted(noise.items()):
            output.write(f"{vin:.3f},{jitter * 1e12:.4f},{counts:.5f}\n")


def transistor_frequencies(simulator):
    return {vin: transistor_frequency(simulator, vin) for vin in (LOW, MIDSCALE, HIGH)}


def model_figures(simulator, supply, folder):
    # transfer at the corner's supply
    main_tag = blocks.tag_of(supply, "sweep")
    result = transfer(simulator, supply, FINE, main_tag, switching_inputs=SEVEN)
    seven = [result.at(vin) for vin in SEVEN]
    middle = result.at(MIDSCALE)
    high = result.at(HIGH)
    low = result.at(LOW)
    f_mid = result.frequencies[middle]

    # midscale across the supply range
    f_supply = []
    for level in SUPPLIES:
        if abs(level - supply) < 1e-6:
            f_supply.append(f_mid)
        else:
            f_supply.append(transfer(simulator, level, [MIDSCALE], blocks.tag_of(level, "supply")).frequencies[0])
    f_nominal = f_supply[SUPPLIES.index(1.80)]

    # noise, worst of three inputs for the count, midscale for the jitter
    noise = {vin: noise_at(simulator, supply, result, vin, main_tag) for vin in NOISE_INPUTS}
    count_noise = max(counts for counts, _ in noise.values())
    jitter = noise[MIDSCALE][1]
    span = (result.frequencies[high] - result.frequencies[low]) * WINDOW_64US

    write_curves(folder, result, noise)
    return {
        "resolution_bits": oscillator.resolution_bits(span, count_noise),
        "model_f_mid_mhz": f_mid / 1e6,
        "model_f_high_mhz": result.frequencies[high] / 1e6,
        "model_f_low_mhz": result.frequencies[low] / 1e6,
        "model_current_mid_ua": result.points[middle].current * 1e6,
        "model_capacitance_pf": result.capacitance * 1e12,
        "model_swing_mid_mv": result.points[middle].fold.swing * 1e3,
        "model_clamp_swing_mid_mv": result.points[middle].fold.clamp_swing * 1e3,
        "model_delay_mid_ns": result.delays[middle] * 1e9,
        "model_inl_pct": inl_percent(SEVEN, result.frequencies[seven]),
        "model_inl_fine_pct": inl_percent(FINE, result.frequencies),
        "model_supply_pct": oscillator.shift_percent(f_supply, f_nominal),
        "model_count_64us_high": int(oscillator.count(result.frequencies[high], WINDOW_64US)),
        "model_count_64us_low": int(oscillator.count(result.frequencies[low], WINDOW_64US)),
        "model_count_noise_estimate": count_noise,
        "model_jitter_ps_estimate": jitter * 1e12,
    }


def run(folder):
    simulator = Simulator.from_environment(folder)
    supply = supply_from_environment()

    # The vco runs take a second ngspice beside the block runs, never more, to keep the bench
    # inside its time at the slow corner.
    with ThreadPoolExecutor(max_workers=1) as background:
        vco_runs = background.submit(transistor_frequencies, simulator)
        model = model_figures(simulator, supply, folder)
        f_transistor = vco_runs.result()

    figures = {
        "f_mid_error_pct": oscillator.error_percent(model["model_f_mid_mhz"], f_transistor[MIDSCALE] / 1e6),
        "f_low_error_pct": oscillator.error_percent(model["model_f_low_mhz"], f_transistor[LOW] / 1e6),
        "f_high_error_pct": oscillator.error_percent(model["model_f_high_mhz"], f_transistor[HIGH] / 1e6),
        "transistor_f_mid_mhz": f_transistor[MIDSCALE] / 1e6,
        "transistor_f_low_mhz": f_transistor[LOW] / 1e6,
        "transistor_f_high_mhz": f_transistor[HIGH] / 1e6,
        **model,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise SimulationError("SIGNOFF_DIR is not set")
        run(folder)
    except (*ModelError, WaveError, EdgeError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
