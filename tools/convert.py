"""One conversion of the whole converter at tt, or a few back-to-back windows, with their COUNTs."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.counts import decode  # noqa: E402
from measure.waves import WaveError, column, read_table  # noqa: E402

# every analog leaf as the sign-off benches simulate it: drawn and extracted, and ptat's schematic
LEAVES = [ROOT / "build" / "extracted" / name for name in
          ("input_mux_folded.spice", "vi_converter_folded.spice", "core_wells.spice")]
LEAVES.append(ROOT / "build" / "xschem" / "ptat.spice")
WINDOW_US = {"00": 16, "01": 32, "10": 64, "11": 64}
SUPPLY = 1.8
# With CONT high we simulate three counts (four window boundaries), because every window
# is a whole transistor transient of about 70 s of CPU per 16 us.
CONT_COUNTS = 3
GAIN_BITS = 16
OFFSET_BITS = 12
GAIN_RANGE = (0, 2**GAIN_BITS - 1)
OFFSET_RANGE = (-(2 ** (OFFSET_BITS - 1)), 2 ** (OFFSET_BITS - 1) - 1)
TRIM_DELAY_US = 5.0
PROGRESS_US = 2.0
REFERENCE = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
# A SEQ code must hold this long to count, and COUNT is read this long after SEQ steps.
HOLD_US = 0.1
RTL = ROOT / "rtl" / "conv_ctrl.sv"
REFCLK_US = 0.25


class InputError(ValueError):
    """An argument that no conversion can be run with."""


def code(text, name, limits):
    """A trim code from its decimal text, inside its field."""
    low, high = limits
    if not re.fullmatch(r"[+-]?[0-9]+", text.strip()):
        raise InputError(f"{name} must be an integer from {low} to {high}, got {text!r}")
    value = int(text)
    if not low <= value <= high:
        raise InputError(f"{name} must be from {low} to {high}, got {value}")
    return value


def window_select(text):
    if text not in WINDOW_US:
        raise InputError(f"WSEL must be two bits (00, 01, 10 or 11), got {text!r}")
    return text


def input_voltage(text):
    """VIN in volts from a plain decimal number, inside the supply."""
    # float() alone would take "nan", "inf" and "1_0"
    if not NUMBER.fullmatch(text.strip()):
        raise InputError(f"VIN must be a number of volts such as 0.75, got {text!r}")
    value = float(text)
    if not (math.isfinite(value) and 0.0 <= value <= SUPPLY):
        raise InputError(f"VIN must be from 0 to {SUPPLY} V (the supply), got {text.strip()} V")
    return value


def continuous(text):
    if text not in ("0", "1"):
        raise InputError(f"CONT must be 0 (one conversion) or 1 (back-to-back windows), got {text!r}")
    return text == "1"


def channel(text):
    if text not in ("0", "1"):
        raise InputError(f"TSEL must be 0 (VIN) or 1 (the temperature channel), got {text!r}")
    return text == "1"


def channel_wake_us(source=RTL):
    """The extra wake wait of conv_ctrl while TSEL is high, from its RTL."""
    found = re.findall(r"localparam\s+int\s+TSEL_WAKE_CYCLES\s*=\s*(\d+)\s*;", Path(source).read_text())
    if len(found) != 1:
        raise ValueError(f"{source} does not give TSEL_WAKE_CYCLES exactly once")
    return int(found[0]) * REFCLK_US


def bits(value, width):
    """Two's complement bits of value, most significant first."""
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def trim_pins(gain, offset):
    """Pin names and source lines for the trim codes, most significant bit first."""
    names, lines = [], []
    for field, value, width in (("trim_gain", gain, GAIN_BITS), ("trim_offset", offset, OFFSET_BITS)):
        for position, level in zip(range(width - 1, -1, -1), bits(value, width)):
            pin = f"{field}{position}"
            names.append(pin)
            if level:
                lines.append(f"v{pin} {pin}_src 0 {{vdd_digital}}")
                lines.append(f"r{pin} {pin}_src {pin} 50")
            else:
                lines.append(f"r{pin} {pin} 0 50")
    return names, lines


