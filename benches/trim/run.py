"""Trim bench: vco frequencies from ngspice, then conv_ctrl in Icarus trimmed with the tester's codes."""

import os
import subprocess
import sys
import time
from dataclasses import dataclass
from statistics import mean
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.trim import (  # noqa: E402
    Reading, TrimBenchError, check_conditions, field_trims, parse_result, percent_of_span,
    load_tester, read_results, table_frequency, table_mean, trims, worst, worst_by_input)
from model.ngspice import Simulator  # noqa: E402

HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "conv_ctrl.sv"
TESTBENCH = HERE / "trim_tb.sv"
VCO = ROOT / "spice" / "vco.spice"

INPUTS_MV = (700, 800, 900, 1000, 1100, 1200, 1300)
TESTER_TEMP = 27.0
TESTER_VDD = 1.8

# ngspice's time step moves the frequency by about 1e-4 between 0.05 and 0.2 ns, a fifth
# of a count in a 64 us window. The oscillator settled within 0.3 us of EN at tt, ss_cold
# and ff_hot, and the measurement refuses a window in which the period still moves.
TIME_STEP = "0.1n"
STOP_S = 1.2e-6
SETTLED_S = 0.4e-6
# When TSEL rises, ptat's buffer charges VG from 0 V, and at tt it took 0.8 us to come within
# 1 mV and stay, so the temperature channel's window starts later.
CHANNEL_STOP_S = 2.0e-6
CHANNEL_SETTLED_S = 1.2e-6

PHASES = range(8)
WSEL = {16: 0, 32: 1, 64: 2}
TRIM_WINDOW_US = 64


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    test_mode: bool
    vin_mv: int
    vforce_mv: int
    channel: bool = False

    @property
    def span(self):
        return (CHANNEL_SETTLED_S, CHANNEL_STOP_S) if self.channel else (SETTLED_S, STOP_S)


def label(millivolts):
    return f"{millivolts / 1000:.1f}".replace(".", "p")


# The unused input sits at the far end of the range from the one measured, so that a mux
# fault shows.
def parked(millivolts):
    return 1300 if millivolts < 1000 else 700


def forced_run(name, vforce_mv):
    return Run(name, True, parked(vforce_mv), vforce_mv)


def normal_run(vin_mv):
    return Run(f"vin_{label(vin_mv)}", False, vin_mv, parked(vin_mv))


# The temperature channel starts with EN already high, so ptat begins at its operating point
# (ptat_startup covers its start-up). VIN sits at 0 V until TSEL rises, which holds the
# oscillator stopped as in the restart bench, and leaves it stopped if TSEL never takes over.
CHANNEL_RUN = Run("ptat", False, 0, 1300, channel=True)


# ngspice

