"""Codes read off the logic's outputs, and the static figures of a level sweep."""

import numpy

from measure.records import RecordError, column

BITS = 10


def decode(record, supply, bits=BITS):
    """(time, code) at the middle of every valid pulse, codes in two's complement."""
    time = column(record, "time")
    high = column(record, "valid") > supply / 2
    rises = numpy.flatnonzero(high[1:] & ~high[:-1]) + 1
    falls = numpy.flatnonzero(~high[1:] & high[:-1]) + 1
    found = []
    for rise in rises:
        after = falls[falls > rise]
        if not len(after):
            raise RecordError(f"the valid pulse at {time[rise] * 1e9:.1f} ns never ends in the record")
        middle = (rise + after[0]) // 2
        word = sum(int(column(record, f"code{bit}")[middle] > supply / 2) << bit for bit in range(bits))
        code = word - (1 << bits) if word >= 1 << (bits - 1) else word
        found.append((float(time[middle]), code))
    return found


def span(codes):
    """Signed span, last level minus first."""
    _need(codes, 2)
    return codes[-1] - codes[0]


def smallest_step(codes):
    """Smallest signed step between adjacent levels; a falling step is negative."""
    _need(codes, 2)
    return int(min(numpy.diff(codes)))


def endpoint_inl(codes):
    """Largest distance from the line through the end codes, for levels evenly spaced in input."""
    _need(codes, 3)
    codes = numpy.asarray(codes, dtype=float)
    line = numpy.linspace(codes[0], codes[-1], len(codes))
    return float(numpy.max(numpy.abs(codes - line)))


def _need(codes, count):
    if len(codes) < count:
        raise RecordError(f"{len(codes)} codes, at least {count} needed")