def deck(vin, wsel, gain, offset, folder, cont=False, tsel=False):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    converter = (ROOT / "spice" / "converter.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "converter.spice").write_text(converter)
    # The last COUNT comes about 1.25 us after its window, and the trim's correction may
    # hold it back by up to 5 us more.
    windows = CONT_COUNTS if cont else 1
    if tsel:
        stop = windows * WINDOW_US[wsel] + 3.5 + channel_wake_us()
    else:
        stop = windows * WINDOW_US[wsel] + 3.5 + (TRIM_DELAY_US if gain else 0.0)
    high = lambda bit: "{vdd_digital}" if bit == "1" else "0"
    pins, trim = trim_pins(gain, offset)
    if cont:
        mode = ["vcont cont_src 0 {vdd_digital}", "rcont cont_src cont 50"]
    else:
        mode = ["rcont cont 0 50"]
    if tsel:
        mode += ["vtsel tsel_src 0 {vdd_digital}", "rtsel tsel_src tsel 50"]
    else:
        mode += ["rtsel tsel 0 50"]
    outputs = " ".join(["v(done)", *(f"v(count{bit})" for bit in range(11, -1, -1)), "v(seq1)", "v(seq0)"])
    title = f"{CONT_COUNTS} back-to-back windows" if cont else "one conversion"
    lines = [
        f"* convert: {title} at tt",
        f".lib {kit}/libs.tech/combined/sky130.lib.spice tt",
        f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        *[f".include {netlist}" for netlist in LEAVES],
        f".include {ROOT}/spice/vco.spice",
        f".include {folder}/converter.spice",
        f".param vdd={SUPPLY} vdd_digital={SUPPLY}",
        ".temp 27",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd_digital}",
        f"vin vin_src 0 {vin}",
        "rin vin_src vin 10k",
        "vforce vforce_src 0 1.0",
        "rforce vforce_src vforce 1k",
        "vrefclk refclk_src 0 pulse(0 {vdd_digital} 100n 1n 1n 124n 250n)",
        "rrefclk refclk_src refclk 50",
        "ven en_src 0 pwl(0 0 0.1u 0 0.101u {vdd_digital})",
        "ren en_src en 50",
        "rtm tm 0 50",
        f"vwsel1 wsel1_src 0 {high(wsel[0])}",
        "rwsel1 wsel1_src wsel1 50",
        f"vwsel0 wsel0_src 0 {high(wsel[1])}",
        "rwsel0 wsel0_src wsel0 50",
        *trim,
        *mode,
        "xdut vdda vddd 0 vin vforce refclk en tm wsel1 wsel0 count11 count10 count9 count8 count7",
        "+ count6 count5 count4 count3 count2 count1 count0 done tp",
        f"+ {' '.join(pins[:GAIN_BITS])}",
        f"+ {' '.join(pins[GAIN_BITS:])}",
        "+ cont seq1 seq0 tsel converter",
        "ctp tp 0 1p",
        *[f"ccount{bit} count{bit} 0 20f" for bit in range(12)],
        "cdone done 0 20f",
        "cseq1 seq1 0 20f",
        "cseq0 seq0 0 20f",
        # step settings of the conversion bench
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {outputs}",
        f"tran 0.2n {stop}u 0 0.2n",
        f"wrdata convert.txt {outputs}",
        ".endc",
        ".end",
    ]
    path = folder / "convert.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, stop


