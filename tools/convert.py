"""One conversion of the whole converter at tt, with its COUNT and DONE."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.counts import decode  # noqa: E402
from measure.waves import WaveError, read_table  # noqa: E402

# every analog leaf as drawn and extracted, as the sign-off benches simulate them
EXTRACTED = [ROOT / "build" / "extracted" / name for name in
             ("input_mux_folded.spice", "vi_converter_folded.spice", "core_wells.spice")]
WINDOW_US = {"00": 16, "01": 32, "10": 64, "11": 64}
GAIN_BITS = 16
OFFSET_BITS = 12
GAIN_RANGE = (0, 2**GAIN_BITS - 1)
OFFSET_RANGE = (-(2 ** (OFFSET_BITS - 1)), 2 ** (OFFSET_BITS - 1) - 1)
TRIM_DELAY_US = 5.0
PROGRESS_US = 2.0
REFERENCE = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")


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
    try:
        return float(text)
    except ValueError:
        raise InputError(f"VIN must be a voltage in volts, got {text!r}") from None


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


def deck(vin, wsel, gain, offset, folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    converter = (ROOT / "spice" / "converter.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "converter.spice").write_text(converter)
    # the trim's correction may hold DONE back by up to 5 us
    stop = WINDOW_US[wsel] + 3.5 + (TRIM_DELAY_US if gain else 0.0)
    high = lambda bit: "{vdd_digital}" if bit == "1" else "0"
    pins, trim = trim_pins(gain, offset)
    outputs = " ".join(f"v(count{bit})" for bit in range(11, -1, -1))
    lines = [
        "* convert: one conversion at tt",
        f".lib {kit}/libs.tech/combined/sky130.lib.spice tt",
        f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        *[f".include {netlist}" for netlist in EXTRACTED],
        f".include {ROOT}/spice/vco.spice",
        f".include {folder}/converter.spice",
        ".param vdd=1.8 vdd_digital=1.8",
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
        "xdut vdda vddd 0 vin vforce refclk en tm wsel1 wsel0 count11 count10 count9 count8 count7",
        "+ count6 count5 count4 count3 count2 count1 count0 done tp",
        f"+ {' '.join(pins[:GAIN_BITS])}",
        f"+ {' '.join(pins[GAIN_BITS:])} converter",
        "ctp tp 0 1p",
        *[f"ccount{bit} count{bit} 0 20f" for bit in range(12)],
        "cdone done 0 20f",
        # step settings of the conversion bench
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(done) {outputs}",
        f"tran 0.2n {stop}u 0 0.2n",
        f"wrdata convert.txt v(done) {outputs}",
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vin", metavar="VIN", help="input voltage in volts")
    parser.add_argument("wsel", metavar="WSEL", nargs="?", default="00",
                        help="window select, 00 for 16 us, 01 for 32 us, 10 or 11 for 64 us")
    parser.add_argument("--trim-gain", default="0",
                        help=f"TRIM_GAIN code, {GAIN_RANGE[0]} to {GAIN_RANGE[1]}; 0 gives the raw count")
    parser.add_argument("--trim-offset", default="0",
                        help=f"TRIM_OFFSET code in mV, {OFFSET_RANGE[0]} to {OFFSET_RANGE[1]}")
    arguments = parser.parse_args(argv)

    try:
        vin = input_voltage(arguments.vin)
        wsel = window_select(arguments.wsel)
        gain = code(arguments.trim_gain, "TRIM_GAIN", GAIN_RANGE)
        offset = code(arguments.trim_offset, "TRIM_OFFSET", OFFSET_RANGE)
    except InputError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 2

    folder = ROOT / "build" / "convert"
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "convert.txt"
    table.unlink(missing_ok=True)
    path, stop = deck(vin, wsel, gain, offset, folder)
    log = folder / "convert.log"

    print(f"VIN = {vin:.3f} V, window {WINDOW_US[wsel]} us, TRIM_GAIN = {gain}, TRIM_OFFSET = {offset}",
          flush=True)
    start = time.monotonic()
    try:
        status = simulate(path, stop, log)
    except OSError as error:
        print(f"convert: cannot run ngspice: {error}", file=sys.stderr)
        return 1
    if status != 0:
        print(f"convert: ngspice failed (exit {status}), see {log}", file=sys.stderr)
        return 1

    try:
        waves = read_table(table)
        done = waves["v(done)"][-1] > 0.9
        count = decode([waves[f"v(count{bit})"][-1] for bit in range(11, -1, -1)], 1.8)
    except (WaveError, KeyError, ValueError) as error:
        print(f"convert: no COUNT in {table}: {error}", file=sys.stderr)
        return 1

    print(f"ngspice took {time.monotonic() - start:.0f} s")
    if gain == 0:
        print(f"COUNT = {count} (raw count, TRIM_GAIN is 0)")
    elif count in (0, 4095):
        print(f"COUNT = {count} (a timeout or over-range, which the trim passes as it is)")
    else:
        print(f"COUNT = {count} (mV, trimmed)")
    print(f"DONE = {int(done)}")
    if not done:
        print("convert: DONE did not rise", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
