"""Model of the converter's oscillator, f = 1/(4·C·ΔVeff/I + 2·t_d), from block simulations."""

import os
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from . import blocks, oscillator
from .figures import FigureError
from .ngspice import SimulationError, Simulator

ModelError = (SimulationError, FigureError)


@dataclass
class Transfer:
    points: list
    capacitance: float
    delays: np.ndarray
    frequencies: np.ndarray

    @property
    def inputs(self):
        return np.array([point.vin for point in self.points])

    @property
    def currents(self):
        return np.array([point.current for point in self.points])

    @property
    def swings(self):
        return np.array([point.fold.swing for point in self.points])

    def at(self, vin):
        index = int(np.argmin(np.abs(self.inputs - vin)))
        if abs(self.inputs[index] - vin) > 1e-9:
            raise FigureError(f"no model point at {vin} V")
        return index


def transfer(simulator, supply, inputs, tag, switching_inputs=None):
    """Model frequencies at the inputs.

    The switching run is made at switching_inputs (all inputs unless given) and its delay is
    interpolated between them elsewhere."""
    inputs = sorted({round(float(vin), 6) for vin in inputs})
    points = blocks.operating_points(simulator, supply, inputs, tag)

    middle = points[int(np.argmin([abs(point.vin - np.median(inputs)) for point in points]))]
    capacitance = blocks.timing_capacitance(simulator, supply, middle, tag)

    if switching_inputs is None:
        switching_inputs = inputs
    switching_inputs = sorted({round(float(vin), 6) for vin in switching_inputs})
    by_input = {point.vin: point for point in points}
    missing = [vin for vin in switching_inputs if vin not in by_input]
    if missing:
        raise FigureError(f"switching inputs {missing} are not among the model inputs")
    simulated = np.array([blocks.switching_delay(simulator, supply, by_input[vin], capacitance, tag)
                          for vin in switching_inputs])

    if len(switching_inputs) == len(inputs):
        delays = simulated
    else:
        if inputs[0] < switching_inputs[0] or inputs[-1] > switching_inputs[-1]:
            raise FigureError("the delay would be extrapolated past the switching runs")
        delays = CubicSpline(switching_inputs, simulated)(inputs)

    result = Transfer(points=points, capacitance=capacitance, delays=np.asarray(delays), frequencies=None)
    result.frequencies = oscillator.frequency(result.currents, capacitance, result.swings, result.delays)
    return result


def supply_from_environment():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise SimulationError("SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def frequencies(vin_volts, run_dir):
    """Oscillator frequencies in Hz at the given inputs, at the run's corner and supply.

    The block decks run in run_dir through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; any failed
    or unreadable simulation raises."""
    vin_volts = [float(vin) for vin in vin_volts]
    if not vin_volts:
        raise ValueError("no input given")
    simulator = Simulator.from_environment(run_dir)
    supply = supply_from_environment()
    result = transfer(simulator, supply, vin_volts, blocks.tag_of(supply, "logic"))
    by_input = dict(zip(result.inputs, result.frequencies))
    return [float(by_input[round(vin, 6)]) for vin in vin_volts]
