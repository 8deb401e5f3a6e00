import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from make_cases import write
from measure.post import ptat_mismatch
from measure.ptat import NotSettled, check_log, level_settle, wakes

ROOT = Path(__file__).resolve().parents[1]
STEP = 1e-9
HIGH = 1.8

# EN as in the deck: high from 0.1 to 6.1 us, low for 50 ns, high again until 12.15 us
WAKE = 100e-9
FALL = 6.1e-6
RISE = 6.15e-6
STOP = 12.15e-6


def exponential(time, start, level, tau):
    """A level reached from 0 V with one time constant from start on."""
    return np.where(time < start, 0.0, level * (1.0 - np.exp(-(time - start) / tau)))


def enable(time):
    high = ((time >= WAKE) & (time < FALL)) | (time >= RISE)
    return np.where(high, HIGH, 0.0)


def run_folder(tmp_path, vg, log="Note: Dynamic gmin stepping completed\n", current=7.2e-6):
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    supply = np.where(enable(time) > 0, -current, -0.05e-9)
    columns = [time, vg(time), vg(time), enable(time), supply]
    write(tmp_path / "ptat_startup.txt", ["time", "v(vg)", "v(vptat)", "v(en)", "i(vptat_supply)"], columns)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return tmp_path


def run_post(folder, module):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", f"measure.post.{module}"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return result, figures


def two_wakes(first_tau, second_tau, level=0.95, second_level=None):
    second_level = level if second_level is None else second_level

    def vg(time):
        first = np.where(time < FALL, exponential(time, WAKE, level, first_tau), 0.0)
        second = exponential(time, RISE, second_level, second_tau)
        return np.where(time < RISE, first, second)
    return vg


def test_exponential_settles_at_its_known_time():
    time = np.arange(0.0, 6e-6 + STEP / 2, STEP)
    value = exponential(time, 1e-6, 0.95, 300e-9)
    settle, final = level_settle(time, value, 1e-6, 6e-6, 1e-3, 200e-9)
    assert settle == pytest.approx(300e-9 * np.log(0.95 / 1e-3), rel=0.01)
    assert final == pytest.approx(0.95, abs=1e-5)


def test_a_late_excursion_counts():
    time = np.arange(0.0, 6e-6 + STEP / 2, STEP)
    value = exponential(time, 1e-6, 0.95, 100e-9) + 0.01 * ((time > 3e-6) & (time < 3.5e-6))
    settle, _ = level_settle(time, value, 1e-6, 6e-6, 1e-3, 200e-9)
    assert settle == pytest.approx(2.5e-6, abs=2e-9)


def test_a_level_still_moving_has_not_settled():
    time = np.arange(0.0, 6e-6 + STEP / 2, STEP)
    with pytest.raises(NotSettled, match="still moving"):
        level_settle(time, exponential(time, 1e-6, 0.95, 2e-6), 1e-6, 6e-6, 1e-3, 200e-9)


def test_a_span_outside_the_run_fails():
    time = np.arange(0.0, 6e-6 + STEP / 2, STEP)
    with pytest.raises(ValueError, match="no span"):
        level_settle(time, time, 7e-6, 8e-6, 1e-3, 200e-9)


def test_wakes_need_rise_fall_rise():
    time = np.arange(0.0, STOP, STEP)
    spans = wakes(time, enable(time), 0.9)
    assert spans[0][0] == pytest.approx(WAKE, abs=STEP)
    assert spans[0][1] == pytest.approx(FALL, abs=STEP)
    assert spans[1][0] == pytest.approx(RISE, abs=STEP)
    with pytest.raises(ValueError, match="rose 3"):
        wakes(time, enable(time) + np.where((time > 3e-6) & (time < 3.1e-6), -HIGH, 0.0), 0.9)


