"""The model's arithmetic on inputs with known answers, and its refusal of broken block results."""

import numpy as np
import pytest

import model
from model import bench, figures, oscillator
from model.blocks import SWITCH_STEP, switching_stop
from model.figures import FigureError
from model.ngspice import SimulationError, check_log, read_table, vector


# frequency and counts

def test_period_of_known_oscillator():
    # 4 * 1 pF * 0.3 V / 30 uA = 40 ns of ramps, plus two 5 ns switchings
    assert oscillator.period(30e-6, 1e-12, 0.3, 5e-9) == pytest.approx(50e-9, rel=1e-9)
    assert oscillator.frequency(30e-6, 1e-12, 0.3, 5e-9) == pytest.approx(20e6, rel=1e-9)


@pytest.mark.parametrize("current, capacitance, swing, delay", [
    (-30e-6, 1e-12, 0.3, 5e-9), (30e-6, -1e-12, 0.3, 5e-9), (30e-6, 1e-12, -0.3, 5e-9),
    (30e-6, 1e-12, 0.3, -5e-9), (0.0, 1e-12, 0.3, 5e-9)])
def test_period_refuses_a_sign_slip(current, capacitance, swing, delay):
    with pytest.raises(ValueError):
        oscillator.period(current, capacitance, swing, delay)


def test_counts_floor_and_hold_at_full_scale():
    assert list(oscillator.count([10e6, 20.05e6, 70e6], 16e-6)) == [160, 320, 1120]
    assert int(oscillator.count(70e6, 64e-6)) == 4095


def test_error_and_shift_percent():
    assert oscillator.error_percent(10.3e6, 10e6) == pytest.approx(3.0)
    assert oscillator.error_percent(9.7e6, 10e6) == pytest.approx(3.0)
    # worst spread whichever order the supplies come in
    assert oscillator.shift_percent([9.9, 10.0, 10.2], 10.0) == pytest.approx(3.0)
    assert oscillator.shift_percent([10.2, 10.0, 9.9], 10.0) == pytest.approx(3.0)


def test_resolution_of_a_quantization_limited_count():
    # 1024 counts of span and no noise but quantization: 10 bits plus log2(sqrt(12))
    assert oscillator.resolution_bits(1024, 0.0) == pytest.approx(10 + np.log2(np.sqrt(12)), abs=1e-9)
    # noise of 1 count rms: 1024 / sqrt(1 + 1/12)
    assert oscillator.resolution_bits(1024, 1.0) == pytest.approx(np.log2(1024 / np.sqrt(13 / 12)), abs=1e-9)
    with pytest.raises(ValueError):
        oscillator.resolution_bits(-1024, 1.0)


# noise

def test_windowed_power_of_white_noise():
    # the integral of S * sinc^2(f T) over all f is S / (2 T)
    freq = np.geomspace(1, 1e12, 50)
    power = oscillator.windowed_power(freq, np.full(freq.size, 1e-20), 1e-6, 1.0)
    assert power == pytest.approx(1e-20 / 2e-6, rel=0.02)


def test_count_noise_from_white_tail_current():
    # mean current over T has variance S/(2T); the count moves by f*T times its share of I
    freq = np.geomspace(1, 1e12, 50)
    current_noise = (freq, np.full(freq.size, 1e-22))
    silent_trip = (freq, np.full(freq.size, 1e-40))
    f, window, current = 20e6, 64e-6, 30e-6
    expected = f * window * np.sqrt(1e-22 / (2 * window)) / current
    found = oscillator.count_noise(f, window, current, 1e-12, current_noise, silent_trip, 10.0)
    assert found == pytest.approx(expected, rel=0.03)


def test_noise_spectrum_must_be_a_density():
    with pytest.raises(ValueError):
        oscillator.band_power([1e3, 1e2], [1.0, 1.0], 1e2, 1e3)
    with pytest.raises(ValueError):
        oscillator.band_power([1e2, 1e3], [1.0, -1.0], 1e2, 1e3)
    with pytest.raises(ValueError):
        oscillator.band_power([1e2, 1e3], [1.0, 1.0], 10, 1e3)


# block figures

def fold_sweep():
    share = np.arange(0.5, 1.06, 0.004)
    swing = 0.3 - 5 * (share - 0.8) ** 2
    source2 = np.full(share.size, 0.6)
    nb = np.full(share.size, 40e-6)
    return share, swing + source2, source2, np.full(share.size, 1.2), np.full(share.size, 1.7), nb


def test_fold_of_known_parabola():
    result = figures.fold(*fold_sweep())
    assert result.share == pytest.approx(0.8, abs=1e-6)
    assert result.swing == pytest.approx(0.3, abs=1e-6)
    assert result.current == pytest.approx(32e-6, rel=1e-5)
    assert result.follower == pytest.approx(0.9, abs=1e-3)
    # half the swing again at 0.8 + sqrt(0.03)
    assert result.start_share == pytest.approx(0.8 + np.sqrt(0.03), abs=2e-3)
    assert result.clamp_swing == pytest.approx(0.5)


def test_fold_with_sources_swapped_fails():
    share, source1, source2, drain1, drain2, nb = fold_sweep()
    with pytest.raises(FigureError):
        figures.fold(share, source2, source1, drain1, drain2, nb)


def test_fold_cut_before_its_peak_fails():
    share, source1, source2, drain1, drain2, nb = (values[:60] for values in fold_sweep())
    with pytest.raises(FigureError):
        figures.fold(share, source1, source2, drain1, drain2, nb)


