import importlib.util
import io
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("convert", ROOT / "tools" / "convert.py")
convert = importlib.util.module_from_spec(spec)
spec.loader.exec_module(convert)


def no_simulation(*args, **kwargs):
    raise AssertionError("a simulation was started")


@pytest.fixture
def guarded(monkeypatch):
    monkeypatch.setattr(convert, "deck", no_simulation)
    monkeypatch.setattr(convert, "simulate", no_simulation)


# code fields

@pytest.mark.parametrize("text, value", [("0", 0), ("65535", 65535), ("36700", 36700), ("+12", 12)])
def test_gain_inside_its_field(text, value):
    assert convert.code(text, "TRIM_GAIN", convert.GAIN_RANGE) == value


@pytest.mark.parametrize("text, value", [("-2048", -2048), ("2047", 2047), ("-3", -3), ("395", 395)])
def test_offset_inside_its_field(text, value):
    assert convert.code(text, "TRIM_OFFSET", convert.OFFSET_RANGE) == value


@pytest.mark.parametrize("text", ["65536", "-1", "1.5", "", "0x10", "1e3", "ten"])
def test_gain_refused(text):
    with pytest.raises(convert.InputError, match="TRIM_GAIN"):
        convert.code(text, "TRIM_GAIN", convert.GAIN_RANGE)


@pytest.mark.parametrize("text", ["2048", "-2049", "3.0", "-", " "])
def test_offset_refused(text):
    with pytest.raises(convert.InputError, match="TRIM_OFFSET"):
        convert.code(text, "TRIM_OFFSET", convert.OFFSET_RANGE)


@pytest.mark.parametrize("text", ["00", "01", "10", "11"])
def test_window_select_accepted(text):
    assert convert.window_select(text) == text


@pytest.mark.parametrize("text", ["2", "0", "1", "001", "0b", "", "1x"])
def test_window_select_refused(text):
    with pytest.raises(convert.InputError, match="WSEL"):
        convert.window_select(text)


# input voltage and mode

@pytest.mark.parametrize("text, value", [("0", 0.0), ("1.8", 1.8), ("1.0", 1.0), (".75", 0.75),
                                         ("+0.5", 0.5), ("-0", 0.0), ("5e-1", 0.5), (" 1.2 ", 1.2)])
def test_input_voltage_accepted(text, value):
    assert convert.input_voltage(text) == value


@pytest.mark.parametrize("text", ["abc", "", " ", "1.0V", "1,0", "nan", "inf", "-inf", "0x1", "1_0",
                                  "0.5.1", "1e", "."])
def test_input_voltage_not_a_number(text):
    with pytest.raises(convert.InputError, match="VIN must be a number of volts"):
        convert.input_voltage(text)


@pytest.mark.parametrize("text", ["-3", "-0.001", "1.8001", "3.3", "1e400", "-1e400"])
def test_input_voltage_outside_the_supply(text):
    with pytest.raises(convert.InputError, match="VIN must be from 0 to 1.8 V"):
        convert.input_voltage(text)


@pytest.mark.parametrize("text, value", [("0", False), ("1", True)])
def test_cont_accepted(text, value):
    assert convert.continuous(text) is value


@pytest.mark.parametrize("text", ["2", "", "01", "yes", "true", " 1", "-1"])
def test_cont_refused(text):
    with pytest.raises(convert.InputError, match="CONT must be 0"):
        convert.continuous(text)


# trim pins

def levels(lines):
    """Pin name to 1 (driven to vdd_digital) or 0 (tied to VSS)."""
    result = {}
    for line in lines:
        fields = line.split()
        if fields[0].startswith("r"):
            pin = fields[0][1:]
            result[pin] = 1 if fields[1] == f"{pin}_src" else 0
            assert fields[1:] in ([f"{pin}_src", pin, "50"], [pin, "0", "50"])
        else:
            assert fields[-1] == "{vdd_digital}"
    return result


def test_pins_most_significant_bit_first():
    names, _ = convert.trim_pins(0, 0)
    assert names[0] == "trim_gain15" and names[15] == "trim_gain0"
    assert names[16] == "trim_offset11" and names[-1] == "trim_offset0"
    assert len(names) == 28


def test_pins_carry_the_codes():
    # 36700 is 1000 1111 0101 1100, and -3 in 12 bits is 1111 1111 1101
    names, lines = convert.trim_pins(36700, -3)
    pins = levels(lines)
    gain = [pins[f"trim_gain{bit}"] for bit in range(15, -1, -1)]
    offset = [pins[f"trim_offset{bit}"] for bit in range(11, -1, -1)]
    assert gain == [1, 0, 0, 0, 1, 1, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0]
    assert offset == [1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 1]
    assert sorted(pins) == sorted(names)


