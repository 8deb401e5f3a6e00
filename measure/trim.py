"""Trim bench: settled frequencies, the conditions in ngspice's log, Icarus results and the worst errors."""

import importlib.util
import math
import re
from dataclasses import dataclass, replace
from itertools import product
from pathlib import Path

import numpy as np

from .edges import frequency, periods, rising_edges
from .waves import column, read_table

ROOT = Path(__file__).resolve().parents[1]
TESTER = ROOT / "tools" / "trim.py"

FULL_SCALE = 4095

# The two halves of the window agreed within 2.1e-4 at tt, ss_cold and ff_hot, most of it
# ngspice's time step, so this tolerance only catches an oscillator still settling.
SETTLE_TOLERANCE = 5e-4
LEAST_PERIODS = 3


class TrimBenchError(ValueError):
    """A result of the trim bench is missing, garbled or inconsistent."""


# Tester arithmetic

_tester = None


def load_tester():
    """The tester's trim arithmetic, imported once from the tools folder."""
    global _tester
    if _tester is None:
        if not TESTER.is_file():
            raise TrimBenchError(f"{TESTER}: no such file")
        spec = importlib.util.spec_from_file_location("tester_trim", TESTER)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        _tester = module
    return _tester


# Frequency

def settled_frequency(time, clock, start, stop, tolerance=SETTLE_TOLERANCE):
    """Mean frequency of the rising edges between start and stop, refused while still settling."""
    edges = rising_edges(time, clock, start, stop)
    if edges.size <= LEAST_PERIODS:
        raise TrimBenchError(f"{max(edges.size - 1, 0)} period(s) between {start:g} and {stop:g} s, "
                             f"need {LEAST_PERIODS}")
    spans = periods(edges)
    half = spans.size // 2
    early = spans[:half].mean()
    late = spans[spans.size - half:].mean()
    if abs(late - early) > tolerance * late:
        raise TrimBenchError(
            f"period moves from {early * 1e9:.4f} to {late * 1e9:.4f} ns inside the window: not settled")
    return frequency(edges)


def table_frequency(path, start, stop):
    """Settled frequency of v(clkosc) in one wrdata table."""
    table = read_table(path)
    return settled_frequency(column(table, "time", path), column(table, "v(clkosc)", path), start, stop)


def table_mean(path, name, start, stop):
    """Time average of one node between start and stop in a wrdata table."""
    table = read_table(path)
    time, value = column(table, "time", path), column(table, name, path)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise TrimBenchError(f"{path}: fewer than two points of {name} between {start:g} and {stop:g} s")
    span = time[inside][-1] - time[inside][0]
    if span < 0.5 * (stop - start):
        raise TrimBenchError(f"{path}: {name} covers {span:g} of the {stop - start:g} s asked for")
    return float(np.trapezoid(value[inside], time[inside]) / span)


# Conditions in the ngspice log

TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+) and TNOM")
SOURCE = re.compile(r"@(\w+)\[dc\] = (\S+)")
SOURCES = ("vdda", "vddd", "vin", "vforce", "vtm")


def read_conditions(text):
    """Temperature and source levels of each run, in the order of the log."""
    runs = []
    for line in text.splitlines():
        line = line.strip()
        temperature = TEMPERATURE.match(line)
        source = SOURCE.fullmatch(line)
        if temperature:
            runs.append({"temp": _number(temperature.group(1), line)})
        elif source:
            if not runs:
                raise TrimBenchError(f"log: {line!r} before any analysis")
            name = source.group(1)
            if name in runs[-1]:
                raise TrimBenchError(f"log: {name} printed twice in one run")
            runs[-1][name] = _number(source.group(2), line)
    return runs


def check_conditions(text, expected, tolerance=1e-6):
    """Every run of the log at the temperature and levels that the deck asked for."""
    runs = read_conditions(text)
    if len(runs) != len(expected):
        raise TrimBenchError(f"log has {len(runs)} runs, the deck has {len(expected)}")
    for number, (found, wanted) in enumerate(zip(runs, expected), start=1):
        for name, value in wanted.items():
            if name not in found:
                raise TrimBenchError(f"log: run {number} does not show {name}")
            if abs(found[name] - value) > tolerance:
                raise TrimBenchError(f"log: run {number} has {name} {found[name]:g}, the deck wants {value:g}")
    return runs


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise TrimBenchError(f"log: not a number in {line!r}") from None
    if not math.isfinite(value):
        raise TrimBenchError(f"log: non-finite value in {line!r}")
    return value