def test_capacitance_from_probe_response():
    frequency, capacitance = 10e6, 1.1e-12
    response = 1 / (2j * np.pi * frequency * capacitance)
    assert figures.capacitance([frequency], [response], [0.0]) == pytest.approx(capacitance, rel=1e-9)
    # the probe read the wrong way round gives a negative capacitance, which fails
    with pytest.raises(FigureError):
        figures.capacitance([frequency], [0.0], [response])


def test_tail_current_at_the_source_level():
    hold = np.array([0.4, 0.5, 0.6, 0.7])
    assert figures.tail_current(hold, hold * 1e-4, hold * 2e-4, 0.55) == pytest.approx(0.55 * 1.5e-4)
    with pytest.raises(FigureError):
        figures.tail_current(hold, hold * 1e-4, hold * 2e-4, 0.8)


def switching_run():
    # past 0.2 V for 6 ns (first), -0.2 V for 2 ns (second), 0.2 V for 4 ns (third), -0.2 V for 5 ns
    corners = [(0, 0.1), (2, 0.2), (5, 0.3), (8, 0.2), (16, -0.2), (17, -0.3), (18, -0.2),
               (26, 0.2), (28, 0.3), (30, 0.2), (38, -0.2), (40, -0.3), (45, -0.2), (50, 0.0)]
    time = np.linspace(0, 50e-9, 5001)
    voltage = np.interp(time, [t * 1e-9 for t, _ in corners], [v for _, v in corners])
    return time, voltage


def test_switching_delay_skips_the_first_switching():
    time, voltage = switching_run()
    assert figures.switching_delay(time, voltage, 0 * time, 0.2) == pytest.approx(3e-9, rel=1e-6)


def test_excursions_in_time_order():
    time, voltage = switching_run()
    assert np.allclose(figures.excursions(time, voltage, 0.2), [(2e-9, 8e-9), (26e-9, 30e-9)])
    assert np.allclose(figures.excursions(time, -voltage, 0.2), [(16e-9, 18e-9), (38e-9, 45e-9)])


def test_switching_delay_refuses_a_short_or_misplaced_run():
    time, voltage = switching_run()
    with pytest.raises(FigureError, match="starts above"):
        figures.switching_delay(time, voltage, 0 * time, 0.05)
    with pytest.raises(FigureError, match="never goes past"):
        figures.switching_delay(time, voltage, 0 * time, 0.35)
    with pytest.raises(FigureError, match="third switching"):
        figures.switching_delay(time[:2700], voltage[:2700], 0 * time[:2700], 0.2)
    with pytest.raises(FigureError, match="second switching"):
        figures.switching_delay(time[:1700], voltage[:1700], 0 * time[:1700], 0.2)


# transistor runs

def test_transistor_deck_sets_the_input_and_its_table():
    text = (bench.ROOT / "benches" / "midscale.sp").read_text()
    deck = bench.transistor_deck(text, 1.3, "transistors_1.30")
    assert "vin vin_src 0 1.3" in deck.splitlines()
    assert "wrdata transistors_1.30.txt v(clkosc)" in deck.splitlines()
    assert "midscale.txt" not in deck and "$ROOT" not in deck and ".end\n" not in deck


@pytest.mark.parametrize("text", [
    "* title\nvin vin_src 0 1.0\n.control\ntran 0.1n 2u\n.endc\n",
    "* title\nvforce vforce_src 0 1.0\n.control\nwrdata midscale.txt v(clkosc)\n.endc\n",
    "* title\nvin vin_src 0 1.0\nvin vin_src 0 1.1\nwrdata midscale.txt v(clkosc)\n"])
def test_transistor_deck_refuses_a_changed_deck(text):
    with pytest.raises(SimulationError):
        bench.transistor_deck(text, 1.3, "transistors_1.30")


# broken block results

def test_table_with_complex_vector(tmp_path):
    path = tmp_path / "probe"
    path.write_text("frequency v(s1) v(s1)\n1e7 0.5 -2.0\n")
    table = read_table(path)
    assert table["v(s1)"][0] == 0.5 - 2.0j


@pytest.mark.parametrize("text", ["", "time v(s1)\n", "time v(s1)\n1e-9 abc\n", "time v(s1)\n1e-9\n",
                                  "time v(s1)\n1e-9 nan\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_table(path)


def test_missing_table_and_vector_fail(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "none")
    with pytest.raises(SimulationError):
        vector({"time": np.zeros(2)}, "v(s1)")


@pytest.mark.parametrize("text, code", [
    ("Error: unknown subckt\nSimulation executed from .control section", 0),
    ("doAnalyses: TRAN:  Timestep too small\nSimulation executed from .control section", 0),
    ("all good", 0),
    ("Simulation executed from .control section", 1)])
def test_failed_simulation_log_fails(text, code):
    with pytest.raises(SimulationError):
        check_log(text, "deck.log", code)


def test_model_needs_the_run_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError):
        model.frequencies([1.0], tmp_path)


@pytest.mark.parametrize("rise", [2.39907e-08, 2.96e-08, 1e-08, 3.3333e-08])
def test_switching_run_stops_on_a_whole_step(rise):
    stop = switching_stop(rise)
    steps = stop / SWITCH_STEP
    assert abs(steps - round(steps)) < 1e-6
    assert 7 * rise + 20e-9 <= stop < 7 * rise + 20e-9 + SWITCH_STEP
    # the text that goes into the deck is a whole number of steps too
    assert abs(float(f"{stop:.6e}") / SWITCH_STEP - round(steps)) < 1e-6
