import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from make_cases import trapezoid, write
from measure.counts import count_error, decode, smallest_rise
from measure.edges import EdgeError, crossings, frequency, periods, rising_edges
from measure.linearity import inl_percent
from measure.settle import final_period, settle_time
from measure.waves import WaveError, column, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# waveform files

def test_reads_clock_case():
    table = read_table(CASES / "clock_10mhz.txt")
    assert set(table) == {"time", "v(clkosc)"}
    assert table["time"][-1] == pytest.approx(2e-6)


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "missing.txt"])
def test_broken_files_fail(name):
    with pytest.raises(WaveError):
        read_table(CASES / name)


def test_missing_vector_fails():
    table = read_table(CASES / "clock_10mhz.txt")
    with pytest.raises(WaveError, match="v\\(en\\)"):
        column(table, "v(en)")


def test_time_running_backwards_fails(tmp_path):
    write_path = tmp_path / "back.txt"
    write_path.write_text("time v(a)\n0 0\n2e-9 1\n1e-9 0\n")
    with pytest.raises(WaveError, match="backwards"):
        read_table(write_path)


# edges and frequency

def test_clock_case_frequency_and_first_edge():
    table = read_table(CASES / "clock_10mhz.txt")
    edges = rising_edges(table["time"], table["v(clkosc)"])
    assert edges[0] == pytest.approx(25e-9, abs=1e-12)
    assert frequency(edges) == pytest.approx(10e6, rel=1e-6)


def test_rising_and_falling_edges_differ():
    time, clock = trapezoid(10e6, 1e-6, start=25e-9)
    rising = crossings(time, clock, 0.9, rising=True)
    falling = crossings(time, clock, 0.9, rising=False)
    assert rising[0] == pytest.approx(25e-9, abs=1e-12)
    assert falling[0] == pytest.approx(75e-9, abs=1e-12)


def test_window_limits_edges():
    time, clock = trapezoid(10e6, 2e-6, start=25e-9)
    edges = rising_edges(time, clock, start=1e-6, stop=1.5e-6)
    assert edges[0] == pytest.approx(1.025e-6, abs=1e-12)
    assert edges.size == 5


def test_frequency_needs_two_edges():
    with pytest.raises(EdgeError):
        frequency([1e-6])
    with pytest.raises(EdgeError):
        periods([])


def test_no_samples_in_window_fails():
    time, clock = trapezoid(10e6, 1e-6)
    with pytest.raises(EdgeError):
        rising_edges(time, clock, start=2e-6, stop=3e-6)


# settling

def edges_from_periods(spans, start=0.0):
    return start + np.concatenate([[0.0], np.cumsum(spans)])


def test_settle_at_known_edge():
    spans = [60e-9, 45e-9, 38e-9, 33.6e-9] + [33.3e-9] * 10
    edges = edges_from_periods(spans, start=100e-9)
    # the first period within 1% of 33.3 ns ends at the fifth edge
    expected = 60e-9 + 45e-9 + 38e-9 + 33.6e-9
    assert settle_time(edges, 100e-9, 33.3e-9) == pytest.approx(expected, rel=1e-9)


def test_settle_takes_the_last_disturbance():
    early = [40e-9] + [33.3e-9] * 6 + [34e-9] + [33.3e-9] * 6
    late = [34e-9] + [33.3e-9] * 6 + [40e-9] + [33.3e-9] * 6
    for spans in (early, late):
        edges = edges_from_periods(spans)
        assert settle_time(edges, 0.0, 33.3e-9) == pytest.approx(sum(spans[:9]), rel=1e-9)


def test_settle_fails_when_still_moving():
    edges = edges_from_periods([33e-9] * 5 + [40e-9])
    with pytest.raises(EdgeError):
        settle_time(edges, 0.0, 33e-9)


def test_final_period_is_the_mean_of_the_last():
    edges = edges_from_periods([50e-9, 30e-9, 32e-9, 34e-9])
    assert final_period(edges, 2) == pytest.approx(33e-9)
    with pytest.raises(EdgeError):
        final_period(edges, 5)


# linearity

