import importlib.util
import io
from pathlib import Path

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
    (["one"], "VIN"),
])
def test_bad_input_refused_before_simulation(guarded, capsys, arguments, reason):
    assert convert.main(arguments) == 2
    assert reason in capsys.readouterr().err


# run without its table

def test_missing_table_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(convert, "ROOT", tmp_path)
    monkeypatch.setattr(convert, "deck", lambda *args: (tmp_path / "convert.sp", 19.5))
    monkeypatch.setattr(convert, "simulate", lambda *args: 0)
    assert convert.main(["1.0"]) == 1
    assert "no COUNT" in capsys.readouterr().err


def test_failed_ngspice_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(convert, "ROOT", tmp_path)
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
    assert instance[-29:-1] == convert.trim_pins(0, 0)[0]
    assert "vtrim_gain15 trim_gain15_src 0 {vdd_digital}" in text
    assert "rtrim_gain0 trim_gain0 0 50" in text
    assert "vtrim_gain15" not in raw_text
