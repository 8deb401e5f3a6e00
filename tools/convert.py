"""Simulate one conversion of the whole converter at tt and print COUNT and DONE.

Usage: python3 tools/convert.py VIN [WSEL]   (from the project root, after make)
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.counts import decode  # noqa: E402
from measure.waves import read_table  # noqa: E402

LEAVES = ["input_mux", "vi_converter"]
# the drawn core as extracted, with its clamp wells, as the sign-off benches simulate it
CORE = ROOT / "build" / "extracted" / "core_wells.spice"
WINDOW_US = {"00": 16, "01": 32, "10": 64, "11": 64}


def deck(vin, wsel, folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    converter = (ROOT / "spice" / "converter.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "converter.spice").write_text(converter)
    stop = WINDOW_US[wsel] + 3.5
    high = lambda bit: "{vdd_digital}" if bit == "1" else "0"
    lines = [
        "* convert: one conversion at tt",
        f".lib {kit}/libs.tech/combined/sky130.lib.spice tt",
        f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        *[f".include {ROOT}/build/xschem/{leaf}.spice" for leaf in LEAVES],
        f".include {CORE}",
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
        "xdut vdda vddd 0 vin vforce refclk en tm wsel1 wsel0 count11 count10 count9 count8 count7",
        "+ count6 count5 count4 count3 count2 count1 count0 done tp converter",
        "ctp tp 0 1p",
        *[f"ccount{bit} count{bit} 0 20f" for bit in range(12)],
        "cdone done 0 20f",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.2n {stop}u",
        "wrdata convert.txt v(done) " + " ".join(f"v(count{bit})" for bit in range(11, -1, -1)),
        ".endc",
        ".end",
    ]
    path = folder / "convert.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    vin = float(sys.argv[1])
    wsel = sys.argv[2] if len(sys.argv) == 3 else "00"
    if wsel not in WINDOW_US:
        sys.exit(f"WSEL must be two bits, got {wsel!r}")

    folder = ROOT / "build" / "convert"
    folder.mkdir(parents=True, exist_ok=True)
    path = deck(vin, wsel, folder)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / "convert.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed, see {folder / 'convert.log'}")

    table = read_table(folder / "convert.txt")
    done = table["v(done)"][-1] > 0.9
    count = decode([table[f"v(count{bit})"][-1] for bit in range(11, -1, -1)], 1.8)
    print(f"VIN = {vin:.3f} V, window {WINDOW_US[wsel]} us")
    print(f"COUNT = {count}")
    print(f"DONE = {int(done)}")
    if not done:
        sys.exit("DONE did not rise")


if __name__ == "__main__":
    main()
