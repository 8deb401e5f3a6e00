"""Figures from the routing, antenna and timing reports of the OpenROAD flow."""

import math
import re
from pathlib import Path


class ReportError(ValueError):
    """A report that is missing, incomplete or not in the expected form."""


DRC_TYPE = re.compile(r"violation type: \S.*")
DRC_DETAIL = re.compile(r"\s+(srcs|comment):.*")
NUMBER = r"-?\d+(?:\.\d+)?"
DRC_BOX = re.compile(
    rf"\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+"
)
ROUTE_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK_ROW = re.compile(r"(\S+)\s+(\S+)")


def read_report(path):
    """Text of a report that the flow must have written."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ReportError(f"{path} is missing") from None


def drc_count(report, route_log):
    """Violations in the detailed router's DRC report.

    The router leaves the report empty when it is clean, so the count must
    agree with the last total that the router printed in its own log.
    """
    count = 0
    in_record = False
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_TYPE.fullmatch(line):
            if in_record:
                raise ReportError(f"DRC report line {number}: violation without a bbox")
            count += 1
            in_record = True
        elif in_record and DRC_DETAIL.fullmatch(line):
            pass
        elif in_record and DRC_BOX.fullmatch(line):
            in_record = False
        else:
            raise ReportError(f"DRC report line {number} not understood: {line!r}")
    if in_record:
        raise ReportError("DRC report ends inside a violation")

    totals = ROUTE_TOTAL.findall(route_log)
    if not totals:
        raise ReportError("the route log has no violation total from the detailed router")
    if int(totals[-1]) != count:
        raise ReportError(f"DRC report holds {count} violations, the route log says {totals[-1]}")
    return count


def antenna_count(log):
    """Nets that break the antenna rule, from one check_antennas run."""
    found = ANTENNA_NETS.findall(log)
    if len(found) != 1:
        raise ReportError(f"expected one antenna net total, found {len(found)}")
    return int(found[0])


def labelled_count(text, label):
    """The integer on the line 'label: N', which must appear exactly once."""
    found = re.findall(rf"^{re.escape(label)}: (\S+)$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one line '{label}: N', found {len(found)}")
    if not found[0].isdigit():
        raise ReportError(f"'{label}' is not a count: {found[0]!r}")
    return int(found[0])


def worst_slack(text, title):
    """Worst slack of the group table that follows the line 'title'.

    The table is OpenSTA's report_checks -format slack_only: a header with
    Group and Slack, a dashed rule, then one row for each path group.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == title]
    if len(starts) != 1:
        raise ReportError(f"expected one '{title}' section, found {len(starts)}")
    body = lines[starts[0] + 1:]
    if len(body) < 2 or body[0].split() != ["Group", "Slack"] or not re.fullmatch(r"-+", body[1].strip()):
        raise ReportError(f"'{title}' has no group table")

    slacks = []
    for line in body[2:]:
        if not line.strip():
            break
        row = SLACK_ROW.fullmatch(line.strip())
        if not row:
            raise ReportError(f"'{title}' row not understood: {line!r}")
        try:
            value = float(row.group(2))
        except ValueError:
            raise ReportError(f"'{title}' row has no slack: {line!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"'{title}' row has no finite slack: {line!r}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"'{title}' lists no path group")
    return min(slacks)


def corner_figures(text):
    """Setup and hold slack and electrical violations of one corner's session."""
    return {
        "setup": worst_slack(text, "setup slack by group"),
        "hold": worst_slack(text, "hold slack by group"),
        "electrical": sum(
            labelled_count(text, f"max {kind} violations")
            for kind in ("slew", "capacitance", "fanout")
        ),
    }
