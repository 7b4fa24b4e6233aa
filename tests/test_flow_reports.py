import pathlib

import pytest

from measure import flow
from measure.records import RecordError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_known_metrics():
    assert flow.figures(CASES / "flow_known") == {
        "setup_slack_ns": 0.981443, "hold_slack_ns": 0.192562, "route_violations": 3}


def test_missing_hold_slack_fails():
    with pytest.raises(RecordError, match="finish__timing__hold__ws"):
        flow.figures(CASES / "flow_missing_hold")


def test_garbled_metrics_fail():
    with pytest.raises(RecordError, match="unreadable"):
        flow.figures(CASES / "flow_garbled")


def test_missing_route_metrics_fail(tmp_path):
    (tmp_path / "6_report.json").write_text((CASES / "flow_known" / "6_report.json").read_text())
    with pytest.raises(RecordError, match="5_2_route.json"):
        flow.figures(tmp_path)


def test_slack_given_as_text_fails(tmp_path):
    (tmp_path / "6_report.json").write_text('{"finish__timing__setup__ws": "0.98", "finish__timing__hold__ws": 0.2}')
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(RecordError, match="not a number"):
        flow.figures(tmp_path)


def test_known_async_checks():
    assert flow.async_figures(CASES / "flow_async_known") == {"recovery_slack_ns": 7.2622, "removal_slack_ns": 0.1159,
                                                              "data_hold_slack_ns": 0.1922}


def test_missing_removal_slack_fails():
    with pytest.raises(RecordError, match="no line 'removal_slack_ns = N'"):
        flow.async_figures(CASES / "flow_async_missing_removal")


def test_missing_data_hold_slack_fails(tmp_path):
    text = (CASES / "flow_async_known" / "6_async_checks.rpt").read_text()
    (tmp_path / "6_async_checks.rpt").write_text(text.replace("data_hold_slack_ns = 0.1922\n", "no min path to a data pin\n"))
    with pytest.raises(RecordError, match="no line 'data_hold_slack_ns = N'"):
        flow.async_figures(tmp_path)


def test_garbled_recovery_slack_fails():
    with pytest.raises(RecordError, match="unreadable line 'recovery_slack_ns"):
        flow.async_figures(CASES / "flow_async_garbled")


def test_missing_async_report_fails(tmp_path):
    with pytest.raises(RecordError, match="6_async_checks.rpt: no such report"):
        flow.async_figures(tmp_path)


def test_async_slack_printed_twice_fails(tmp_path):
    text = (CASES / "flow_async_known" / "6_async_checks.rpt").read_text()
    (tmp_path / "6_async_checks.rpt").write_text(text + "removal_slack_ns = 0.5\n")
    with pytest.raises(RecordError, match="printed 2 times"):
        flow.async_figures(tmp_path)
