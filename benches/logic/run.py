"""Logic bench: the Icarus bench and reset test of conv_ctrl, clocked at the model's frequencies."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.logic import check_frequencies, read_bench_log, read_reset_log  # noqa: E402
from measure.post.common import run_folder  # noqa: E402

INPUTS = [0.7, 1.0, 1.3]
RTL = ROOT / "rtl" / "conv_ctrl.sv"
HERE = Path(__file__).resolve().parent


class BenchError(RuntimeError):
    pass


def compile_bench(top, folder):
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(RTL), str(HERE / f"{top}.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, plusargs=()):
    log = image.with_suffix(".log")
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp {image.name} exited with {result.returncode}, see {log}")
    if result.stderr.strip():
        raise BenchError(f"vvp {image.name} wrote to stderr, see {log}")
    return result.stdout


def model_frequencies(folder):
    import model

    run_dir = folder / "model"
    run_dir.mkdir(exist_ok=True)
    return check_frequencies(model.frequencies(INPUTS, run_dir), len(INPUTS))


def main():
    folder = run_folder()

    bench = compile_bench("conv_ctrl_tb", folder)
    reset = compile_bench("conv_ctrl_reset_tb", folder)

    low, mid, high = model_frequencies(folder)
    print(f"model: {low * 1e-6:.3f}, {mid * 1e-6:.3f} and {high * 1e-6:.3f} MHz at 0.7, 1.0 and 1.3 V")

    plusargs = [f"+f_low_hz={low:.9e}", f"+f_mid_hz={mid:.9e}", f"+f_high_hz={high:.9e}"]
    cases = read_bench_log(simulate(bench, plusargs))
    checks = read_reset_log(simulate(reset))

    for name, reason in cases.misses:
        print(f"miss {name}: {reason}")
    print(f"failures = {cases.failures}")
    print(f"reset_unknowns = {checks.unknowns}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # a crash anywhere, the model's included, is never a zero
        print(f"logic bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
