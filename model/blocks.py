"""Block decks of the model and the figures taken from them.

Every deck instances input_mux, vi_converter and core by name, as the vco does, with its wire
loads, VIN through 10 kohm and CLKOSC loaded by the logic's first gate. Only the fixture on S1, S2,
D1 and D2 changes from deck to deck."""

import math
from dataclasses import dataclass

import numpy as np

from . import figures
from .ngspice import vector

HOLD_LOW = 0.4
HOLD_STEP = 0.05
SHARE_SWEEP = "0.5 1.06 0.004"
PROBE_HZ = 10e6
SWITCH_STEP = 20e-12
NOISE_SWEEP = "dec 20 10 10g"

CONTROL_HEAD = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames"""


@dataclass
class Point:
    vin: float
    current: float
    fold: figures.Fold


def fixture(supply, vin):
    return f"""\
vdda vdda 0 {supply}
vddd vddd 0 {supply}
vin vin_src 0 dc {vin} ac 1
rin vin_src vin 10k
vforce vforce_src 0 1.0
rforce vforce_src vforce 1k
ven en_src 0 {supply}
ren en_src en 50
rtm tm 0 50
* ptat's buffered output, unselected
vptat vptat 0 0.95
xmux vdda 0 vin vforce vptat en tm 0 vg input_mux
xvi vdda 0 vg en nb_out vi_converter
vsense nb_out nb 0
xcore vdda 0 en nb s1 s2 d1 d2 clkosc core
cwire_vg vg 0 10f
cwire_nb nb 0 10f
cwire clkosc 0 10f
xfirst clkosc 0 0 vddd vddd clkosc_buf sky130_fd_sc_hd__clkbuf_1
ctree clkosc_buf 0 10f
"""


# both sources and both drains on one level, so the pair has no VGS and no VDS
HOLD = """\
vhold hold 0 dc {level}
vs1 hold s1 dc 0
vs2 hold s2 dc 0
vd1 hold d1 dc 0
vd2 hold d2 dc 0
"""


def tag_of(supply, purpose):
    return f"{purpose}{round(supply * 100):d}"


def level_name(vin):
    return f"{vin:.4f}"


def _loop(inputs, lines):
    levels = " ".join(level_name(vin) for vin in inputs)
    return f"foreach level {levels}\n  alter vin dc=$level\n" + "".join(f"  {line}\n" for line in lines) + "end\n"


def operating_points(simulator, supply, inputs, tag):
    """Tail current and fold at each input."""
    inputs = [float(vin) for vin in inputs]
    top = round(supply - 0.2, 2)

    # tail currents over the source level
    simulator.run(
        f"current_{tag}", "tail currents with the sources and drains held on one level",
        fixture(supply, inputs[0]) + HOLD.format(level=1.0) + CONTROL_HEAD + "\n"
        + _loop(inputs, [f"dc vhold {HOLD_LOW} {top} {HOLD_STEP}",
                         f"wrdata current_{tag}_$level i(vs1) i(vs2)"])
        + ".endc\n")

    # fold of S1 - S2 over the current forced across C1, as a share of the NB current
    simulator.run(
        f"fold_{tag}", "fold of the timing capacitor voltage",
        fixture(supply, inputs[0])
        + "vshare share 0 dc 0\nbforce s1 s2 i = v(share) * i(vsense)\n" + CONTROL_HEAD + "\n"
        + _loop(inputs, [f"dc vshare {SHARE_SWEEP}",
                         f"wrdata fold_{tag}_$level v(s1) v(s2) v(d1) v(d2) i(vsense)"])
        + ".endc\n")

    points = []
    for vin in inputs:
        name = f"fold_{tag}_{level_name(vin)}"
        table = simulator.table(name)
        try:
            fold = figures.fold(*(vector(table, key, name) for key in
                                  ("v-sweep", "v(s1)", "v(s2)", "v(d1)", "v(d2)", "i(vsense)")))
        except figures.FigureError as error:
            raise figures.FigureError(f"{name}: {error}") from None

        name = f"current_{tag}_{level_name(vin)}"
        table = simulator.table(name)
        try:
            current = figures.tail_current(*(vector(table, key, name) for key in
                                             ("v-sweep", "i(vs1)", "i(vs2)")), fold.follower)
        except figures.FigureError as error:
            raise figures.FigureError(f"{name}: {error}") from None
        points.append(Point(vin=vin, current=current, fold=fold))
    return points


def timing_capacitance(simulator, supply, point, tag):
    """C1 with every capacitance on S1 and S2, as a floating probe between them sees it."""
    # Large inductors carry the tail currents at DC and are open at the probe frequency.
    name = f"capacitance_{tag}"
    simulator.run(
        name, "capacitance between S1 and S2, tails biased, pair off",
        fixture(supply, point.vin)
        + f"vhold hold 0 dc {point.fold.follower:.6f}\n"
        + "lbias1 hold s1 1k\nlbias2 hold s2 1k\nvd1 hold d1 dc 0\nvd2 hold d2 dc 0\n"
        + "iprobe s2 s1 dc 0 ac 1\n" + CONTROL_HEAD + "\n"
        + f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}\nwrdata {name} v(s1) v(s2)\n.endc\n")
    table = simulator.table(name)
    return figures.capacitance(*(vector(table, key, name) for key in ("frequency", "v(s1)", "v(s2)")))


def switching_stop(rise):
    """Stop time of the switching run: three switchings take about 4.5 rises of ramp and three delays of
    up to half a rise each. It is a whole number of steps, because ngspice ended a run whose stop time
    fell half a step after the last one with a step of 2.5e-23 s and "timestep too small"."""
    steps = math.ceil((7 * rise + 20e-9) / SWITCH_STEP)
    return steps * SWITCH_STEP


def switching_delay(simulator, supply, point, capacitance, tag):
    """Time that S1 - S2 spends past the fold while the pair switches.

    The run starts from the DC state half way up the ramp and goes on through three switchings,
    of which the last two are measured (figures.switching_delay)."""
    name = f"switching_{tag}_{level_name(point.vin)}"
    rise = capacitance * point.fold.swing / point.current
    stop = switching_stop(rise)
    simulator.run(
        name, "pair switching three times from half way up the ramp",
        fixture(supply, point.vin)
        + f"istart s1 s2 pwl(0 {point.fold.start_current:.6e} 0.1n 0)\n" + CONTROL_HEAD + "\n"
        + f"save v(s1) v(s2)\ntran {SWITCH_STEP:g} {stop:.6e} 0 {SWITCH_STEP:g}\n"
        + f"wrdata {name} v(s1) v(s2)\n.endc\n")
    table = simulator.table(name)
    try:
        return figures.switching_delay(*(vector(table, key, name) for key in ("time", "v(s1)", "v(s2)")),
                                       point.fold.swing)
    except figures.FigureError as error:
        raise figures.FigureError(f"{name}: {error}") from None


def tail_noise(simulator, supply, point, tag):
    """Noise density of one tail current at the operating point, A²/Hz."""
    name = f"tail_noise_{tag}_{level_name(point.vin)}"
    simulator.run(
        name, "tail current noise with the sources held",
        fixture(supply, point.vin) + HOLD.format(level=f"{point.fold.follower:.6f}")
        + "hsense sense 0 vs2 1\n" + CONTROL_HEAD + "\n"
        + f"noise v(sense) vin {NOISE_SWEEP}\nsetplot noise1\nwrdata {name} onoise_spectrum\n.endc\n")
    return _spectrum(simulator, name)


def trip_noise(simulator, supply, point, tag):
    """Noise density of S1 - S2 at the fold, V²/Hz."""
    name = f"trip_noise_{tag}_{level_name(point.vin)}"
    simulator.run(
        name, "noise of the timing capacitor voltage at the fold",
        fixture(supply, point.vin) + f"ifold s1 s2 dc {point.fold.current:.6e}\n" + CONTROL_HEAD + "\n"
        + f"noise v(s1,s2) vin {NOISE_SWEEP}\nsetplot noise1\nwrdata {name} onoise_spectrum\n.endc\n")
    return _spectrum(simulator, name)


def _spectrum(simulator, name):
    table = simulator.table(name)
    freq = vector(table, "frequency", name)
    density = vector(table, "onoise_spectrum", name)
    if np.iscomplexobj(freq) or np.iscomplexobj(density) or np.any(density < 0):
        raise figures.FigureError(f"{name}: the noise spectrum is not a real density")
    return freq, density ** 2