@pytest.mark.parametrize("first_tau, second_tau", [(300e-9, 500e-9), (500e-9, 300e-9)])
def test_startup_gives_the_worse_wake(tmp_path, first_tau, second_tau):
    result, figures = run_post(run_folder(tmp_path, two_wakes(first_tau, second_tau)), "ptat_startup")
    assert result.returncode == 0, result.stderr
    assert figures["vptat_settle_ns"][0] == pytest.approx(500 * np.log(0.95 / 1e-3), rel=0.01)
    assert figures["vptat_v"][0] == pytest.approx(0.95, abs=1e-4)
    assert figures["ptat_current_ua"][0] == pytest.approx(7.2, rel=1e-6)
    assert figures["ptat_powerdown_na"][0] == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("case, vg", [
    ("stuck at zero", two_wakes(300e-9, 300e-9, second_level=0.0)),
    ("still rising", two_wakes(300e-9, 4e-6)),
    ("another level", two_wakes(300e-9, 300e-9, second_level=0.96)),
])
def test_a_wake_that_does_not_settle_reads_its_length(tmp_path, case, vg):
    result, figures = run_post(run_folder(tmp_path, vg), "ptat_startup")
    assert result.returncode == 0, result.stderr
    assert figures["vptat_settle_ns"][0] == pytest.approx((STOP - RISE) * 1e9, rel=1e-3)


@pytest.mark.parametrize("log, message", [
    ("Note: Transient op started\nNote: Transient op finished successfully\n", "failed operating point"),
    (None, "no ngspice log"),
])
def test_startup_refuses_a_bad_log(tmp_path, log, message):
    result, _ = run_post(run_folder(tmp_path, two_wakes(300e-9, 300e-9), log=log), "ptat_startup")
    assert result.returncode == 1
    assert message in result.stderr


def test_startup_refuses_a_missing_table(tmp_path):
    (tmp_path / "run.log").write_text("")
    result, _ = run_post(tmp_path, "ptat_startup")
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr


def levels_file(path, cold, room, hot, low=0.9520, high=0.9530):
    path.write_text("* ptat operating points\n"
                    f"supply 1.62 {low}\nsupply 1.98 {high}\n"
                    f"vptat -20 {cold}\nvptat 27 {room}\nvptat 85 {hot}\n")
    return path


def test_temperature_error_of_a_straight_line_is_zero(tmp_path):
    slope = ptat_mismatch.SLOPE_V_PER_K
    levels = ptat_mismatch.read_levels(levels_file(tmp_path / "levels.txt", 0.95 - 47 * slope, 0.95,
                                                   0.95 + 58 * slope))
    assert ptat_mismatch.temperature_error(levels) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("cold_kelvin, hot_kelvin, worst", [(1.0, -2.0, 2.0), (-2.0, 1.0, 2.0), (-0.5, -0.2, 0.5)])
def test_temperature_error_is_the_worse_end(tmp_path, cold_kelvin, hot_kelvin, worst):
    slope = ptat_mismatch.SLOPE_V_PER_K
    levels = ptat_mismatch.read_levels(levels_file(tmp_path / "levels.txt", 0.95 + (-47 + cold_kelvin) * slope,
                                                   0.95, 0.95 + (58 + hot_kelvin) * slope))
    assert ptat_mismatch.temperature_error(levels) == pytest.approx(worst, rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.9520, 0.9535), (0.9535, 0.9520)])
def test_supply_shift_is_a_magnitude(tmp_path, low, high):
    levels = ptat_mismatch.read_levels(levels_file(tmp_path / "levels.txt", 0.81, 0.95, 1.12, low, high))
    assert ptat_mismatch.supply_shift(levels) == pytest.approx(1.5e-3, rel=1e-6)


def test_mismatch_post_prints_each_temperature(tmp_path):
    levels_file(tmp_path / "ptat_mismatch.txt", 0.81, 0.95, 1.12)
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    result, figures = run_post(tmp_path, "ptat_mismatch")
    assert result.returncode == 0, result.stderr
    assert figures["vptat_v"] == [0.81, 0.95, 1.12]
    assert figures["ptat_supply_mv"][0] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    ("supply 1.62 0.95\nsupply 1.98 0.95\nvptat -20 0.81\nvptat 27 0.95\n", "no level for vptat 85"),
    ("supply 1.62 0.95\nsupply 1.98 0.95\nvptat -20 0.81\nvptat 27 zero\nvptat 85 1.1\n", "not 'kind point level'"),
])
def test_mismatch_post_refuses_a_broken_file(tmp_path, text, message):
    (tmp_path / "ptat_mismatch.txt").write_text(text)
    (tmp_path / "run.log").write_text("")
    result, _ = run_post(tmp_path, "ptat_mismatch")
    assert result.returncode == 1
    assert message in result.stderr


def test_log_with_an_aborted_op_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: no convergence in op\nop simulation(s) aborted\n")
    with pytest.raises(ValueError, match="failed operating point"):
        check_log(log)