def deck_body(deck, runs, tester_conditions):
    lines = [f".include {VCO}"]
    if tester_conditions:
        lines += [
            "* the tester's conditions replace the temperature and supplies of the header",
            f".temp {TESTER_TEMP:g}",
            f".param vdd={TESTER_VDD:g}",
            f".param vdd_digital={TESTER_VDD:g}",
        ]
    lines += [
        ".param vin=1.0 vforce=1.0 test_mode=0 channel=0",
        "",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd_digital}",
        "vin vin_src 0 {vin}",
        "rin vin_src vin 10k",
        "vforce vforce_src 0 {vforce}",
        "rforce vforce_src vforce 1k",
        "ven en_src 0 pwl(0 {channel*vdd} 20n {channel*vdd} 21n {vdd})",
        "ren en_src en 50",
        "vtm tm_src 0 {test_mode*vdd_digital}",
        "rtm tm_src tm 50",
        "vtsel tsel_src 0 pwl(0 0 20n 0 21n {channel*vdd_digital})",
        "rtsel tsel_src tsel 50",
        "",
        "xvco vdda 0 vin vforce en tm clkosc tsel vco",
        "* first gate of the logic and the clock net behind it",
        "xfirst clkosc 0 0 vddd vddd clkosc_buf sky130_fd_sc_hd__clkbuf_1",
        "ctree clkosc_buf 0 10f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clkosc) v(xvco.vptat)",
    ]
    for run in runs:
        saved = "v(clkosc) v(xvco.vptat)" if run.channel else "v(clkosc)"
        lines += [
            f"alterparam test_mode={int(run.test_mode)}",
            f"alterparam channel={int(run.channel)}",
            f"alterparam vin={run.vin_mv / 1000:.4f}",
            f"alterparam vforce={run.vforce_mv / 1000:.4f}",
            "reset",
            f"tran {TIME_STEP} {run.span[1]:g}",
            "print @vdda[dc] @vddd[dc] @vin[dc] @vforce[dc] @vtm[dc]",
            f"wrdata {deck}_{run.name} {saved}",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def simulate(simulator, deck, runs, temperature, vdd, vdd_digital, tester_conditions=False):
    """Frequencies of one deck's runs, after its log shows each run at the conditions asked for."""
    title = f"trim: vco at {temperature:g} C and {vdd:g} V, {len(runs)} runs"
    for run in runs:
        (simulator.folder / f"{deck}_{run.name}").unlink(missing_ok=True)
    log = simulator.run(deck, title, deck_body(deck, runs, tester_conditions))
    expected = [{
        "temp": temperature, "vdda": vdd, "vddd": vdd_digital,
        "vin": run.vin_mv / 1000, "vforce": run.vforce_mv / 1000,
        "vtm": vdd_digital if run.test_mode else 0.0,
    } for run in runs]
    check_conditions(log, expected)
    frequencies = {run.name: table_frequency(simulator.folder / f"{deck}_{run.name}", *run.span) for run in runs}
    vptat = {run.name: table_mean(simulator.folder / f"{deck}_{run.name}", "v(xvco.vptat)", *run.span)
             for run in runs if run.channel}
    return frequencies, vptat


# Icarus

def compile_bench(folder):
    image = folder / "trim_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "trim_tb", "-o", str(image), str(RTL), str(TESTBENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "trim_tb.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on the trim testbench:\n{result.stdout}{result.stderr}")
    return image


class Session:
    """One vvp run that takes conversions one at a time, so that later ones can use earlier counts."""

    def __init__(self, image, folder):
        self.log_path = folder / "trim_icarus.log"
        self.requests = open(folder / "trim_requests.txt", "w")
        self.log = open(self.log_path, "w")
        self.errors_path = folder / "trim_icarus.stderr"
        self.errors = open(self.errors_path, "w")
        self.process = subprocess.Popen(["vvp", "-n", str(image)], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=self.errors)
        self.known = {}
        self.counts = {}

    def convert(self, frequency_hz, window_us, test_mode, gain, offset, phase, channel=False):
        period_ns = 1e9 / frequency_hz
        request = f"{period_ns:.9f} {WSEL[window_us]} {int(test_mode)} {int(channel)} {gain} {offset} {phase}"
        if request in self.known:
            return self.known[request]

        number = len(self.counts) + 1
        line = f"{number} {request}\n"
        self.requests.write(line)
        try:
            self.process.stdin.write(line)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"vvp stopped before conversion {number}, see {self.errors_path}") from None
        answer = self.process.stdout.readline()
        if not answer:
            raise BenchError(f"vvp gave no answer to conversion {number}, see {self.errors_path}")
        self.log.write(answer)
        answered, count = parse_result(answer)
        if answered != number:
            raise BenchError(f"vvp answered conversion {answered} to request {number}")
        self.counts[number] = count
        self.known[request] = count
        return count

    def close(self):
        """End the run and read its whole log back; it must agree with every count already used."""
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self.log.write(rest)
        code = self.process.wait()
        for stream in (self.requests, self.log, self.errors):
            stream.close()
        if code != 0:
            raise BenchError(f"vvp exited with {code}, see {self.errors_path}")
        if self.errors_path.read_text().strip():
            raise BenchError(f"vvp wrote to stderr, see {self.errors_path}")
        if read_results(self.log_path.read_text(), self.counts) != self.counts:
            raise BenchError(f"{self.log_path} does not hold the counts that were used")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


# Conversions

def forced_counts(session, frequency_hz, gain=0, offset=0):
    return [session.convert(frequency_hz, TRIM_WINDOW_US, True, gain, offset, phase) for phase in PHASES]