def simulate(path, stop, log):
    """Run ngspice on the deck and print the simulated time as it goes; return its exit code."""
    # ngspice prints its reference value (simulated time) to stdout in batch mode, but only
    # unbuffered output reaches us while the run is going
    command = ["ngspice", "-b", path.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-o0"] + command
    shown = 0.0
    pending = b""
    with open(log, "wb") as out:
        process = subprocess.Popen(command, cwd=path.parent, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT)
        while True:
            chunk = process.stdout.read1(4096)
            if not chunk:
                break
            out.write(chunk)
            pending += chunk
            # a value is complete once its carriage return has come
            *complete, pending = pending.split(b"\r")
            for piece in complete:
                match = REFERENCE.search(piece)
                try:
                    simulated = float(match.group(1)) * 1e6
                except (AttributeError, ValueError):
                    continue
                if simulated >= shown + PROGRESS_US:
                    shown = PROGRESS_US * int(simulated / PROGRESS_US)
                    print(f"simulated {shown:4.1f} of {stop:.1f} us", flush=True)
            pending = pending[-200:]
        return process.wait()


def level(voltage, vdd):
    """1, 0, or -1 for a voltage between the levels."""
    return np.where(voltage > 0.9 * vdd, 1, np.where(voltage < 0.1 * vdd, 0, -1))


def seq_steps(waves, vdd):
    """Times and values of SEQ after reset and after each step; a code counts once it holds HOLD_US."""
    time = column(waves, "time")
    high, low = (level(column(waves, f"v(seq{bit})"), vdd) for bit in (1, 0))
    code = np.where((high < 0) | (low < 0), -1, 2 * high + low)

    starts = np.concatenate(([0], np.flatnonzero(np.diff(code)) + 1))
    ends = np.append(starts[1:], len(code) - 1)
    held = []
    for first, last in zip(starts, ends):
        value = int(code[first])
        if value < 0 or time[last] - time[first] < HOLD_US * 1e-6:
            continue
        if not held or held[-1][1] != value:
            held.append((float(time[first]), value))
    return held


def held_counts(waves, steps, vdd):
    """[(SEQ, COUNT, time)] read HOLD_US after each of exactly `steps` SEQ steps."""
    held = seq_steps(waves, vdd)
    if not held:
        raise ValueError("SEQ never settled at a level")
    if held[0][1] != 0:
        raise ValueError(f"SEQ started at {held[0][1]}, not 0")
    for (_, before), (moment, after) in zip(held, held[1:]):
        if after != (before + 1) % 4:
            raise ValueError(f"SEQ went from {before} to {after} at {moment * 1e6:.2f} us "
                             f"instead of stepping by one")
    if len(held) - 1 != steps:
        raise ValueError(f"SEQ stepped {len(held) - 1} times, expected {steps}")

    time = column(waves, "time")
    done = column(waves, "v(done)")
    pins = [column(waves, f"v(count{bit})") for bit in range(11, -1, -1)]
    results = []
    for moment, value in held[1:]:
        index = int(np.searchsorted(time, moment + HOLD_US * 1e-6))
        if index >= len(time):
            raise ValueError(f"the table ends before the COUNT of SEQ {value} is held")
        try:
            count = decode([pin[index] for pin in pins], vdd)
        except ValueError as error:
            raise ValueError(f"COUNT of SEQ {value} at {time[index] * 1e6:.2f} us: {error}") from None
        if done[index] < 0.9 * vdd:
            raise ValueError(f"DONE is low while the COUNT of SEQ {value} is held")
        results.append((value, count, float(time[index])))
    return results


def unit(gain, count, tsel=False):
    if tsel:
        return "raw count of VPTAT, TSEL is high"
    if gain == 0:
        return "raw count, TRIM_GAIN is 0"
    if count in (0, 4095):
        return "a timeout or over-range, which the trim passes as it is"
    return "mV, trimmed"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vin", metavar="VIN", help=f"input voltage in volts, 0 to {SUPPLY}")
    parser.add_argument("wsel", metavar="WSEL", nargs="?", default="00",
                        help="window select, 00 for 16 us, 01 for 32 us, 10 or 11 for 64 us")
    parser.add_argument("--trim-gain", default="0",
                        help=f"TRIM_GAIN code, {GAIN_RANGE[0]} to {GAIN_RANGE[1]}; 0 gives the raw count")
    parser.add_argument("--trim-offset", default="0",
                        help=f"TRIM_OFFSET code in mV, {OFFSET_RANGE[0]} to {OFFSET_RANGE[1]}")
    parser.add_argument("--cont", default="0",
                        help=f"1 for {CONT_COUNTS} back-to-back windows, 0 for one conversion")
    parser.add_argument("--tsel", default="0",
                        help="1 to convert the temperature channel (VPTAT) in place of VIN, as a raw count")
    parser.add_argument("--check", action="store_true",
                        help="check the arguments and stop, writing nothing")
    arguments = parser.parse_args(argv)

    try:
        vin = input_voltage(arguments.vin)
        wsel = window_select(arguments.wsel)
        gain = code(arguments.trim_gain, "TRIM_GAIN", GAIN_RANGE)
        offset = code(arguments.trim_offset, "TRIM_OFFSET", OFFSET_RANGE)
        cont = continuous(arguments.cont)
        tsel = channel(arguments.tsel)
    except InputError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 2
    if arguments.check:
        return 0

    # A logic image with other pins than the deck only gets a warning from ngspice, which
    # then runs for minutes on misconnected logic.
    image, source = ROOT / "build" / "rtl" / "conv_ctrl.vvp", ROOT / "rtl" / "conv_ctrl.sv"
    if not image.is_file() or image.stat().st_mtime < source.stat().st_mtime:
        print(f"convert: {image} is missing or older than {source}, run make rtl", file=sys.stderr)
        return 1

    folder = ROOT / "build" / "convert"
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "convert.txt"
    table.unlink(missing_ok=True)
    try:
        path, stop = deck(vin, wsel, gain, offset, folder, cont, tsel)
    except (OSError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    log = folder / "convert.log"

    windows = f"{CONT_COUNTS} back-to-back windows" if cont else "window"
    source = "VPTAT (TSEL = 1)" if tsel else f"VIN = {vin:.3f} V"
    print(f"{source}, {windows} of {WINDOW_US[wsel]} us, TRIM_GAIN = {gain}, "
          f"TRIM_OFFSET = {offset}", flush=True)
    start = time.monotonic()
    try:
        status = simulate(path, stop, log)
    except OSError as error:
        print(f"convert: cannot run ngspice: {error}", file=sys.stderr)
        return 1
    if status != 0:
        print(f"convert: ngspice failed (exit {status}), see {log}", file=sys.stderr)
        return 1
    if log.is_file() and b"mismatched XSPICE/co-simulator" in log.read_bytes():
        print(f"convert: the logic's pins do not match the converter's, see {log}", file=sys.stderr)
        return 1

    try:
        waves = read_table(table)
        done = column(waves, "v(done)", table)[-1] > 0.9 * SUPPLY
    except WaveError as error:
        print(f"convert: no COUNT in {table}: {error}", file=sys.stderr)
        return 1
    print(f"ngspice took {time.monotonic() - start:.0f} s")
    if not done:
        print("DONE = 0")
        print("convert: DONE did not rise", file=sys.stderr)
        return 1

    try:
        results = held_counts(waves, CONT_COUNTS if cont else 1, SUPPLY)
    except (WaveError, ValueError) as error:
        print(f"convert: {table}: {error}", file=sys.stderr)
        return 1

    if cont:
        for number, (seq, count, moment) in enumerate(results, start=1):
            print(f"window {number}: COUNT = {count} at {moment * 1e6:.2f} us, SEQ = {seq}")
        counts = [count for _, count, _ in results]
        mean = sum(counts) / len(counts)
        print(f"mean COUNT = {mean:.2f} over {len(counts)} windows ({unit(gain, round(mean), tsel)})")
    else:
        seq, count, _ = results[0]
        print(f"COUNT = {count} ({unit(gain, count, tsel)})")
        print(f"SEQ = {seq}")
    print("DONE = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
