from pathlib import Path

import numpy as np
import pytest

from make_cases import trapezoid
from measure.trim import (
    Reading, Trim, TrimBenchError, check_conditions, field_trims, load_tester, parse_result,
    percent_of_span, read_conditions, read_results, settled_frequency, table_frequency, table_mean, trims,
    worst, worst_by_input)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
INPUTS_MV = (700, 800, 900, 1000, 1100, 1200, 1300)


def clock_from_edges(rising, stop, high=1.8):
    """A square wave with sharp edges, rising at the given times and falling half way to the next."""
    times, values = [0.0], [0.0]
    for start, end in zip(rising[:-1], rising[1:]):
        middle = 0.5 * (start + end)
        times += [start - 1e-12, start, middle - 1e-12, middle]
        values += [0.0, high, high, 0.0]
    times.append(stop)
    values.append(0.0)
    return np.array(times), np.array(values)


# frequency

def test_settled_clock_gives_its_frequency():
    time, clock = trapezoid(12.5e6, 1.2e-6, start=30e-9)
    assert settled_frequency(time, clock, 0.4e-6, 1.2e-6) == pytest.approx(12.5e6, rel=1e-6)


def test_table_gives_its_frequency():
    assert table_frequency(CASES / "clock_10mhz.txt", 0.4e-6, 2e-6) == pytest.approx(10e6, rel=1e-6)


def test_clock_still_settling_fails():
    # the period falls by 0.2% a period
    period = 100e-9 * (1 - 0.002 * np.arange(12))
    edges = 30e-9 + np.concatenate([[0.0], np.cumsum(period)])
    time, clock = clock_from_edges(edges, 1.3e-6)
    with pytest.raises(TrimBenchError, match="not settled"):
        settled_frequency(time, clock, 0.4e-6, 1.2e-6)


def test_too_few_periods_fail():
    time, clock = trapezoid(3e6, 1.2e-6, start=30e-9)
    with pytest.raises(TrimBenchError, match="period"):
        settled_frequency(time, clock, 0.4e-6, 1.2e-6)


@pytest.mark.parametrize("name", ["trim_clock_wrong_vector.txt", "trim_clock_garbled.txt", "trim_missing.txt"])
def test_broken_tables_fail(name):
    with pytest.raises(ValueError):
        table_frequency(CASES / name, 0.4e-6, 1.2e-6)


def write_node(path, time, value):
    lines = ["time v(xvco.vptat)"] + [f"{t:.12e} {v:.12e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


def test_mean_of_a_node_over_its_window(tmp_path):
    # 0 V until 0.35 us, then a ramp reaching 0.9 V at 0.4 us and 1.0 V at 1.2 us: the mean from 0.4 to
    # 1.2 us is 0.95 V
    time = np.linspace(0, 1.2e-6, 1201)
    value = np.where(time < 0.35e-6, 0.0, 0.9 + 0.1 * (time - 0.4e-6) / 0.8e-6)
    write_node(tmp_path / "ptat", time, value)
    assert table_mean(tmp_path / "ptat", "v(xvco.vptat)", 0.4e-6, 1.2e-6) == pytest.approx(0.95, abs=1e-4)
    assert table_mean(tmp_path / "ptat", "v(xvco.vptat)", 0.0, 0.3e-6) == pytest.approx(0.0, abs=1e-3)


def test_mean_of_a_missing_node_or_window_fails(tmp_path):
    time = np.linspace(0, 1.2e-6, 13)
    write_node(tmp_path / "ptat", time, np.full(time.shape, 0.95))
    with pytest.raises(ValueError):
        table_mean(tmp_path / "ptat", "v(clkosc)", 0.4e-6, 1.2e-6)
    with pytest.raises(TrimBenchError, match="covers|fewer"):
        table_mean(tmp_path / "ptat", "v(xvco.vptat)", 1.1e-6, 2.4e-6)
    with pytest.raises(ValueError):
        table_mean(CASES / "trim_clock_garbled.txt", "v(clkosc)", 0.4e-6, 1.2e-6)


# conditions in the ngspice log

TESTER_RUNS = [
    {"temp": 27.0, "vdda": 1.8, "vddd": 1.8, "vin": 0.7, "vforce": 0.78, "vtm": 1.8},
    {"temp": 27.0, "vdda": 1.8, "vddd": 1.8, "vin": 0.7, "vforce": 1.23, "vtm": 1.8},
]


def test_log_shows_the_tester_conditions():
    runs = check_conditions((CASES / "trim_ngspice.log").read_text(), TESTER_RUNS)
    assert [run["vforce"] for run in runs] == [0.78, 1.23]


def test_log_at_the_corner_temperature_fails():
    wanted = [dict(run, temp=-20.0) for run in TESTER_RUNS]
    with pytest.raises(TrimBenchError, match="temp"):
        check_conditions((CASES / "trim_ngspice.log").read_text(), wanted)


def test_log_with_swapped_levels_fails():
    wanted = list(reversed(TESTER_RUNS))
    with pytest.raises(TrimBenchError, match="vforce"):
        check_conditions((CASES / "trim_ngspice.log").read_text(), wanted)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("@vdda[dc] = 1.8000000000e+00\n", "", 1),
    lambda text: text.replace("Doing analysis at TEMP = 27.000000", "", 1),
    lambda text: text.replace("@vtm[dc] = 1.8000000000e+00", "@vtm[dc] = 1.8x", 1),
    lambda text: "",
])
def test_cut_or_garbled_log_fails(edit):
    with pytest.raises(TrimBenchError):
        check_conditions(edit((CASES / "trim_ngspice.log").read_text()), TESTER_RUNS)


