import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import trim  # noqa: E402
from trim import TrimRejected  # noqa: E402


def ideal_counts(gain_mv, offset_mv):
    """64 us counts of a part whose reading is exactly offset + gain x count."""
    return ((trim.V_A_MV - offset_mv) / gain_mv, (trim.V_B_MV - offset_mv) / gain_mv)


# codes

@pytest.fixture
def points_830_1240(monkeypatch):
    monkeypatch.setattr(trim, "V_A_MV", 830)
    monkeypatch.setattr(trim, "V_B_MV", 1240)


def test_codes_of_a_known_part(points_830_1240):
    # 410 mV over 750 counts is 0.546667 mV a count, 35826.35 steps of 2^-16 mV, and the
    # offset is the mean of 830 - 0.546661 x 700 and 1240 - 0.546661 x 1450
    gain_code, offset_code = trim.codes(700, 1450)
    assert gain_code == 35826
    assert offset_code == 447


@pytest.mark.parametrize("gain_mv, offset_mv", [(0.40, 360.0), (0.56, 395.0), (0.77, 440.0)])
def test_codes_recover_an_ideal_part(gain_mv, offset_mv):
    n_a, n_b = (round(count) for count in ideal_counts(gain_mv, offset_mv))
    gain_code, offset_code = trim.codes(n_a, n_b)
    assert trim.gain_mv(gain_code) == pytest.approx(gain_mv, rel=0.003)
    assert offset_code == pytest.approx(offset_mv, abs=1.5)


def test_swapped_trim_points_are_refused():
    with pytest.raises(TrimRejected, match="not above"):
        trim.codes(1450, 700)


@pytest.mark.parametrize("n_a, n_b, reason", [
    (0, 1450, "timed out"),
    (700, 4095, "over range"),
    (700, 700, "not above"),
    (-5, 1450, "outside"),
    (700, 5000, "outside"),
    (700.0, 1450, "whole number"),
    ("700", 1450, "whole number"),
    (100, 250, "does not fit TRIM_GAIN"),
])
def test_codes_reject(n_a, n_b, reason):
    with pytest.raises(TrimRejected, match=reason):
        trim.codes(n_a, n_b)


def test_offset_that_does_not_fit_is_refused():
    # 0.99 mV a count from about 3000 counts at V_A puts the offset below the field's -2048 mV
    n_a, n_b = (round(count) for count in ideal_counts(0.99, -2140.0))
    with pytest.raises(TrimRejected, match="TRIM_OFFSET"):
        trim.codes(n_a, n_b)


# screen

def test_screen_passes_a_typical_part():
    trim.screen(700, 1450, *trim.codes(700, 1450))


@pytest.mark.parametrize("field, value", [("N_A", "low"), ("N_A", "high"), ("N_B", "low"), ("N_B", "high"),
                                          ("gain", "low"), ("gain", "high"),
                                          ("offset", "low"), ("offset", "high")])
def test_screen_rejects_each_range(field, value):
    figures = {"N_A": 700, "N_B": 1450, "gain": 35826, "offset": 447}
    low, high = trim.TESTER_RANGES[field]
    outside = low * 0.9 - 1 if value == "low" else high * 1.1 + 1
    if field == "gain":
        outside = round(outside * 2**16)
    figures[field] = outside if field == "gain" else round(outside)
    with pytest.raises(TrimRejected, match=field):
        trim.screen(figures["N_A"], figures["N_B"], figures["gain"], figures["offset"])


def test_ranges_hold_the_corners_at_the_testers_conditions():
    # tester's counts of the trim bench at tt, ss and ff (27 C, 1.8 V)
    for n_a, n_b in [(677, 1480), (503, 1116), (933, 2034)]:
        trim.screen(n_a, n_b, *trim.codes(n_a, n_b))


def test_a_part_a_fifth_slower_than_the_slowest_corner_is_rejected():
    with pytest.raises(TrimRejected, match="N_A"):
        trim.screen(402, 893, *trim.codes(402, 893))


@pytest.mark.parametrize("count, passes", [(1000, True), (1018, True), (982, True), (1019, False), (981, False)])
def test_screen_reading(count, passes):
    if passes:
        assert trim.screen_reading(count) == count - 1000
    else:
        with pytest.raises(TrimRejected, match="more than"):
            trim.screen_reading(count)


# reading

def test_reading_of_a_known_count():
    # 447 + (35826 x 1085 + 2^15) >> 16 = 447 + 593
    assert trim.reading(1085, 64, 35826, 447) == 1040


