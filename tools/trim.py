"""Two-point trim of the converter: codes from two test-mode counts, and the corrected reading.

Usage:
  python3 tools/trim.py codes N_A N_B
  python3 tools/trim.py field N_A N_B      (the same two test-mode conversions, repeated where the part is used)
  python3 tools/trim.py read RAW WINDOW_US TRIM_GAIN TRIM_OFFSET
  python3 tools/trim.py screen COUNT     (normal conversion of 1.000 V on VIN, codes loaded, 64 us)
"""

import math
import sys

# trim voltages on VFORCE, fixed for every part
V_A_MV = 780
V_B_MV = 1230

WINDOWS_US = (16, 32, 64)
FULL_SCALE = 4095
GAIN_FRACTION_BITS = 16
GAIN_CODES = (1, 2**16 - 1)
OFFSET_CODES = (-2**11, 2**11 - 1)
FIELD_VOLTS_MV = 1000

# Tester ranges at 27 C and 1.8 V, 64 us window: the trim bench's figures at the tester's
# conditions for the tt, ss and ff corners (N_A 503 to 934, N_B 1116 to 2035, 0.409 to 0.733 mV
# a count, 399 to 411 mV), widened by 10% on the counts and the gain, of which 3.4% is the
# three-sigma mismatch, and by 50 mV on the offset.
TESTER_RANGES = {
    "N_A": (450, 1030),
    "N_B": (1000, 2240),
    "gain": (0.37, 0.81),
    "offset": (350, 460),
}

# Field ranges, any temperature and supply of the specification, 64 us window: the trim bench's
# counts and codes at the corners' own conditions (N_A 433 to 1082, N_B 1028 to 2253, 0.384 to
# 0.756 mV a count, 364 to 453 mV), widened as the tester's are. The eight crossings' counts at
# their own conditions (N_A 442 to 1072, N_B 1045 to 2238) lie inside.
FIELD_RANGES = {
    "N_A": (390, 1190),
    "N_B": (925, 2480),
    "gain": (0.34, 0.84),
    "offset": (310, 510),
}

# the trimmed-error limit, 3% of the 600 mV span
SCREEN_LIMIT_MV = 18


class TrimRejected(ValueError):
    """A part, a count or a code that the trim cannot take."""


def round_half_up(value):
    return math.floor(value + 0.5)