def test_source_before_any_run_fails():
    with pytest.raises(TrimBenchError):
        read_conditions("@vdda[dc] = 1.8\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")


# Icarus results

def test_icarus_log_gives_its_counts():
    counts = read_results((CASES / "trim_icarus.log").read_text(), [1, 2, 3, 4])
    assert counts == {1: 677, 2: 678, 3: 1480, 4: 1481}


@pytest.mark.parametrize("name", ["trim_icarus_cut.log", "trim_icarus_garbled.log", "trim_icarus_no_done.log",
                                  "trim_missing.log"])
def test_broken_icarus_logs_fail(name):
    path = CASES / name
    with pytest.raises((TrimBenchError, OSError)):
        read_results(path.read_text(), [1, 2, 3, 4])


@pytest.mark.parametrize("text", [
    "",
    "TOTAL 0 conversions",
    "RESULT 1 1 677\nTOTAL 2 conversions",
    "RESULT 1 1 677\nRESULT 1 1 678\nTOTAL 2 conversions",
    "RESULT 1 1 677\nTOTAL 1 conversions\nRESULT 2 1 678",
    "RESULT 1 1 4096\nTOTAL 1 conversions",
    "RESULT 1 1 x\nTOTAL 1 conversions",
])
def test_inconsistent_icarus_logs_fail(text):
    with pytest.raises(TrimBenchError):
        read_results(text, [1])


def test_unrequested_or_unanswered_conversions_fail():
    text = (CASES / "trim_icarus.log").read_text()
    with pytest.raises(TrimBenchError, match="unanswered"):
        read_results(text, [1, 2, 3, 4, 5])
    with pytest.raises(TrimBenchError, match="never requested"):
        read_results(text, [1, 2, 3])


def test_one_answer():
    assert parse_result("RESULT 12 1 1059\n") == (12, 1059)
    with pytest.raises(TrimBenchError, match="DONE"):
        parse_result("RESULT 12 0 1059")


# trims and errors

def linear_part(millivolts):
    """A part with no bow: 1.6 counts a millivolt above 310 mV, over 64 us."""
    return round(1.6 * (millivolts - 310))


def test_trims_pair_every_count_with_the_points_kept_apart():
    found = trims([678, 677, 678], [1481, 1480])
    assert [(trim.n_a, trim.n_b) for trim in found] == [(677, 1480), (677, 1481), (678, 1480), (678, 1481)]
    for trim in found:
        assert (trim.gain, trim.offset) == load_tester().codes(trim.n_a, trim.n_b)


def test_swapped_trim_points_are_refused():
    with pytest.raises(ValueError):
        trims([1480], [677])


def test_linear_part_reads_its_inputs():
    arithmetic = load_tester()
    (trim,) = trims([linear_part(arithmetic.V_A_MV)], [linear_part(arithmetic.V_B_MV)])
    # 1.6 counts a millivolt is 2^16 / 1.6 = 40960 in the gain code, within one count's rounding
    assert trim.gain == pytest.approx(40960, abs=60)
    readings = [Reading(vin, 64, 0, trim, arithmetic.reading(linear_part(vin), 64, trim.gain, trim.offset))
                for vin in INPUTS_MV]
    assert abs(worst(readings).error_mv) <= 1


def test_field_update_moves_only_the_offset():
    base = Trim(677, 1480, 36726, 401)
    found = field_trims([base], [1059, 1060, 1059], 64)
    assert [trim.field_count for trim in found] == [1059, 1060]
    for trim in found:
        assert (trim.n_a, trim.n_b, trim.gain) == (677, 1480, 36726)
        assert trim.offset == load_tester().field_offset(trim.field_count, 64, 36726, 401)


def test_error_is_count_less_input():
    trim = Trim(677, 1480, 36726, 401)
    assert Reading(1000, 64, 0, trim, 1007).error_mv == 7
    assert Reading(1000, 64, 0, trim, 993).error_mv == -7


def test_percent_of_span():
    assert percent_of_span(18, INPUTS_MV) == pytest.approx(3.0)
    assert percent_of_span(-9, INPUTS_MV) == pytest.approx(1.5)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_the_largest_magnitude_in_either_order(reverse):
    trim = Trim(677, 1480, 36726, 401)
    counts = {700: 705, 1000: 991, 1300: 1307}
    readings = [Reading(vin, 64, 0, trim, count) for vin, count in counts.items()]
    if reverse:
        readings.reverse()
    assert worst(readings).error_mv == -9
    assert worst(readings).input_mv == 1000


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_by_input_keeps_each_input_apart(reverse):
    trim = Trim(677, 1480, 36726, 401)
    readings = [Reading(700, 64, phase, trim, count) for phase, count in enumerate([702, 695, 704])]
    readings += [Reading(1300, 64, phase, trim, count) for phase, count in enumerate([1301, 1299, 1303])]
    if reverse:
        readings.reverse()
    found = worst_by_input(readings)
    assert list(found) == [700, 1300]
    assert found[700].error_mv == -5
    assert found[1300].error_mv == 3


def test_nothing_to_take_the_worst_of_fails():
    with pytest.raises(TrimBenchError):
        worst([])
    with pytest.raises(TrimBenchError):
        trims([], [1480])
    with pytest.raises(TrimBenchError):
        field_trims([Trim(677, 1480, 36726, 401)], [], 64)
