"""Results of the Icarus logic bench and reset test, read from their logs."""

import math
import re
from dataclasses import dataclass, field


class LogicLogError(ValueError):
    """A log is cut, garbled or inconsistent with its own total."""


CASE = re.compile(r"(PASS|FAIL) (\w+): (\S.*)")
CASE_TOTAL = re.compile(r"TOTAL (\d+) cases, (\d+) failed")
CHECK = re.compile(r"CHECK (\w+) at (\d+(?:\.\d+)?) ns: (\d+) unknown bits")
CHECK_TOTAL = re.compile(r"TOTAL (\d+) checks, (\d+) unknown bits")

# Below this the oscillator is not ready in time and the logic never opens a
# window; above it a 64 us window saturates. A model frequency outside is an error.
LOWEST_HZ = 1.5e6
HIGHEST_HZ = 60e6


@dataclass
class BenchResult:
    passed: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    @property
    def failures(self):
        return len(self.misses)


@dataclass
class ResetResult:
    checks: list = field(default_factory=list)

    @property
    def unknowns(self):
        return sum(bits for _, bits in self.checks)


def _result_lines(text, name):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise LogicLogError(f"{name}: empty log")
    return lines[:-1], lines[-1]


def read_bench_log(text):
    """Cases of the self-checking bench; the log must end in a total that agrees with them."""
    body, last = _result_lines(text, "bench log")
    total = CASE_TOTAL.fullmatch(last)
    if not total:
        raise LogicLogError(f"bench log ends without its total: {last!r}")

    result = BenchResult()
    seen = set()
    for line in body:
        case = CASE.fullmatch(line)
        if not case:
            raise LogicLogError(f"bench log: unreadable line {line!r}")
        verdict, name, detail = case.groups()
        if name in seen:
            raise LogicLogError(f"bench log: case {name} reported twice")
        seen.add(name)
        if verdict == "PASS":
            result.passed.append(name)
        else:
            result.misses.append((name, detail))

    cases, failed = (int(number) for number in total.groups())
    if cases == 0:
        raise LogicLogError("bench log: no case ran")
    if cases != len(seen) or failed != result.failures:
        raise LogicLogError(
            f"bench log: total says {cases} cases and {failed} failed, "
            f"lines give {len(seen)} and {result.failures}")
    return result


def read_reset_log(text):
    """Unknown output bits at each check of the reset test; the total must agree."""
    body, last = _result_lines(text, "reset log")
    total = CHECK_TOTAL.fullmatch(last)
    if not total:
        raise LogicLogError(f"reset log ends without its total: {last!r}")

    result = ResetResult()
    for line in body:
        check = CHECK.fullmatch(line)
        if not check:
            raise LogicLogError(f"reset log: unreadable line {line!r}")
        result.checks.append((check.group(1), int(check.group(3))))

    checks, unknowns = (int(number) for number in total.groups())
    if checks == 0:
        raise LogicLogError("reset log: no check ran")
    if checks != len(result.checks) or unknowns != result.unknowns:
        raise LogicLogError(
            f"reset log: total says {checks} checks and {unknowns} unknown bits, "
            f"lines give {len(result.checks)} and {result.unknowns}")
    return result


def check_frequencies(frequencies, count):
    """The model's frequencies as floats in Hz, one for each input."""
    values = [float(value) for value in frequencies]
    if len(values) != count:
        raise ValueError(f"model gave {len(values)} frequencies for {count} inputs")
    for value in values:
        if not math.isfinite(value) or not LOWEST_HZ <= value <= HIGHEST_HZ:
            raise ValueError(
                f"model frequency {value!r} Hz is outside {LOWEST_HZ:.3g} to {HIGHEST_HZ:.3g} Hz")
    return values
