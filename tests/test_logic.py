import importlib.util
import math
import re
from pathlib import Path

import pytest

from measure.logic import LogicLogError, check_frequencies, read_bench_log, read_reset_log

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def runner():
    spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# bench log

def test_bench_log_of_known_outcome():
    result = read_bench_log((CASES / "logic_bench.log").read_text())
    assert result.failures == 2
    assert [name for name, _ in result.misses] == ["window_16us_1v0", "wsel_change_stalled_clock"]
    assert result.misses[0][1] == "COUNT 22, predicted 278.40"
    assert len(result.passed) == 3


@pytest.mark.parametrize("order", [("PASS", "FAIL"), ("FAIL", "PASS")])
def test_bench_failures_in_either_order(order):
    lines = [f"{verdict} case_{number}: COUNT {number}" for number, verdict in enumerate(order)]
    result = read_bench_log("\n".join(lines + ["TOTAL 2 cases, 1 failed"]))
    assert result.failures == 1
    assert result.misses[0][0] == f"case_{order.index('FAIL')}"


@pytest.mark.parametrize("name", ["logic_bench_cut.log", "logic_bench_garbled.log"])
def test_broken_bench_logs_fail(name):
    with pytest.raises(LogicLogError):
        read_bench_log((CASES / name).read_text())


@pytest.mark.parametrize("text", [
    "",
    "TOTAL 0 cases, 0 failed",
    "PASS a: ok\nTOTAL 2 cases, 0 failed",
    "PASS a: ok\nFAIL b: COUNT 1\nTOTAL 2 cases, 0 failed",
    "PASS a: ok\nPASS a: ok\nTOTAL 2 cases, 0 failed",
    "PASS a: ok\nTOTAL 1 cases, 0 failed\nPASS b: ok",
    "FATAL: conv_ctrl_tb.sv:1: watchdog\nTOTAL 1 cases, 0 failed",
])
def test_inconsistent_bench_logs_fail(text):
    with pytest.raises(LogicLogError):
        read_bench_log(text)


# reset log

def test_reset_log_of_known_outcome():
    result = read_reset_log((CASES / "logic_reset.log").read_text())
    assert result.unknowns == 15
    assert [bits for _, bits in result.checks] == [0, 12, 0, 3]


@pytest.mark.parametrize("bits", [(3, 0), (0, 3)])
def test_reset_unknowns_in_either_order(bits):
    lines = [f"CHECK step_{number} at {10 * number}.0 ns: {count} unknown bits" for number, count in enumerate(bits)]
    assert read_reset_log("\n".join(lines + ["TOTAL 2 checks, 3 unknown bits"])).unknowns == 3


@pytest.mark.parametrize("text", [
    (CASES / "logic_reset_cut.log").read_text(),
    "CHECK a at 10.0 ns: x unknown bits\nTOTAL 1 checks, 0 unknown bits",
    "CHECK a at 10.0 ns: 2 unknown bits\nTOTAL 1 checks, 1 unknown bits",
    "TOTAL 0 checks, 0 unknown bits",
    "",
])
def test_broken_reset_logs_fail(text):
    with pytest.raises(LogicLogError):
        read_reset_log(text)


# model frequencies

def test_frequencies_pass_through():
    assert check_frequencies([8.5e6, 16.6e6, 25.2e6], 3) == [8.5e6, 16.6e6, 25.2e6]


@pytest.mark.parametrize("frequencies", [
    [8.5e6, 16.6e6],
    [8.5, 16.6, 25.2],
    [8.5e6, math.nan, 25.2e6],
    [8.5e6, 16.6e6, 252e6],
])
def test_bad_frequencies_fail(frequencies):
    with pytest.raises(ValueError):
        check_frequencies(frequencies, 3)


# the benches themselves, at the transistor frequencies of the 16 us counts at tt

TSEL_CASES = {"tsel_raw_16us_1v0", "tsel_test_mode_raw_32us", "tsel_test_mode_cont_ignored",
              "tsel_raised_mid_window", "tsel_lowered_after_done", "tsel_change_with_en_low",
              "tsel_raised_in_wake_wait", "tsel_wake_wait_from_en", "tsel_wake_wait_from_restart",
              "cont_tsel_16us_1v0", "cont_tsel_raised_mid_window"}

FREQUENCIES = ["+f_low_hz=8.5e6", "+f_mid_hz=16.6e6", "+f_high_hz=25.2e6"]


def test_benches_run_clean(tmp_path):
    run = runner()
    bench = run.compile_bench("conv_ctrl_tb", tmp_path)
    reset = run.compile_bench("conv_ctrl_reset_tb", tmp_path)
    cases = read_bench_log(run.simulate(bench, FREQUENCIES))
    assert cases.misses == []
    assert {"saturation_64us_70mhz", "dead_oscillator", "wsel_change_stalled_clock"} <= set(cases.passed)
    assert {"cont_sum_16us_1v0", "cont_over_range_64us", "cont_host_polls_too_slowly",
            "cont_oscillator_stops_mid_window", "cont_change_in_test_mode"} <= set(cases.passed)
    assert TSEL_CASES <= set(cases.passed)
    checks = read_reset_log(run.simulate(reset))
    assert checks.unknowns == 0
    assert {"power_down_tsel_in_wake", "power_down_tsel_after_done_clocks_stopped"} <= {name for name, _ in checks.checks}


# The bench reads TSEL_WAKE_CYCLES from the RTL, whose value follows the
# ptat's settle time. A longer wait, past the 32-cycle ready timeout, must
# still pass as the bench stands.
def test_bench_follows_a_longer_wake_wait(tmp_path, monkeypatch):
    run = runner()
    source, found = re.subn(r"localparam int TSEL_WAKE_CYCLES = (\d+);",
                            lambda match: f"localparam int TSEL_WAKE_CYCLES = {min(508, max(40, int(match[1]) + 24))};",
                            run.RTL.read_text())
    assert found == 1
    rtl = tmp_path / "conv_ctrl.sv"
    rtl.write_text(source)
    monkeypatch.setattr(run, "RTL", rtl)
    cases = read_bench_log(run.simulate(run.compile_bench("conv_ctrl_tb", tmp_path), FREQUENCIES))
    assert cases.misses == []
    assert TSEL_CASES <= set(cases.passed)


def test_bench_without_frequencies_fails(tmp_path):
    run = runner()
    bench = run.compile_bench("conv_ctrl_tb", tmp_path)
    with pytest.raises(run.BenchError):
        run.simulate(bench)


def test_runner_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_DIR"):
        runner().main()