def channel_counts(session, frequency_hz, codes):
    """Temperature-channel COUNTs at 64 us over the phases, with the codes loaded, and the misses
    where a COUNT differs from the same conversion with no codes (TSEL gives the raw count)."""
    counts, misses = [], 0
    for phase in PHASES:
        count = session.convert(frequency_hz, TRIM_WINDOW_US, False, codes.gain, codes.offset, phase, channel=True)
        raw = session.convert(frequency_hz, TRIM_WINDOW_US, False, 0, 0, phase, channel=True)
        counts.append(count)
        if count != raw:
            misses += 1
            print(f"arithmetic miss: TSEL with codes {codes.gain} and {codes.offset} gives COUNT {count}, "
                  f"the raw count is {raw}")
    return counts, misses


def readings(session, frequencies, codes, window_us):
    found = []
    for trim in codes:
        for vin_mv in INPUTS_MV:
            for phase in PHASES:
                count = session.convert(frequencies[vin_mv], window_us, False, trim.gain, trim.offset, phase)
                found.append(Reading(vin_mv, window_us, phase, trim, count))
    return found


def arithmetic_misses(session, frequencies, found):
    """Trimmed COUNTs that differ from the tester's arithmetic applied to the raw count."""
    misses = 0
    for reading in found:
        raw = session.convert(frequencies[reading.input_mv], reading.window_us, False, 0, 0, reading.phase)
        expected = load_tester().reading(raw, reading.window_us, reading.trim.gain, reading.trim.offset)
        if expected != reading.count:
            misses += 1
            if misses <= 5:
                print(f"arithmetic miss: raw {raw} at {reading.window_us} us with {reading.trim.gain} and "
                      f"{reading.trim.offset} gives COUNT {reading.count}, the tester's arithmetic {expected}")
    return misses


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDD_DIGITAL")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_DIGITAL"]))
    except ValueError as error:
        raise BenchError(f"corner conditions are not numbers: {error}") from None


def codes_line(name, found):
    pairs = ", ".join(f"{trim.n_a} and {trim.n_b} give {trim.gain} and {trim.offset}" for trim in found)
    return f"{name}: {pairs}"


