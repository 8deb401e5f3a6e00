import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from make_cases import trapezoid, write

ROOT = Path(__file__).resolve().parents[1]
HIGH = 1.8
REFCLK = 4e6
FIRST_EDGE = 100.5e-9
FIRST_BOUNDARY = 6
WINDOW_CYCLES = 64
BITS = [f"v(count{bit})" for bit in range(11, -1, -1)]

# 529.5 periods in two windows, phased so that 530 rising and 529 falling edges fall between
# boundaries 1 and 3, each at least 14 ns from a boundary
CLOCK = 16.546875e6
CLOCK_START = 29e-9
CYCLES = 530


def edge(index):
    return FIRST_EDGE + index / REFCLK


def boundary(number):
    return edge(FIRST_BOUNDARY + number * WINDOW_CYCLES)


def steps(changes, stop, initial=0.0, ramp=0.2e-9):
    """A waveform that moves to each (time, value) before stop with a short ramp."""
    times, values = [0.0], [initial]
    for at, value in changes:
        if at + ramp >= stop:
            continue
        times += [at, at + ramp]
        values += [values[-1], value]
    times.append(stop)
    values.append(values[-1])
    return np.array(times), np.array(values)


def scene(counts=(264, 265, 266), delays=(5, 5, 5), stop_cycles=8, skip=()):
    """Signals of a run whose COUNT is written delays[k] REFCLK cycles after boundary k + 1."""
    stop = boundary(3) + stop_cycles / REFCLK
    logic = 0.6e-9
    writes = [boundary(number + 1) + delay / REFCLK + logic for number, delay in enumerate(delays)]

    signals = {
        "v(refclk)": trapezoid(REFCLK, stop, rise=1e-9, high=HIGH, start=FIRST_EDGE),
        "v(xdut.clkosc)": trapezoid(CLOCK, stop, high=HIGH, start=CLOCK_START),
        "v(xdut.window)": steps([(boundary(0) + logic, HIGH)], stop),
        "v(done)": steps([(writes[0], HIGH)], stop),
        "v(vddd)": steps([], stop, initial=HIGH),
    }
    sequence = [(at, number + 1) for number, at in enumerate(writes) if number not in skip]
    signals["v(seq1)"] = steps([(at, HIGH * ((value >> 1) & 1)) for at, value in sequence], stop)
    signals["v(seq0)"] = steps([(at, HIGH * (value & 1)) for at, value in sequence], stop)
    for position, name in enumerate(BITS):
        shift = 11 - position
        signals[name] = steps([(at, HIGH * ((count >> shift) & 1)) for at, count in zip(writes, counts)], stop)
    return signals


def save(folder, signals):
    grid = np.unique(np.concatenate([times for times, _ in signals.values()]))
    names = list(signals)
    columns = [grid] + [np.interp(grid, *signals[name]) for name in names]
    write(folder / "continuous.txt", ["time"] + names, columns)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "measure.post.continuous"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def edges_between(start, stop, offset=0.0):
    first = np.ceil((start - CLOCK_START) * CLOCK - offset)
    last = np.floor((stop - CLOCK_START) * CLOCK - offset)
    return int(last - first + 1)


# known answers

def test_scene_tells_rising_from_falling_edges():
    assert edges_between(boundary(1), boundary(3)) == CYCLES
    assert edges_between(boundary(1), boundary(3), offset=0.5) == CYCLES - 1


def test_counts_and_cycles(tmp_path):
    save(tmp_path, scene(counts=(264, 266, 263)))
    code, figures, errors = run_post(tmp_path)
    assert code == 0, errors
    assert figures["count_1"] == 264
    assert figures["count_2"] == 266
    assert figures["count_3"] == 263
    assert figures["cycles_2_3"] == CYCLES
    assert figures["sum_error_counts"] == 1
    assert figures["seq_steps"] == 3
    assert figures["f_osc_mhz"] == pytest.approx(CYCLES / 32.0, rel=1e-9)


@pytest.mark.parametrize("counts, error", [
    ((264, 264, 266), 0),
    ((264, 266, 264), 0),
    ((264, 266, 266), 2),
    ((264, 264, 264), 2),
])
def test_sum_error_in_both_directions(tmp_path, counts, error):
    save(tmp_path, scene(counts=counts))
    code, figures, errors = run_post(tmp_path)
    assert code == 0, errors
    assert figures["sum_error_counts"] == error


def test_counts_past_one_byte(tmp_path):
    save(tmp_path, scene(counts=(1023, 1024, 4095)))
    code, figures, errors = run_post(tmp_path)
    assert code == 0, errors
    assert (figures["count_2"], figures["count_3"]) == (1024, 4095)