def test_zero_codes_tie_every_pin_low():
    _, lines = convert.trim_pins(0, 0)
    assert set(levels(lines).values()) == {0}
    assert not any(line.startswith("v") for line in lines)


# refusal before any simulation

@pytest.mark.parametrize("arguments, reason", [
    (["1.0", "--trim-gain=65536"], "TRIM_GAIN"),
    (["1.0", "--trim-gain=-1"], "TRIM_GAIN"),
    (["1.0", "--trim-gain=abc"], "TRIM_GAIN"),
    (["1.0", "--trim-offset=2048"], "TRIM_OFFSET"),
    (["1.0", "--trim-offset=-2049"], "TRIM_OFFSET"),
    (["1.0", "--trim-offset=1.5"], "TRIM_OFFSET"),
    (["1.0", "2"], "WSEL"),
    (["1.0", "0x"], "WSEL"),
    (["one"], "VIN must be a number"),
    (["--", "-3"], "VIN must be from 0 to 1.8 V"),
    (["1.9"], "VIN must be from 0 to 1.8 V"),
    (["1e400"], "VIN must be from 0 to 1.8 V"),
    (["1.0", "--cont=2"], "CONT"),
    (["1.0", "--tsel=yes"], "TSEL"),
    (["--cont=1", "--check", "--", "-3"], "VIN"),
])
def test_bad_input_refused_before_simulation(guarded, monkeypatch, tmp_path, capsys, arguments, reason):
    monkeypatch.setattr(convert, "ROOT", tmp_path)
    assert convert.main(arguments) == 2
    assert reason in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_check_only_writes_nothing(guarded, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(convert, "ROOT", tmp_path)
    assert convert.main(["--check", "--cont=1", "--trim-gain=36700", "1.8", "01"]) == 0
    assert capsys.readouterr() == ("", "")
    assert not any(tmp_path.iterdir())


# refusal by make, before anything is built

BUILD_COMMANDS = ("iverilog", "yosys", "xschem", "magic", "signoff", "well_junction", "ngspice")


@pytest.mark.skipif(shutil.which("make") is None, reason="no make")
@pytest.mark.parametrize("variable, reason", [
    ("VIN=abc", "VIN must be a number"),
    ("VIN=-3", "VIN must be from 0 to 1.8 V"),
    ("WSEL=2", "WSEL"),
    ("CONT=2", "CONT"),
])
def test_make_refuses_before_building(variable, reason):
    start = time.monotonic()
    result = subprocess.run(["make", "-j4", "convert", variable, f"PYTHON={sys.executable}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert reason in result.stderr
    assert not any(command in output for command in BUILD_COMMANDS), output
    assert time.monotonic() - start < 20


# logic image

def build_logic(root, image_age=0):
    """The RTL source and its logic image under root, the image image_age seconds older."""
    source = root / "rtl" / "conv_ctrl.sv"
    image = root / "build" / "rtl" / "conv_ctrl.vvp"
    for path in (source, image):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    stamp = source.stat().st_mtime
    os.utime(image, (stamp - image_age, stamp - image_age))
    return image


@pytest.mark.parametrize("image_age, missing", [(60, False), (0, True)])
def test_stale_logic_image_refused(guarded, monkeypatch, tmp_path, capsys, image_age, missing):
    monkeypatch.setattr(convert, "ROOT", tmp_path)
    image = build_logic(tmp_path, image_age)
    if missing:
        image.unlink()
    assert convert.main(["1.0", "--cont=1"]) == 1
    assert "run make rtl" in capsys.readouterr().err
    assert not (tmp_path / "build" / "convert").exists()


def test_pin_mismatch_in_the_log_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(convert, "ROOT", tmp_path)
    build_logic(tmp_path)
    monkeypatch.setattr(convert, "deck", lambda *args: (tmp_path / "convert.sp", 19.5))

    def simulate(path, stop, log):
        log.write_text("Instance: a.xdut.acontrol   Message: Warning: mismatched XSPICE/co-simulator "
                       "input counts: 35/34.\n")
        return 0

    monkeypatch.setattr(convert, "simulate", simulate)
    assert convert.main(["1.0"]) == 1
    assert "pins do not match" in capsys.readouterr().err


# run without its table

def test_missing_table_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(convert, "ROOT", tmp_path)
    build_logic(tmp_path)
    monkeypatch.setattr(convert, "deck", lambda *args: (tmp_path / "convert.sp", 19.5))
    monkeypatch.setattr(convert, "simulate", lambda *args: 0)
    assert convert.main(["1.0"]) == 1
    assert "no COUNT" in capsys.readouterr().err


def test_failed_ngspice_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(convert, "ROOT", tmp_path)
    build_logic(tmp_path)
    monkeypatch.setattr(convert, "deck", lambda *args: (tmp_path / "convert.sp", 19.5))
    monkeypatch.setattr(convert, "simulate", lambda *args: 1)
    assert convert.main(["1.0", "--trim-gain=36700", "--trim-offset=395"]) == 1
    assert "ngspice failed" in capsys.readouterr().err


# progress

class FakeRun:
    def __init__(self, output, status):
        self.stdout = io.BytesIO(output)
        self.status = status

    def wait(self):
        return self.status


def test_progress_follows_the_reference_value(monkeypatch, tmp_path, capsys):
    output = (b"Initial Transient Solution\n"
              b" Reference value :  9.00000e-07\r Reference value :  2.10000e-06\r"
              b" Reference value :  2.90000e-06\r Reference value :  1.2.3\r"
              b" Reference value :  6.05000e-06\r"
              b"No. of Data Rows : 120000\n")
    monkeypatch.setattr(convert.subprocess, "Popen", lambda *args, **kwargs: FakeRun(output, 0))
    log = tmp_path / "convert.log"
    assert convert.simulate(tmp_path / "convert.sp", 19.5, log) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["simulated  2.0 of 19.5 us", "simulated  6.0 of 19.5 us"]
    assert log.read_bytes() == output


def test_progress_passes_the_exit_status(monkeypatch, tmp_path):
    monkeypatch.setattr(convert.subprocess, "Popen", lambda *args, **kwargs: FakeRun(b"error\n", 1))
    assert convert.simulate(tmp_path / "convert.sp", 19.5, tmp_path / "convert.log") == 1


# deck

def test_deck_drives_the_trim_pins_and_waits_for_the_correction(tmp_path):
    raw, raw_stop = convert.deck(1.0, "00", 0, 0, tmp_path)
    raw_text = raw.read_text()
    trimmed, trimmed_stop = convert.deck(1.0, "01", 36700, 395, tmp_path)
    text = trimmed.read_text()
    assert raw_stop == 19.5 and "tran 0.2n 19.5u 0 0.2n" in raw_text
    assert trimmed_stop == 32 + 3.5 + 5 and "tran 0.2n 40.5u 0 0.2n" in text

    instance = text.split("\nxdut ", 1)[1].split("\nctp", 1)[0].replace("\n+", " ").split()
    assert instance[-1] == "converter"
    assert instance[-33:-5] == convert.trim_pins(0, 0)[0]
    assert "vtrim_gain15 trim_gain15_src 0 {vdd_digital}" in text
    assert "rtrim_gain0 trim_gain0 0 50" in text
    assert "vtrim_gain15" not in raw_text


def instance_pins(text):
    return text.split("\nxdut ", 1)[1].split("\nctp", 1)[0].replace("\n+", " ").split()


def test_single_deck_ties_cont_low(tmp_path):
    path, _ = convert.deck(1.0, "00", 0, 0, tmp_path)
    text = path.read_text()
    assert instance_pins(text)[-5:] == ["cont", "seq1", "seq0", "tsel", "converter"]
    assert "rcont cont 0 50" in text.splitlines()
    assert "rtsel tsel 0 50" in text.splitlines() and "vtsel" not in text
    assert "vcont" not in text
    assert "cseq1 seq1 0 20f" in text and "cseq0 seq0 0 20f" in text
    assert "v(seq1) v(seq0)" in text.split("\nwrdata ", 1)[1]


@pytest.mark.parametrize("wsel, gain, stop", [("00", 0, 51.5), ("01", 0, 99.5), ("10", 36700, 200.5)])
def test_cont_deck_drives_cont_high_for_three_windows(tmp_path, wsel, gain, stop):
    path, deck_stop = convert.deck(0.5, wsel, gain, 0, tmp_path, cont=True)
    text = path.read_text()
    lines = text.splitlines()
    assert convert.CONT_COUNTS == 3
    assert deck_stop == stop and f"tran 0.2n {stop:g}u 0 0.2n" in text
    assert instance_pins(text)[-5:] == ["cont", "seq1", "seq0", "tsel", "converter"]
    assert "vcont cont_src 0 {vdd_digital}" in lines and "rcont cont_src cont 50" in lines
    assert "rcont cont 0 50" not in lines
    assert "cseq1 seq1 0 20f" in lines and "cseq0 seq0 0 20f" in lines
    assert "vin vin_src 0 0.5" in lines


def test_channel_deck_drives_tsel_high_and_waits_for_ptat(tmp_path, monkeypatch):
    monkeypatch.setattr(convert, "channel_wake_us", lambda: 4.0)
    path, stop = convert.deck(1.0, "10", 36700, 395, tmp_path, tsel=True)
    lines = path.read_text().splitlines()
    # the count is raw, so no wait for the trim's correction
    assert stop == 64 + 3.5 + 4.0 and "tran 0.2n 71.5u 0 0.2n" in lines
    assert "vtsel tsel_src 0 {vdd_digital}" in lines and "rtsel tsel_src tsel 50" in lines
    assert "rtsel tsel 0 50" not in lines
    assert any(line.endswith("ptat.spice") for line in lines if line.startswith(".include"))


def test_channel_wake_is_read_from_the_rtl(tmp_path):
    assert convert.channel_wake_us() > 0
    source = tmp_path / "conv_ctrl.sv"
    source.write_text("    localparam int TSEL_WAKE_CYCLES = 24;\n")
    assert convert.channel_wake_us(source) == 6.0
    source.write_text("    localparam int WAKE_CYCLES = 3;\n")
    with pytest.raises(ValueError, match="TSEL_WAKE_CYCLES"):
        convert.channel_wake_us(source)
    source.write_text("localparam int TSEL_WAKE_CYCLES = 2;\nlocalparam int TSEL_WAKE_CYCLES = 4;\n")
    with pytest.raises(ValueError, match="exactly once"):
        convert.channel_wake_us(source)


@pytest.mark.parametrize("text", ["2", "", "high", " 1"])
def test_tsel_other_than_0_or_1_is_refused(text):
    with pytest.raises(convert.InputError, match="TSEL"):
        convert.channel(text)


# counts held after each SEQ step

VDD = 1.8
NAMES = ["time", "v(done)", *(f"v(count{bit})" for bit in range(11, -1, -1)), "v(seq1)", "v(seq0)"]


def write_table(path, events, stop_us=4.0, step_ns=5.0, names=NAMES, mid_count_bit=None):
    """A wrdata table that holds SEQ and COUNT from each event (time in us, SEQ, COUNT) on.

    DONE rises with the first event, and the bits that change sit at mid-level for the sample
    at the event, as a dac_bridge edge would be caught half-way.
    """
    time = np.arange(0.0, stop_us * 1e-6, step_ns * 1e-9)
    rows = np.zeros((len(time), len(NAMES)))
    rows[:, 0] = time
    previous = None
    for moment, seq, count in events:
        levels = [1.0, *((count >> bit) & 1 for bit in range(11, -1, -1)), (seq >> 1) & 1, seq & 1]
        after = time >= moment * 1e-6
        rows[after, 1:] = np.array(levels) * VDD
        if previous is not None:
            edge = int(np.argmax(after))
            changed = np.array(levels) != previous
            rows[edge, 1:][changed] = 0.5 * VDD
        previous = np.array(levels)
    if mid_count_bit is not None:
        bit, moment = mid_count_bit
        rows[time >= moment * 1e-6, 1 + 12 - bit] = 0.5 * VDD
    keep = [NAMES.index(name) for name in names]
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, rows[:, keep], fmt="%.8e")
    return path


def counts_of(path, steps):
    return convert.held_counts(convert.read_table(path), steps, VDD)


THREE = [(1.0, 1, 1234), (2.0, 2, 617), (3.0, 3, 2468)]


def test_counts_follow_each_seq_step(tmp_path):
    results = counts_of(write_table(tmp_path / "t.txt", THREE), 3)
    assert [(seq, count) for seq, count, _ in results] == [(1, 1234), (2, 617), (3, 2468)]
    moments = [moment * 1e6 for _, _, moment in results]
    assert moments == pytest.approx([1.1, 2.1, 3.1], abs=0.006)


def test_seq_wraps_modulo_four(tmp_path):
    events = [(0.5, 1, 100), (1.0, 2, 200), (1.5, 3, 300), (2.0, 0, 4095)]
    results = counts_of(write_table(tmp_path / "t.txt", events, stop_us=2.5), 4)
    assert [(seq, count) for seq, count, _ in results] == [(1, 100), (2, 200), (3, 300), (0, 4095)]


def test_a_short_seq_glitch_is_not_a_step(tmp_path):
    # SEQ passing through 3 for 20 ns on its way from 1 to 2
    events = [(1.0, 1, 1234), (2.0, 3, 1234), (2.02, 2, 617), (3.0, 3, 2468)]
    results = counts_of(write_table(tmp_path / "t.txt", events), 3)
    assert [count for _, count, _ in results] == [1234, 617, 2468]


def test_one_conversion_steps_once(tmp_path):
    results = counts_of(write_table(tmp_path / "t.txt", [(2.5, 1, 1815)]), 1)
    assert [(seq, count) for seq, count, _ in results] == [(1, 1815)]


@pytest.mark.parametrize("events, steps, reason", [
    ([(1.0, 1, 1234), (2.0, 3, 617), (3.0, 0, 2468)], 3, "from 1 to 3"),
    ([(1.0, 1, 1234), (2.0, 2, 617)], 3, "stepped 2 times, expected 3"),
    (THREE, 2, "stepped 3 times, expected 2"),
    ([(1.0, 1, 1234), (2.0, 0, 617), (3.0, 1, 2468)], 3, "from 1 to 0"),
    ([], 1, "stepped 0 times"),
    ([(0.0, 2, 0), (1.0, 3, 1234)], 1, "started at 2"),
])
def test_wrong_seq_fails(tmp_path, events, steps, reason):
    with pytest.raises(ValueError, match=reason):
        counts_of(write_table(tmp_path / "t.txt", events), steps)


def test_mid_level_count_bit_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", THREE, mid_count_bit=(4, 1.9))
    with pytest.raises(ValueError, match="COUNT of SEQ 2 .* neither level"):
        counts_of(path, 3)


def test_missing_seq_vector_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", THREE, names=NAMES[:-1])
    with pytest.raises(convert.WaveError, match="v\\(seq0\\)"):
        counts_of(path, 3)


def test_done_low_while_held_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", THREE, names=NAMES)
    table = convert.read_table(path)
    table["v(done)"][table["time"] > 2.5e-6] = 0.0
    with pytest.raises(ValueError, match="DONE is low while the COUNT of SEQ 3"):
        convert.held_counts(table, 3, VDD)


def test_table_ending_before_the_count_is_held_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", THREE, stop_us=3.05)
    with pytest.raises(ValueError, match="stepped 2 times"):
        counts_of(path, 3)


# whole runs on a written table

@pytest.fixture
def fake_run(monkeypatch, tmp_path):
    """main() with the deck and ngspice replaced by a table of the given events."""
    folder = tmp_path / "build" / "convert"
    monkeypatch.setattr(convert, "ROOT", tmp_path)
    build_logic(tmp_path)
    monkeypatch.setattr(convert, "deck", lambda *args: (folder / "convert.sp", 51.5))

    def run(events, arguments):
        def simulate(*args):
            write_table(folder / "convert.txt", events)
            return 0

        monkeypatch.setattr(convert, "simulate", simulate)
        return convert.main(arguments)
    return run


def test_cont_run_prints_each_window_and_the_mean(fake_run, capsys):
    assert fake_run(THREE, ["1.0", "--cont=1"]) == 0
    out = capsys.readouterr().out
    assert "window 1: COUNT = 1234 at 1.10 us, SEQ = 1" in out
    assert "window 2: COUNT = 617 at 2.10 us, SEQ = 2" in out
    assert "window 3: COUNT = 2468 at 3.10 us, SEQ = 3" in out
    assert "mean COUNT = 1439.67 over 3 windows (raw count, TRIM_GAIN is 0)" in out
    assert out.rstrip().endswith("DONE = 1")


def test_cont_run_with_a_missed_step_fails(fake_run, capsys):
    assert fake_run(THREE[:2], ["1.0", "--cont=1"]) == 1
    assert "SEQ stepped 2 times, expected 3" in capsys.readouterr().err


def test_single_run_reads_its_count(fake_run, capsys):
    assert fake_run([(2.5, 1, 1815)], ["1.0", "--trim-gain=36700"]) == 0
    out = capsys.readouterr().out
    assert "COUNT = 1815 (mV, trimmed)" in out and "SEQ = 1" in out


def test_single_run_without_done_fails(fake_run, capsys):
    assert fake_run([], ["1.0"]) == 1
    captured = capsys.readouterr()
    assert "DONE = 0" in captured.out and "DONE did not rise" in captured.err
