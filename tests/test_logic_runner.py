import pytest

from measure import logic
from measure.records import RecordError

RUN = """case wake            0 failed
case saturation      2 failed
failures = 2
- Verilator: $finish at 30us
"""


def test_known_line():
    assert logic.count(RUN, "failures", "run.log") == 2
    assert logic.count("reset_unknowns = 0\n", "reset_unknowns", "run.log") == 0


def test_missing_line_fails():
    with pytest.raises(RecordError, match="no line"):
        logic.count(RUN.replace("failures = 2\n", ""), "failures", "run.log")


def test_garbled_line_fails():
    with pytest.raises(RecordError, match="unreadable"):
        logic.count(RUN.replace("failures = 2", "failures = two"), "failures", "run.log")
    with pytest.raises(RecordError, match="unreadable"):
        logic.count("reset_unknowns = -1\n", "reset_unknowns", "run.log")


def test_line_printed_twice_fails():
    with pytest.raises(RecordError, match="2 times"):
        logic.count(RUN + "failures = 0\n", "failures", "run.log")
