"""Wake-up time, ring start faults and the tail current at window open, from the wake testbench."""

import numpy

from measure import codes as code_reader
from measure.records import RecordError, column, environment, folder, read, run

STAGES = 11
TOLERANCE_LSB = 2
REQUESTS = 2

# When the hold closes, the edge in flight and the edge launched at stage 0 can each pass a tap once.
HELD_CHANGES_ALLOWED = 2
# a held ring must be still for this long before it is released
STILL_BEFORE_RELEASE = 20e-9
# stages in transition at once in a ring with one edge pair
TRANSITION_STAGES = 3
START_BLANK = 5e-9
START_WINDOW = 200e-9
# A started ring changes its taps at least this share of the rate it keeps later in the same run.
START_SHARE = 0.8

# The release itself kicks the tail current by about 1 % for a nanosecond, so the bias is read just before it.
BEFORE_OPEN = 1e-9


def wake_time(release, found, tolerance=TOLERANCE_LSB):
    """Time from release to the first code within tolerance of the settled (last) code."""
    if len(found) < 2:
        raise RecordError(f"{len(found)} codes after release, at least 2 needed to know the settled code")
    settled = found[-1][1]
    for time, code in found:
        if abs(code - settled) <= tolerance:
            if time <= release:
                raise RecordError("a code came before the release")
            return time - release
    raise AssertionError("unreachable: the last code is within tolerance of itself")


def _intervals(level):
    """(start, end) index pairs where level is high."""
    edges = numpy.flatnonzero(numpy.diff(level.astype(int))) + 1
    bounds = numpy.concatenate(([0] if level[0] else [], edges, [len(level)] if level[-1] else []))
    return list(zip(bounds[0::2].astype(int), bounds[1::2].astype(int)))


def _changes(signal):
    return int(numpy.count_nonzero(numpy.diff(signal.astype(int))))


def ring_faults(record, ring, supply):
    """Reasons that one ring failed to hold or to start differentially; empty when it behaved."""
    time = column(record, "time")
    run = column(record, "ring_run") > supply / 2
    awake = column(record, "bias_en") > supply / 2
    taps = [column(record, f"t{ring}{stage}") > supply / 2 for stage in range(STAGES)]
    top = column(record, f"r{ring}")
    halves = [(column(record, f"xchan_{ring}.p{stage}"), column(record, f"xchan_{ring}.n{stage}"))
              for stage in range(STAGES)]
    reasons = []

    held = ~run & awake
    for begin, end in _intervals(held):
        worst = max(_changes(tap[begin:end]) for tap in taps)
        if worst > HELD_CHANGES_ALLOWED:
            reasons.append(f"a tap changed {worst} times while held from {time[begin] * 1e9:.0f} ns")
        if end == len(time):
            continue
        late = begin + numpy.searchsorted(time[begin:end], time[end - 1] - STILL_BEFORE_RELEASE)
        if max(_changes(tap[late:end]) for tap in taps):
            reasons.append(f"a tap still moved within {STILL_BEFORE_RELEASE * 1e9:.0f} ns of the release at {time[end - 1] * 1e9:.0f} ns")

    runs = [(begin, end) for begin, end in _intervals(run) if begin > 0]
    if not runs:
        raise RecordError(f"ring {ring} was never released")
    for release, stop in runs:
        released = time[release]
        inside = (time > released + START_BLANK) & (time < released + START_WINDOW)
        later = (time >= released + START_WINDOW) & (time < time[stop - 1])
        if time[stop - 1] - released < 2 * START_WINDOW:
            raise RecordError(f"the run from {released * 1e9:.0f} ns is too short to measure the ring's frequency")
        later_span = time[later][-1] - time[later][0]
        rate = sum(_changes(tap[later]) for tap in taps) / later_span
        if rate * later_span < 2 * STAGES:
            reasons.append(f"not running {START_WINDOW * 1e9:.0f} ns after the release at {released * 1e9:.0f} ns")
            continue
        started = sum(_changes(tap[inside]) for tap in taps)
        expected = rate * (START_WINDOW - START_BLANK)
        if started < START_SHARE * expected:
            reasons.append(f"{started} tap changes after the release at {released * 1e9:.0f} ns, "
                           f"where its frequency predicts {expected:.0f}")
            continue
        middle = top[inside] / 2
        same = sum(((p[inside] > middle) == (n[inside] > middle)).astype(int) for p, n in halves)
        if same.max() > TRANSITION_STAGES:
            reasons.append(f"{int(same.max())} stages in common mode after the release at {released * 1e9:.0f} ns")
    return reasons


def tail_error_pct(record, window_open):
    """Tail current just before the first window opens against its value at the end of the record."""
    time = column(record, "time")
    tail = column(record, "itail")
    settled = tail[-1]
    if settled == 0:
        raise RecordError("the tail current is zero at the end of the record")
    if window_open - BEFORE_OPEN < time[0]:
        raise RecordError("the record starts after the first window opens")
    return float(100 * abs(numpy.interp(window_open - BEFORE_OPEN, time, tail) - settled) / abs(settled))


def main():
    supply = float(environment("SIGNOFF_VDD"))
    record = read(folder() / "wake.txt")
    time = column(record, "time")
    asleep = column(record, "sleep") > supply / 2
    falls = numpy.flatnonzero(~asleep[1:] & asleep[:-1]) + 1
    if len(falls) != 1:
        raise RecordError(f"sleep fell {len(falls)} times, once expected")
    release = time[falls[0]]

    found = code_reader.decode(record, supply)
    run = column(record, "ring_run") > supply / 2
    opens = numpy.flatnonzero(run[1:] & ~run[:-1]) + 1
    if not len(opens):
        raise RecordError("no window opened")

    faults = 0
    for ring in ("a", "b"):
        reasons = ring_faults(record, ring, supply)
        for reason in reasons:
            print(f"ring {ring}: {reason}")
        faults += bool(reasons)

    print("codes: " + " ".join(str(code) for _, code in found))
    print(f"wake_us = {wake_time(release, found) * 1e6:.4f}")
    print(f"ring_start_faults = {faults}")
    print(f"tail_error_pct = {tail_error_pct(record, time[opens[0]]):.4f}")
    print(f"missed_codes = {max(REQUESTS - len(found), 0)}")


if __name__ == "__main__":
    run(main, "wake")