def test_window_scaling():
    # a 16 us count is a quarter of the 64 us one, a 32 us count half
    assert trim.reading(271, 16, 35826, 447) == trim.reading(1084, 64, 35826, 447)
    assert trim.reading(542, 32, 35826, 447) == trim.reading(1084, 64, 35826, 447)
    assert trim.reading(271, 16, 35826, 447) != trim.reading(542, 16, 35826, 447)


def test_negative_offset_is_subtracted():
    assert trim.reading(1085, 64, 35826, -100) == 493
    assert trim.reading(1085, 64, 35826, 100) == 693


@pytest.mark.parametrize("raw, window, gain, offset, expected", [
    (1085, 64, 0, 447, 1085),
    (0, 64, 35826, 447, 0),
    (4095, 16, 35826, 447, 4095),
    (10, 64, 35826, -2048, 0),
    (4000, 16, 65535, 2047, 4095),
])
def test_reading_passes_and_holds(raw, window, gain, offset, expected):
    assert trim.reading(raw, window, gain, offset) == expected


def test_test_mode_gives_the_raw_count():
    assert trim.reading(1085, 64, 35826, 447, test_mode=True) == 1085


@pytest.mark.parametrize("arguments", [(4096, 64, 1, 0), (10, 48, 1, 0), (10, 64, 65536, 0),
                                       (10, 64, 1, 2048), (10, 64, 1, -2049), (10.5, 64, 1, 0)])
def test_reading_rejects_bad_input(arguments):
    with pytest.raises(TrimRejected):
        trim.reading(*arguments)


def test_trimmed_part_reads_its_trim_points():
    n_a, n_b = 700, 1450
    gain_code, offset_code = trim.codes(n_a, n_b)
    assert abs(trim.reading(n_a, 64, gain_code, offset_code) - trim.V_A_MV) <= 1
    assert abs(trim.reading(n_b, 64, gain_code, offset_code) - trim.V_B_MV) <= 1


# field update

def test_field_offset_moves_the_reading_to_one_volt():
    gain_code, offset_code = trim.codes(700, 1450)
    raw = 1000
    before = trim.reading(raw, 64, gain_code, offset_code)
    offset = trim.field_offset(raw, 64, gain_code, offset_code)
    assert offset == offset_code + 1000 - before
    assert trim.reading(raw, 64, gain_code, offset) == 1000


@pytest.mark.parametrize("raw, gain, reason", [(0, 35826, "timed out"), (1000, 0, "not trimmed")])
def test_field_offset_rejects(raw, gain, reason):
    with pytest.raises(TrimRejected, match=reason):
        trim.field_offset(raw, 64, gain, 447)


def test_field_ranges_hold_the_corners_at_their_own_conditions():
    # counts of the trim bench at tt, ss_cold and ff_hot, each at its own temperature and supply
    for n_a, n_b in [(676, 1478), (433, 1028), (1082, 2253)]:
        trim.screen(n_a, n_b, *trim.codes(n_a, n_b), trim.FIELD_RANGES, "field")


def test_tester_ranges_refuse_the_cold_and_hot_corners():
    for n_a, n_b in [(433, 1028), (1082, 2253)]:
        with pytest.raises(TrimRejected, match="tester's range"):
            trim.screen(n_a, n_b, *trim.codes(n_a, n_b))


@pytest.mark.parametrize("n_a, n_b, field", [(380, 1000, "N_A"), (1200, 2400, "N_A"), (400, 920, "N_B"),
                                             (1100, 2490, "N_B"), (1000, 1500, "gain"), (400, 1750, "gain")])
def test_field_screen_rejects_each_range(n_a, n_b, field):
    with pytest.raises(TrimRejected, match=f"{field} .* outside the field range"):
        trim.screen(n_a, n_b, *trim.codes(n_a, n_b), trim.FIELD_RANGES, "field")


def test_field_screen_rejects_an_offset_either_side():
    gain_code, _ = trim.codes(700, 1450)
    for offset in (309, 511):
        with pytest.raises(TrimRejected, match="offset"):
            trim.screen(700, 1450, gain_code, offset, trim.FIELD_RANGES, "field")

# command line

def run(*words):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "trim.py"), *words],
                          capture_output=True, text=True)


def test_command_line_codes():
    gain_code, offset_code = trim.codes(700, 1450)
    result = run("codes", "700", "1450")
    assert result.returncode == 0
    assert f"TRIM_GAIN = {gain_code}\n" in result.stdout
    assert f"TRIM_OFFSET = {offset_code}\n" in result.stdout