# Icarus results

RESULT = re.compile(r"RESULT (\d+) ([01]) (\d+)")
TOTAL = re.compile(r"TOTAL (\d+) conversions")


def parse_result(line):
    """ID and COUNT of one answer of the testbench; DONE must be high."""
    match = RESULT.fullmatch(line.strip())
    if not match:
        raise TrimBenchError(f"Icarus log: unreadable line {line.strip()!r}")
    number, done, count = (int(field) for field in match.groups())
    if done != 1:
        raise TrimBenchError(f"Icarus log: conversion {number} never raised DONE")
    if count > FULL_SCALE:
        raise TrimBenchError(f"Icarus log: conversion {number} has COUNT {count}")
    return number, count


def read_results(text, requested):
    """COUNT of each requested conversion from the whole log, which must end in its total."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise TrimBenchError("Icarus log: empty")
    total = TOTAL.fullmatch(lines[-1])
    if not total:
        raise TrimBenchError(f"Icarus log ends without its total: {lines[-1]!r}")

    counts = {}
    for line in lines[:-1]:
        number, count = parse_result(line)
        if number in counts:
            raise TrimBenchError(f"Icarus log: conversion {number} answered twice")
        counts[number] = count

    if int(total.group(1)) != len(counts):
        raise TrimBenchError(f"Icarus log: total says {total.group(1)} conversions, lines give {len(counts)}")
    missing = sorted(set(requested) - set(counts))
    extra = sorted(set(counts) - set(requested))
    if missing or extra:
        raise TrimBenchError(f"Icarus log: conversions {missing} unanswered, {extra} never requested")
    if not counts:
        raise TrimBenchError("Icarus log: no conversion ran")
    return counts


# Trims and errors

@dataclass(frozen=True)
class Trim:
    n_a: int
    n_b: int
    gain: int
    offset: int
    field_count: int = None


@dataclass(frozen=True)
class Reading:
    input_mv: int
    window_us: int
    phase: int
    trim: Trim
    count: int

    @property
    def error_mv(self):
        return self.count - self.input_mv


def trims(counts_a, counts_b):
    """Codes of every pairing of the counts seen at the two trim points."""
    values_a, values_b = sorted(set(counts_a)), sorted(set(counts_b))
    if not values_a or not values_b:
        raise TrimBenchError("no count at a trim point")
    found = []
    for n_a, n_b in product(values_a, values_b):
        gain, offset = load_tester().codes(n_a, n_b)
        found.append(Trim(n_a, n_b, gain, offset))
    return found


def field_trims(base, counts_1v, window_us):
    """Each trim with its offset moved by a field conversion of 1.000 V, for every count seen there."""
    values = sorted(set(counts_1v))
    if not base or not values:
        raise TrimBenchError("no trim or no field count to update it from")
    found = []
    for trim, count in product(base, values):
        offset = load_tester().field_offset(count, window_us, trim.gain, trim.offset)
        found.append(replace(trim, offset=offset, field_count=count))
    return found


def worst(readings):
    """The reading farthest from its input; the first of equals."""
    readings = list(readings)
    if not readings:
        raise TrimBenchError("no reading to take the worst of")
    return max(readings, key=lambda reading: abs(reading.error_mv))


def worst_by_input(readings):
    """The worst reading at each input, in order of input."""
    groups = {}
    for reading in readings:
        groups.setdefault(reading.input_mv, []).append(reading)
    return {input_mv: worst(group) for input_mv, group in sorted(groups.items())}


def percent_of_span(error_mv, inputs_mv):
    span = max(inputs_mv) - min(inputs_mv)
    if span <= 0:
        raise TrimBenchError("inputs span no range")
    return 100.0 * abs(error_mv) / span

