"""Block figures from the tables that the block decks write."""

from dataclasses import dataclass

import numpy as np

from measure.edges import crossings


class FigureError(ValueError):
    """A block table does not hold the figure it should."""


@dataclass
class Fold:
    """The quasi-static turning point of the timing capacitor voltage."""

    share: float          # current source across C1, as a share of the NB current
    swing: float          # S1 - S2 at the fold, the model's effective swing
    follower: float       # S1, the source of the conducting side
    trip: float           # S2, the source of the side that is turning on
    current: float        # source current across C1 at the fold
    start_share: float    # share where S1 - S2 is half the swing again, past the fold
    start_current: float
    clamp_swing: float    # D2 - D1 there, where one side carries both tails


def fold(share, source1, source2, drain1, drain2, nb_current):
    """Find the largest S1 - S2 over a sweep of the current forced across C1.

    The sweep must pass the fold and come back down to half its height, so that the
    switching run can start on the ramp before it."""
    share = np.asarray(share, dtype=float)
    if share.size < 5 or np.any(np.diff(share) <= 0):
        raise FigureError("the fold sweep needs at least five rising points")
    voltage = np.asarray(source1, dtype=float) - np.asarray(source2, dtype=float)

    peak = int(np.argmax(voltage))
    if peak == 0 or peak == share.size - 1:
        raise FigureError(f"S1 - S2 peaks at the end of the sweep (share {share[peak]:.3f})")
    curve = np.polyfit(share[peak - 1:peak + 2], voltage[peak - 1:peak + 2], 2)
    if curve[0] >= 0:
        raise FigureError("S1 - S2 has no maximum at the fold")
    fold_share = -curve[1] / (2 * curve[0])
    swing = float(np.polyval(curve, fold_share))
    if swing <= 0:
        raise FigureError(f"S1 - S2 at the fold is {swing:.4g} V")

    below = np.nonzero(voltage[peak:] < swing / 2)[0]
    if below.size == 0:
        raise FigureError("S1 - S2 does not fall to half the swing past the fold")
    after = peak + below[0]
    start = np.interp(swing / 2, voltage[after - 1:after + 1][::-1], share[after - 1:after + 1][::-1])

    def at(values, point):
        return float(np.interp(point, share, np.asarray(values, dtype=float)))

    nb = at(nb_current, fold_share)
    if nb <= 0:
        raise FigureError(f"NB current at the fold is {nb:.4g} A")
    return Fold(share=float(fold_share), swing=swing,
                follower=at(source1, fold_share), trip=at(source2, fold_share),
                current=float(fold_share * nb),
                start_share=float(start), start_current=float(start * at(nb_current, start)),
                clamp_swing=at(drain2, start) - at(drain1, start))


def tail_current(hold, current1, current2, level):
    """Mean of the two tail currents with both sources held at level."""
    hold = np.asarray(hold, dtype=float)
    if hold.size < 2 or np.any(np.diff(hold) <= 0):
        raise FigureError("the hold sweep needs rising points")
    if not hold[0] <= level <= hold[-1]:
        raise FigureError(f"source level {level:.3f} V outside the hold sweep {hold[0]:.2f} to {hold[-1]:.2f} V")
    current = 0.5 * (np.interp(level, hold, current1) + np.interp(level, hold, current2))
    if current <= 0:
        raise FigureError(f"tail current {current:.4g} A is not positive")
    return float(current)


def capacitance(frequency, voltage1, voltage2):
    """Capacitance between S1 and S2 from their AC voltages under a 1 A probe current."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    difference = np.atleast_1d(np.asarray(voltage1) - np.asarray(voltage2))
    if frequency.size != 1 or difference.size != 1:
        raise FigureError("the capacitance table needs exactly one frequency")
    if difference[0] == 0 or frequency[0] <= 0:
        raise FigureError("the capacitance probe shows no response")
    value = float(np.imag(1 / difference[0]) / (2 * np.pi * frequency[0]))
    if value <= 0:
        raise FigureError(f"capacitance {value:.4g} F is not positive")
    return value


def excursions(time, voltage, level):
    """Start and end of every stretch that voltage spends above level, in time order."""
    starts = crossings(time, voltage, level, rising=True)
    ends = crossings(time, voltage, level, rising=False)
    pairs = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            break
        pairs.append((float(start), float(later[0])))
    return pairs


def switching_delay(time, source1, source2, swing):
    """Mean time that S1 - S2 spends past the fold in the run's second and third switchings.

    The run starts below the fold with the drains at rest. In the oscillator the drain that has
    just turned off is still rising when the next switching comes, which makes that switching
    faster at high current, so the first switching is skipped: the second and third each come
    one ramp after the one before, as in the oscillator, and take one direction each."""
    voltage = np.asarray(source1, dtype=float) - np.asarray(source2, dtype=float)
    if voltage[0] >= swing:
        raise FigureError("the switching run starts above the fold")

    positive = excursions(time, voltage, swing)
    if not positive:
        raise FigureError("S1 - S2 never goes past the fold and back in the switching run")
    first_end = positive[0][1]

    negative = [stretch for stretch in excursions(time, -voltage, swing) if stretch[0] > first_end]
    if not negative:
        raise FigureError("the switching run ends before its second switching is over")
    second = negative[0]

    positive = [stretch for stretch in positive if stretch[0] > second[1]]
    if not positive:
        raise FigureError("the switching run ends before its third switching is over")
    third = positive[0]

    return float(0.5 * ((second[1] - second[0]) + (third[1] - third[0])))