def test_straight_line_has_no_inl():
    x = np.linspace(0.7, 1.3, 7)
    assert inl_percent(x, 3e7 * x - 1e7) == pytest.approx(0.0, abs=1e-9)


def test_centre_bump_inl():
    # a bump d at the centre of seven symmetric points leaves the slope and lifts the
    # line by d/7, so the residual is 6d/7 of a span of 6
    x = np.arange(7.0)
    y = x.copy()
    y[3] += 0.6
    assert inl_percent(x, y) == pytest.approx(6 * 0.6 / 7 / 6 * 100)


def test_inl_sign_and_scale():
    x = np.arange(7.0)
    up, down = x.copy(), x.copy()
    up[3] += 0.6
    down[3] -= 0.6
    assert inl_percent(x, up) == pytest.approx(inl_percent(x, down))
    assert inl_percent(x, 2 * up) == pytest.approx(inl_percent(x, up))


def test_inl_needs_points():
    with pytest.raises(ValueError):
        inl_percent([1, 2], [1, 2])
    with pytest.raises(ValueError):
        inl_percent([1, 2, 3], [5, 5, 5])


# counts

def test_decode_msb_first():
    assert decode([1.8] + [0.0] * 11, 1.8) == 2048
    assert decode([0.0] * 11 + [1.8], 1.8) == 1
    assert decode([0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 0.0, 0.0, 0.0, 0.0, 0.0], 1.8) == 480


def test_decode_refuses_a_middle_level():
    with pytest.raises(ValueError):
        decode([0.9] + [0.0] * 11, 1.8)


def test_count_error_is_a_magnitude():
    assert count_error(479, 30e6, 16e-6) == pytest.approx(1.0)
    assert count_error(481, 30e6, 16e-6) == pytest.approx(1.0)
    assert count_error(240, 30e6, 16e-6) == pytest.approx(240.0)


def test_smallest_rise_both_orders():
    assert smallest_rise([100, 300, 350]) == 50
    assert smallest_rise([100, 150, 350]) == 50
    assert smallest_rise([300, 200, 350]) == -100


# a whole post-processor on known clocks