def _whole(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TrimRejected(f"{name} must be a whole number, got {value!r}")
    if not low <= value <= high:
        raise TrimRejected(f"{name} {value} is outside {low}..{high}")
    return value


def _count(name, value):
    _whole(name, value, 0, FULL_SCALE)
    if value == 0:
        raise TrimRejected(f"{name} is 0: the conversion timed out")
    if value == FULL_SCALE:
        raise TrimRejected(f"{name} is {FULL_SCALE}: the window was over range")
    return value


def gain_mv(gain_code):
    return gain_code / 2**GAIN_FRACTION_BITS


def codes(n_a, n_b):
    """TRIM_GAIN and TRIM_OFFSET from the 64 us test-mode counts at V_A and V_B."""
    _count("N_A", n_a)
    _count("N_B", n_b)
    if n_b <= n_a:
        raise TrimRejected(f"N_B {n_b} is not above N_A {n_a}")

    gain_code = round_half_up((V_B_MV - V_A_MV) / (n_b - n_a) * 2**GAIN_FRACTION_BITS)
    if not GAIN_CODES[0] <= gain_code <= GAIN_CODES[1]:
        raise TrimRejected(f"gain code {gain_code} does not fit TRIM_GAIN")

    # the offset is fitted to the gain as rounded, so that both points share the rounding
    gain = gain_mv(gain_code)
    offset_code = round_half_up(((V_A_MV - gain * n_a) + (V_B_MV - gain * n_b)) / 2)
    if not OFFSET_CODES[0] <= offset_code <= OFFSET_CODES[1]:
        raise TrimRejected(f"offset {offset_code} mV does not fit TRIM_OFFSET")
    return gain_code, offset_code


def screen(n_a, n_b, gain_code, offset_code, ranges=TESTER_RANGES, where="tester's"):
    """Reject a part whose counts or codes fall outside the tester's ranges, or the field's."""
    figures = {"N_A": n_a, "N_B": n_b, "gain": gain_mv(gain_code), "offset": offset_code}
    units = {"gain": " mV per count", "offset": " mV"}
    for name, value in figures.items():
        low, high = ranges[name]
        if not low <= value <= high:
            unit = units.get(name, "")
            raise TrimRejected(f"{name} {value:g}{unit} is outside the {where} range {low:g} to {high:g}{unit}")


def reading(raw, window_us, gain_code, offset_code, test_mode=False):
    """COUNT as conv_ctrl gives it: in mV when trimmed, else the raw count."""
    _whole("raw count", raw, 0, FULL_SCALE)
    if window_us not in WINDOWS_US:
        raise TrimRejected(f"window {window_us!r} us is not one of {WINDOWS_US}")
    _whole("TRIM_GAIN", gain_code, 0, GAIN_CODES[1])
    _whole("TRIM_OFFSET", offset_code, *OFFSET_CODES)

    if test_mode or gain_code == 0 or raw in (0, FULL_SCALE):
        return raw
    scaled = raw * (64 // window_us)
    value = offset_code + ((gain_code * scaled + 2**(GAIN_FRACTION_BITS - 1)) >> GAIN_FRACTION_BITS)
    return min(max(value, 0), FULL_SCALE)


def field_offset(raw, window_us, gain_code, offset_code):
    """TRIM_OFFSET moved so that a test-mode conversion of 1.000 V on VFORCE reads 1000 mV."""
    _count("raw count at 1.000 V", raw)
    if gain_code == 0:
        raise TrimRejected("the part is not trimmed (TRIM_GAIN is 0)")
    offset = offset_code + FIELD_VOLTS_MV - reading(raw, window_us, gain_code, offset_code)
    return _whole("updated offset", offset, *OFFSET_CODES)


def screen_reading(count):
    """Reject a part whose trimmed reading of 1.000 V misses it by more than the limit."""
    _whole("COUNT", count, 0, FULL_SCALE)
    error = count - FIELD_VOLTS_MV
    if abs(error) > SCREEN_LIMIT_MV:
        raise TrimRejected(f"COUNT {count} at 1.000 V is {error:+d} mV off, more than {SCREEN_LIMIT_MV} mV")
    return error


def _integers(words):
    try:
        return [int(word, 10) for word in words]
    except ValueError:
        raise TrimRejected(f"not a whole number among {' '.join(words)}") from None


def main(argv):
    if len(argv) == 3 and argv[0] in ("codes", "field"):
        n_a, n_b = _integers(argv[1:])
        gain_code, offset_code = codes(n_a, n_b)
        if argv[0] == "codes":
            screen(n_a, n_b, gain_code, offset_code)
        else:
            screen(n_a, n_b, gain_code, offset_code, FIELD_RANGES, "field")
        print(f"TRIM_GAIN = {gain_code}")
        print(f"TRIM_OFFSET = {offset_code}")
        print(f"gain = {gain_mv(gain_code):.6f} mV per 64 us count")
    elif len(argv) == 5 and argv[0] == "read":
        raw, window_us, gain_code, offset_code = _integers(argv[1:])
        value = reading(raw, window_us, gain_code, offset_code)
        unit = "mV" if gain_code and raw not in (0, FULL_SCALE) else "raw count"
        print(f"COUNT = {value} ({unit})")
    elif len(argv) == 2 and argv[0] == "screen":
        (count,) = _integers(argv[1:])
        print(f"pass: {screen_reading(count):+d} mV at 1.000 V")
    else:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except TrimRejected as error:
        print(f"rejected: {error}", file=sys.stderr)
        sys.exit(1)