@pytest.mark.parametrize("words, reason", [
    (("codes", "700", "x"), "whole number"),
    (("codes", "1450", "700"), "not above"),
    (("codes", "100", "900"), "outside the tester's range"),
    (("read", "1085", "48", "35826", "447"), "window"),
])
def test_command_line_rejects_with_reason(words, reason):
    result = run(*words)
    assert result.returncode == 1
    assert reason in result.stderr
    assert result.stdout == ""


def test_command_line_field_takes_a_hot_part_that_the_tester_refuses():
    gain_code, offset_code = trim.codes(1082, 2253)
    assert run("codes", "1082", "2253").returncode == 1
    result = run("field", "1082", "2253")
    assert result.returncode == 0
    assert f"TRIM_GAIN = {gain_code}\n" in result.stdout
    assert f"TRIM_OFFSET = {offset_code}\n" in result.stdout


@pytest.mark.parametrize("words, reason", [
    (("field", "2253", "1082"), "not above"),
    (("field", "0", "1082"), "timed out"),
    (("field", "1082", "4095"), "over range"),
    (("field", "300", "900"), "outside the field range"),
    (("field", "1082", "22x53"), "whole number"),
])
def test_command_line_field_rejects_with_reason(words, reason):
    result = run(*words)
    assert result.returncode == 1
    assert reason in result.stderr
    assert result.stdout == ""


def test_command_line_screen():
    assert run("screen", "1010").returncode == 0
    result = run("screen", "1030")
    assert result.returncode == 1
    assert "+30 mV" in result.stderr


def test_command_line_usage():
    assert run("codes", "700").returncode == 2


# against the RTL

HARNESS = """
`timescale 1ns / 1ps
module trim_harness;
    logic        refclk = 1'b0, clkosc = 1'b0, en = 1'b0;
    logic [1:0]  wsel;
    logic [15:0] gain;
    logic [11:0] offset, count;
    logic        done;
    real         half_period;
    integer      file, hz, window, code_gain, code_offset;

    conv_ctrl dut (.REFCLK(refclk), .EN(en), .TM(1'b0), .WSEL(wsel), .CLKOSC(clkosc),
                   .TRIM_GAIN(gain), .TRIM_OFFSET(offset), .CONT(1'b0), .TSEL(1'b0), .COUNT(count), .DONE(done), .TP(),
                   .WINDOW(), .SEQ());

    always #125 refclk = ~refclk;
    always #(half_period) clkosc = ~clkosc;

    initial begin
        half_period = 25.0;
        file = $fopen("vectors.txt", "r");
        while ($fscanf(file, "%d %d %d %d\\n", hz, window, code_gain, code_offset) == 4) begin
            half_period = 0.5e9 / hz;
            wsel   = window[1:0];
            gain   = code_gain[15:0];
            offset = code_offset[11:0];
            #1000 en = 1'b1;
            wait (done === 1'b1);
            $display("%0d %0d %0d %0d %0d", dut.raw_count, window, code_gain, code_offset, count);
            #100 en = 1'b0;
        end
        $finish;
    end
endmodule
"""


def test_reading_matches_the_rtl(tmp_path):
    generator = random.Random(11)
    vectors = [(17e6, 2, 35826, 447), (17e6, 0, 35826, 447), (17e6, 1, 35826, 447),
               (3e6, 2, 35826, -2048 & 0xfff), (70e6, 2, 35826, 447), (60e6, 0, 65535, 2047), (5e6, 2, 1, 0)]
    for _ in range(60):
        vectors.append((generator.uniform(4e6, 45e6), generator.randint(0, 2),
                        generator.randint(1, 65535), generator.randint(0, 4095)))
    (tmp_path / "vectors.txt").write_text("".join(f"{round(hz)} {wsel} {gain} {offset}\n"
                                                  for hz, wsel, gain, offset in vectors))
    (tmp_path / "harness.sv").write_text(HARNESS)

    image = tmp_path / "harness.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "trim_harness", "-o", str(image),
                    str(ROOT / "rtl" / "conv_ctrl.sv"), str(tmp_path / "harness.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True,
                            check=True).stdout
    rows = [line.split() for line in output.splitlines() if line and line[0].isdigit()]
    assert len(rows) == len(vectors)

    windows = {0: 16, 1: 32, 2: 64}
    raws = set()
    for row in rows:
        raw, wsel, gain, offset, got = (int(field) for field in row)
        signed_offset = offset - 4096 if offset >= 2048 else offset
        assert got == trim.reading(raw, windows[wsel], gain, signed_offset), row
        raws.add(raw)
    assert 4095 in raws and min(raws) < 200