def run_post(module, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_transfer_post_on_known_clocks(tmp_path):
    levels = ["0.7", "0.8", "0.9", "1.0", "1.1", "1.2", "1.3"]
    for index, level in enumerate(levels):
        megahertz = 10 + 3 * index + (0.3 if level == "1.0" else 0.0)
        time, clock = trapezoid(megahertz * 1e6, 2.5e-6, start=3e-9)
        drain = np.full(time.shape, 0.45)
        source = np.full(time.shape, 0.25)
        write(tmp_path / f"transfer_{level}",
              ["time", "v(clkosc)", "v(xvco.xvi.mirror_gate)", "v(xvco.xvi.input_source)"],
              [time, clock, drain, source])
    code, figures, errors = run_post("measure.post.transfer", tmp_path)
    assert code == 0, errors
    assert figures["f_high_mhz"] == pytest.approx(28.0, rel=1e-4)
    assert figures["f_ratio"] == pytest.approx(2.8, rel=1e-4)
    assert figures["inl_pct"] == pytest.approx(6 * 0.3 / 7 / 18 * 100, rel=1e-3)
    assert figures["input_vds_mv"] == pytest.approx(200.0)


def test_transfer_post_fails_on_a_missing_level(tmp_path):
    time, clock = trapezoid(10e6, 2.5e-6, start=3e-9)
    write(tmp_path / "transfer_0.7", ["time", "v(clkosc)"], [time, clock])
    code, figures, errors = run_post("measure.post.transfer", tmp_path)
    assert code != 0
    assert "transfer_0.8" in errors


def write_known_wake(path, prefix):
    """EN rises at 50 ns; the clock starts at 100 ns slow, then runs at 20 MHz from 400 ns."""
    first = [100e-9, 190e-9, 270e-9, 340e-9, 400e-9]
    edges = first + list(400e-9 + 50e-9 * np.arange(1, 23))
    time, clock = [0.0, 50e-9, 51e-9], [0.0, 0.0, 0.0]
    for edge in edges:
        time += [edge - 0.1e-9, edge + 0.1e-9, edge + 19.9e-9, edge + 20.1e-9]
        clock += [0.0, 1.8, 1.8, 0.0]
    time.append(1.6e-6)  # after the last edge at 1.5 us
    clock.append(0.0)
    time = np.array(time)
    enable = np.where(time > 50.5e-9, 1.8, 0.0)
    supply = np.full(time.shape, 1.8)
    s1 = np.where(time < 60e-9, 1.85, 1.0)
    low = np.full(time.shape, 1.0)
    nodes = [f"v({prefix}{node})" for node in ("s1", "s2", "d1", "d2")]
    write(path, ["time", "v(clkosc)", "v(en)", "v(vdda)", *nodes],
          [time, np.array(clock), enable, supply, s1, low, low, low])


@pytest.mark.parametrize("module, table, prefix, period_name, period", [
    ("measure.post.startup", "startup.txt", "xvco.", "final_period_ns", 50.0),
    ("measure.post.core", "core.txt", "", "f_mhz", 20.0),
])
def test_wake_posts_on_a_known_wake(tmp_path, module, table, prefix, period_name, period):
    write_known_wake(tmp_path / table, prefix)
    code, figures, errors = run_post(module, tmp_path)
    assert code == 0, errors
    # the first period inside the band ends at 450 ns
    assert figures["settle_ns"] == pytest.approx(450 - 50.5, abs=0.2)
    assert figures[period_name] == pytest.approx(period, rel=1e-6)
    assert figures["wake_overshoot_mv"] == pytest.approx(50.0, rel=1e-6)


def test_core_post_fails_on_the_startup_names(tmp_path):
    write_known_wake(tmp_path / "core.txt", "xvco.")
    code, _, errors = run_post("measure.post.core", tmp_path)
    assert code != 0
    assert "v(s1)" in errors


@pytest.mark.parametrize("high_node", ["v(xvco.s1)", "v(xvco.d2)"])
def test_startup_overshoot_takes_the_highest_node(tmp_path, high_node):
    edge_time, edge_clock = trapezoid(20e6, 1.6e-6, start=100e-9)
    time = np.union1d(edge_time, np.linspace(0.0, 1.6e-6, 1601))
    clock = np.interp(time, edge_time, edge_clock)
    enable = np.where(time > 50e-9, 1.8, 0.0)
    supply = np.full(time.shape, 1.8)
    nodes = {name: np.full(time.shape, 1.0)
             for name in ["v(xvco.s1)", "v(xvco.s2)", "v(xvco.d1)", "v(xvco.d2)"]}
    nodes[high_node] = np.where((time > 60e-9) & (time < 70e-9), 1.88, 1.0)
    nodes["v(xvco.s2)"] = np.full(time.shape, 1.83)
    write(tmp_path / "startup.txt", ["time", "v(clkosc)", "v(en)", "v(vdda)", *nodes],
          [time, clock, enable, supply, *nodes.values()])
    code, figures, errors = run_post("measure.post.startup", tmp_path)
    assert code == 0, errors
    assert figures["wake_overshoot_mv"] == pytest.approx(80.0, rel=1e-6)


@pytest.mark.parametrize("low, high", [(18.0, 18.5), (18.5, 18.0)])
def test_supply_shift_both_orders(tmp_path, low, high):
    for supply, megahertz in (("1.62", low), ("1.80", 18.2), ("1.98", high)):
        time, clock = trapezoid(megahertz * 1e6, 2.0e-6, start=3e-9)
        write(tmp_path / f"supply_{supply}", ["time", "v(clkosc)"], [time, clock])
    code, figures, errors = run_post("measure.post.supply", tmp_path)
    assert code == 0, errors
    assert figures["shift_pct"] == pytest.approx(0.5 / 18.2 * 100, rel=1e-4)


def test_supply_post_fails_without_edges(tmp_path):
    for supply in ("1.62", "1.80", "1.98"):
        time = np.linspace(0, 2e-6, 50)
        write(tmp_path / f"supply_{supply}", ["time", "v(clkosc)"], [time, np.zeros(time.shape)])
    code, figures, errors = run_post("measure.post.supply", tmp_path)
    assert code != 0
    assert "edge" in errors
