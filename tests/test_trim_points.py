import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import trim_points  # noqa: E402
from trim_points import INPUTS_MV, errors_mv  # noqa: E402

from measure.waves import WaveError  # noqa: E402


def curve(values):
    return CubicSpline(INPUTS_MV, np.asarray(values, dtype=float))


def test_straight_transfer_leaves_no_error():
    line = curve(8e6 + 28e3 * (INPUTS_MV - 700))
    assert np.max(np.abs(errors_mv(line, 780, 1230))) < 1e-9


def test_bow_with_trim_points_at_the_ends():
    # f is 2, 4 and 8 MHz at 700, 1000 and 1300 mV, so the line through the ends reads
    # 700 + 600 x 2/6 = 900 mV at 1000 mV
    bowed = curve(1e6 * (INPUTS_MV - 600) / 100 + 1e6 * ((INPUTS_MV - 1000) / 300) ** 2)
    error = errors_mv(bowed, 700, 1300)
    assert error[3] == pytest.approx(-100.0, rel=1e-6)
    assert error[0] == pytest.approx(0.0, abs=1e-9)
    assert error[-1] == pytest.approx(0.0, abs=1e-9)


def test_swapped_trim_points_give_the_same_line():
    bowed = curve(1e6 * (INPUTS_MV - 600) / 100 + 1e6 * ((INPUTS_MV - 1000) / 300) ** 2)
    assert np.allclose(errors_mv(bowed, 780, 1230), errors_mv(bowed, 1230, 780))


def test_worst_takes_the_larger_condition_in_either_order():
    small = curve(1e6 * (INPUTS_MV - 600) / 100 + 0.2e6 * ((INPUTS_MV - 1000) / 300) ** 2)
    large = curve(1e6 * (INPUTS_MV - 600) / 100 + 1e6 * ((INPUTS_MV - 1000) / 300) ** 2)
    first = trim_points.worst_mv({"a": small, "b": large}, 780, 1230)
    second = trim_points.worst_mv({"a": large, "b": small}, 780, 1230)
    assert first == second == pytest.approx(np.max(np.abs(errors_mv(large, 780, 1230))))


def test_symmetric_bow_gives_symmetric_points():
    bowed = curve(1e6 * (INPUTS_MV - 600) / 100 + 1e6 * ((INPUTS_MV - 1000) / 300) ** 2)
    _, v_a, v_b = trim_points.choose({"bowed": bowed})
    assert v_a + v_b == 2000
    assert 700 < v_a < 850


def test_missing_run_fails(tmp_path):
    with pytest.raises(WaveError):
        trim_points.frequencies(tmp_path)