@pytest.mark.parametrize("delays, worst", [((4, 5, 4), 5), ((5, 4, 4), 5), ((4, 4, 6), 6)])
def test_write_delay_is_the_latest(tmp_path, delays, worst):
    save(tmp_path, scene(delays=delays))
    code, figures, errors = run_post(tmp_path)
    assert code == 0, errors
    assert figures["write_delay_ns"] == pytest.approx(worst * 250, abs=1e-3)


def test_boundaries_follow_the_refclk_edges(tmp_path):
    # a REFCLK 0.1% fast brings boundary 3 32 ns nearer to boundary 1, one cycle fewer
    fast = REFCLK * 1.001
    signals = scene()
    stop = signals["v(refclk)"][0][-1]
    signals["v(refclk)"] = trapezoid(fast, stop, rise=1e-9, high=HIGH, start=FIRST_EDGE)
    signals["v(xdut.window)"] = steps([(FIRST_EDGE + FIRST_BOUNDARY / fast + 0.6e-9, HIGH)], stop)
    save(tmp_path, signals)
    code, figures, errors = run_post(tmp_path)
    assert code == 0, errors
    assert figures["cycles_2_3"] == CYCLES - 1


# broken runs

def rewrite(signal, start, stop, change, ramp=0.2e-9):
    """The signal with change applied to its values from start to stop."""
    times, values = signal
    marks = np.array([start, start + ramp, stop, stop + ramp])
    grid = np.union1d(times, marks[marks < times[-1]])
    level = np.interp(grid, times, values)
    inside = (grid >= start + ramp) & (grid <= stop)
    level[inside] = change(level[inside])
    return grid, level


def garble_bit(signals):
    signals["v(count3)"] = rewrite(signals["v(count3)"], boundary(2) + 2e-6, np.inf,
                                   lambda values: np.full_like(values, 0.9))


def drop_clock_edge(signals):
    signals["v(xdut.clkosc)"] = rewrite(signals["v(xdut.clkosc)"], boundary(2) - 40e-9, boundary(2) + 40e-9,
                                        np.zeros_like)


def change_held_count(signals):
    signals["v(count0)"] = rewrite(signals["v(count0)"], boundary(3) - 2e-6, np.inf,
                                   lambda values: HIGH - values)


@pytest.mark.parametrize("case, change, message", [
    ("no step after boundary 3", dict(skip=(2,)), "boundary 3"),
    ("run ends before the third COUNT", dict(stop_cycles=3), "boundary 3"),
    ("fewer than three boundaries", dict(stop_cycles=-10), "boundaries after the first"),
    ("SEQ skips a value", dict(skip=(1,)), "SEQ went from 1 to 3"),
])
def test_broken_runs_fail(tmp_path, case, change, message):
    save(tmp_path, scene(**change))
    code, figures, errors = run_post(tmp_path)
    assert code != 0, case
    assert figures == {}
    assert message in errors


@pytest.mark.parametrize("change, message", [
    (garble_bit, "neither level"),
    (drop_clock_edge, "CLKOSC"),
    (change_held_count, "took 2 values"),
])
def test_garbled_signals_fail(tmp_path, change, message):
    signals = scene()
    change(signals)
    save(tmp_path, signals)
    code, figures, errors = run_post(tmp_path)
    assert code != 0
    assert figures == {}
    assert message in errors


def test_window_that_never_rises_fails(tmp_path):
    signals = scene()
    times, _ = signals["v(xdut.window)"]
    signals["v(xdut.window)"] = (times, np.zeros_like(times))
    save(tmp_path, signals)
    code, figures, errors = run_post(tmp_path)
    assert code != 0
    assert "WINDOW rose 0 times" in errors


def test_window_far_from_a_refclk_edge_fails(tmp_path):
    signals = scene()
    stop = signals["v(vddd)"][0][-1]
    signals["v(xdut.window)"] = steps([(boundary(0) + 60e-9, HIGH)], stop)
    save(tmp_path, signals)
    code, _, errors = run_post(tmp_path)
    assert code != 0
    assert "not just after a REFCLK edge" in errors


def test_missing_vector_fails(tmp_path):
    signals = scene()
    del signals["v(seq0)"]
    save(tmp_path, signals)
    code, figures, errors = run_post(tmp_path)
    assert code != 0
    assert figures == {}
    assert "v(seq0)" in errors


def test_missing_table_fails(tmp_path):
    code, figures, errors = run_post(tmp_path)
    assert code != 0
    assert figures == {}
    assert "no such waveform file" in errors
