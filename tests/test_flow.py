from pathlib import Path

import pytest

from rebquad.flow import (count_drc_violations, flow_figures, read_make_variables, read_worst_slacks,
                          route_violations)
from rebquad.records import print_figures
from rebquad.spectrum import MeasurementError

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SLOW = "/pdk/lib/slow.lib"
FAST = "/pdk/lib/fast.lib"


def figures(drc="drc_three.rpt", metrics="route_three.json", slow="sta_slow.rpt", fast="sta_fast.rpt"):
    return flow_figures(CASES / drc, CASES / metrics, CASES / slow, SLOW, CASES / fast, FAST)


def test_known_answer():
    assert figures() == {
        "route_violations": 4,
        "setup_slack_slow_ns": pytest.approx(26.584),
        "hold_slack_slow_ns": pytest.approx(0.6039),
        "setup_slack_fast_ns": pytest.approx(29.6671),
        "hold_slack_fast_ns": pytest.approx(-0.0412),
    }


def test_figures_come_in_the_bench_order():
    assert list(figures()) == ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                               "setup_slack_fast_ns", "hold_slack_fast_ns"]


def test_empty_drc_report_is_clean():
    assert count_drc_violations(CASES / "drc_clean.rpt") == 0
    assert route_violations(CASES / "drc_clean.rpt", CASES / "route_clean.json") == 0


def test_swapped_corners_are_refused():
    with pytest.raises(MeasurementError, match="not timed with"):
        figures(slow="sta_fast.rpt", fast="sta_slow.rpt")


def test_setup_and_hold_are_not_swapped():
    assert read_worst_slacks(CASES / "sta_fast.rpt", FAST) == (pytest.approx(29.6671), pytest.approx(-0.0412))


@pytest.mark.parametrize("drc, metrics, message", [
    ("drc_garbled.rpt", "route_three.json", "unparsed line"),
    ("drc_truncated.rpt", "route_three.json", "without exactly one bbox"),
    ("drc_three.rpt", "route_clean.json", "lists 3 violations"),
    ("drc_clean.rpt", "route_no_antenna.json", "antenna"),
    ("drc_missing.rpt", "route_clean.json", "missing"),
])
def test_bad_route_records_raise(drc, metrics, message):
    with pytest.raises(MeasurementError, match=message):
        route_violations(CASES / drc, CASES / metrics)


@pytest.mark.parametrize("corner, report, message", [
    ("fast", "sta_garbled.rpt", "unparsed line"),
    ("slow", "sta_no_hold.rpt", "lacks the worst min slack"),
    ("slow", "sta_unconstrained.rpt", "no constrained"),
    ("fast", "sta_missing.rpt", "missing"),
])
def test_bad_timing_reports_raise(corner, report, message):
    with pytest.raises(MeasurementError, match=message):
        figures(**{corner: report})


def test_make_variables():
    text = (CASES / "make_variables.log").read_text()
    assert read_make_variables(text, ["SLOW_LIB_FILES", "FAST_LIB_FILES"]) == {
        "SLOW_LIB_FILES": SLOW, "FAST_LIB_FILES": FAST}
    with pytest.raises(MeasurementError, match="REBQUAD_SDC"):
        read_make_variables(text, ["RESULTS_DIR", "REBQUAD_SDC"])


def test_missing_figure_prints_nothing(capsys):
    assert print_figures(lambda: figures(slow="sta_no_hold.rpt"), "flow") == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "lacks the worst min slack" in output.err
