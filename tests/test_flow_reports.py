from pathlib import Path

import pytest

from measure.flow_reports import ReportError, antenna_count, corner_figures, drc_count, read_report, worst_slack

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def reorder_rows(text, title):
    """The same report with the rows of one group table in reverse order."""
    lines = text.splitlines()
    start = lines.index(title) + 3
    stop = lines.index("", start)
    lines[start:stop] = reversed(lines[start:stop])
    return "\n".join(lines) + "\n"


# routing

def test_drc_known_count():
    assert drc_count(case("drc_two.rpt"), case("route_two.log")) == 2


def test_drc_clean_report_is_empty():
    assert drc_count(case("drc_clean.rpt"), case("route_clean.log")) == 0


def test_drc_count_must_match_last_router_total():
    with pytest.raises(ReportError, match="route log says 0"):
        drc_count(case("drc_two.rpt"), case("route_clean.log"))
    with pytest.raises(ReportError, match="holds 0 violations"):
        drc_count(case("drc_clean.rpt"), case("route_two.log"))


@pytest.mark.parametrize("name", ["drc_garbled.rpt", "drc_truncated.rpt"])
def test_drc_broken_report_fails(name):
    with pytest.raises(ReportError):
        drc_count(case(name), case("route_two.log"))


def test_drc_without_router_total_fails():
    with pytest.raises(ReportError, match="no violation total"):
        drc_count(case("drc_clean.rpt"), "[INFO DRT-0198] Complete detail routing.\n")


# antennas

def test_antenna_nets_counted():
    assert antenna_count(case("timing_corner.log")) == 3


def test_antenna_missing_fails():
    with pytest.raises(ReportError):
        antenna_count(case("route_two.log"))


# timing

def test_corner_known_figures():
    figures = corner_figures(case("timing_corner.log"))
    assert figures["setup"] == pytest.approx(12.4096, abs=1e-6)
    assert figures["hold"] == pytest.approx(-0.0312, abs=1e-6)
    assert figures["electrical"] == 3


@pytest.mark.parametrize("title, worst", [("setup slack by group", 12.4096), ("hold slack by group", -0.0312)])
def test_worst_slack_in_both_orders(title, worst):
    text = case("timing_corner.log")
    reordered = reorder_rows(text, title)
    assert reordered != text
    assert worst_slack(text, title) == pytest.approx(worst, abs=1e-6)
    assert worst_slack(reordered, title) == pytest.approx(worst, abs=1e-6)


def test_infinite_slack_fails():
    with pytest.raises(ReportError, match="finite"):
        corner_figures(case("timing_infinite.log"))


def test_missing_count_fails():
    with pytest.raises(ReportError, match="max capacitance violations"):
        corner_figures(case("timing_no_capacitance.log"))


def test_missing_section_fails():
    text = case("timing_corner.log").replace("hold slack by group\n", "")
    with pytest.raises(ReportError, match="hold slack by group"):
        corner_figures(text)


def test_empty_table_fails():
    text = "setup slack by group\nGroup  Slack\n------------\n\n"
    with pytest.raises(ReportError, match="no path group"):
        worst_slack(text, "setup slack by group")


def test_missing_report_fails():
    assert read_report(CASES / "drc_two.rpt") == case("drc_two.rpt")
    with pytest.raises(ReportError, match="missing"):
        read_report(CASES / "5_route_drc.rpt")