def run(sessions):
    started = time.monotonic()
    folder, corner, temperature, vdd, vdd_digital = environment()
    arithmetic = load_tester()
    v_a, v_b, v_field = arithmetic.V_A_MV, arithmetic.V_B_MV, arithmetic.FIELD_VOLTS_MV
    simulator = Simulator.from_environment(folder)

    # ngspice at the corner's conditions, then at the tester's
    forced_runs = [forced_run("a", v_a), forced_run("b", v_b), forced_run("field", v_field)]
    normal_runs = [normal_run(vin_mv) for vin_mv in INPUTS_MV]
    corner_frequencies, corner_vptat = simulate(simulator, "corner", forced_runs + normal_runs + [CHANNEL_RUN],
                                                temperature, vdd, vdd_digital)
    at_tester = (abs(temperature - TESTER_TEMP) < 1e-9 and abs(vdd - TESTER_VDD) < 1e-9
                 and abs(vdd_digital - TESTER_VDD) < 1e-9)
    if at_tester:
        tester_frequencies, tester_vptat = corner_frequencies, corner_vptat
    else:
        tester_frequencies, tester_vptat = simulate(simulator, "tester", forced_runs[:2] + [CHANNEL_RUN], TESTER_TEMP,
                                                    TESTER_VDD, TESTER_VDD, tester_conditions=True)
    analog_s = time.monotonic() - started
    normal = {vin_mv: corner_frequencies[normal_run(vin_mv).name] for vin_mv in INPUTS_MV}

    # Icarus: trim points, codes, then the normal path
    session = Session(compile_bench(folder), folder)
    sessions.append(session)
    counts_a = forced_counts(session, corner_frequencies["a"])
    counts_b = forced_counts(session, corner_frequencies["b"])
    self_trims = trims(counts_a, counts_b)
    if at_tester:
        tester_a, tester_b, tester_trims = counts_a, counts_b, self_trims
    else:
        tester_a = forced_counts(session, tester_frequencies["a"])
        tester_b = forced_counts(session, tester_frequencies["b"])
        tester_trims = trims(tester_a, tester_b)

    updated = []
    for base in tester_trims:
        counts_field = forced_counts(session, corner_frequencies["field"], base.gain, base.offset)
        updated += field_trims([base], counts_field, TRIM_WINDOW_US)

    self_64 = readings(session, normal, self_trims, 64)
    self_16 = readings(session, normal, self_trims, 16)
    tester_64 = readings(session, normal, tester_trims, 64)
    field_64 = readings(session, normal, updated, 64)
    misses = arithmetic_misses(session, normal, self_64 + self_16 + tester_64 + field_64)

    # temperature channel with the tester's codes loaded, at the corner and at the tester
    n_t, channel_misses = channel_counts(session, corner_frequencies["ptat"], tester_trims[0])
    n_t0, tester_channel_misses = channel_counts(session, tester_frequencies["ptat"], tester_trims[0])
    misses += channel_misses + tester_channel_misses
    session.close()

    # figures, printed only once every step has passed
    worst_64, worst_16 = worst(self_64), worst(self_16)
    drift, field = worst(tester_64), worst(field_64)
    figures = {
        "trimmed_error_pct": percent_of_span(worst_64.error_mv, INPUTS_MV),
        "trimmed_error_16us_pct": percent_of_span(worst_16.error_mv, INPUTS_MV),
    }
    for vin_mv, reading in worst_by_input(self_64).items():
        figures[f"error_mv_{label(vin_mv)}"] = reading.error_mv

    # counts and codes of the pairing that gave the worst error
    figures.update({
        "trim_drift_mv": abs(drift.error_mv),
        "field_error_mv": abs(field.error_mv),
        "n_a": worst_64.trim.n_a,
        "n_b": worst_64.trim.n_b,
        "gain_code": worst_64.trim.gain,
        "offset_code": worst_64.trim.offset,
        "tester_n_a": drift.trim.n_a,
        "tester_n_b": drift.trim.n_b,
        "tester_gain_code": drift.trim.gain,
        "tester_offset_code": drift.trim.offset,
        "field_count": field.trim.field_count,
        "field_offset_code": field.trim.offset,
        "f_test_a_mhz": corner_frequencies["a"] / 1e6,
        "f_test_b_mhz": corner_frequencies["b"] / 1e6,
        "f_test_field_mhz": corner_frequencies["field"] / 1e6,
        "tester_f_test_a_mhz": tester_frequencies["a"] / 1e6,
        "tester_f_test_b_mhz": tester_frequencies["b"] / 1e6,
    })
    for vin_mv in INPUTS_MV:
        figures[f"f_{label(vin_mv)}_mhz"] = normal[vin_mv] / 1e6
    figures["arithmetic_misses"] = misses

    figures.update({
        "n_t": n_t[0],
        "n_t0": n_t0[0],
        "vptat_mv": corner_vptat["ptat"] * 1000,
        "tester_vptat_mv": tester_vptat["ptat"] * 1000,
        "f_ptat_mhz": corner_frequencies["ptat"] / 1e6,
    })
    if not at_tester:
        figures["n_t_per_k"] = (mean(n_t) - mean(n_t0)) / (temperature - TESTER_TEMP)

    print(f"trim points {v_a} and {v_b} mV, field point {v_field} mV, corner {corner}")
    print(f"test-mode counts over eight phases: N_A {sorted(set(counts_a))}, N_B {sorted(set(counts_b))}, "
          f"at the tester N_A {sorted(set(tester_a))}, N_B {sorted(set(tester_b))}")
    print(codes_line("self-trim codes", self_trims))
    print(codes_line("tester codes", tester_trims))
    print(f"worst at 64 us: {worst_64.error_mv:+d} mV at {worst_64.input_mv} mV, phase {worst_64.phase}; "
          f"at 16 us: {worst_16.error_mv:+d} mV at {worst_16.input_mv} mV, phase {worst_16.phase}")
    print(f"worst after the tester's trim: {drift.error_mv:+d} mV at {drift.input_mv} mV; after the field "
          f"update: {field.error_mv:+d} mV at {field.input_mv} mV")
    print(f"temperature channel over eight phases: N_T {sorted(set(n_t))} at {temperature:g} C and {vdd:g} V, "
          f"N_T0 {sorted(set(n_t0))} at the tester")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wall time: {time.monotonic() - started:.0f} s, of which ngspice {analog_s:.0f} s, "
          f"{len(session.counts)} Icarus conversions")


def main():
    sessions = []
    try:
        run(sessions)
    except Exception as error:  # any failure, in a simulation or a read, is never a figure
        print(f"trim bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        for session in sessions:
            session.kill()


if __name__ == "__main__":
    main()
