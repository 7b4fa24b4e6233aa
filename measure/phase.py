"""Phase that each ring advanced over a window, read from its tap crossings."""

import numpy

from measure.records import RecordError, column

STAGES = 11
WINDOW_CYCLES = 80


def crossings(time, signal, level, rising=None):
    """Times where the signal crosses level, linearly interpolated; rising True or False keeps one direction."""
    above = signal > level
    index = numpy.flatnonzero(above[1:] != above[:-1])
    if rising is not None:
        index = index[above[index + 1] == rising]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def windows(record, supply):
    """(first, last) sample edge of every window: the clock edges on which ring_run rises and falls."""
    time = column(record, "time")
    edges = crossings(time, column(record, "clk"), supply / 2, rising=True)
    run = column(record, "ring_run")
    opens = crossings(time, run, supply / 2, rising=True)
    closes = crossings(time, run, supply / 2, rising=False)
    found = []
    for opened in opens:
        later = closes[closes > opened]
        if not len(later):
            raise RecordError(f"the window opened at {opened * 1e9:.1f} ns never closes in the record")
        first = edges[edges <= opened]
        last = edges[edges <= later[0]]
        if not len(first):
            raise RecordError(f"no clock edge before the window at {opened * 1e9:.1f} ns")
        cycles = numpy.count_nonzero((edges > first[-1]) & (edges <= last[-1]))
        if cycles != WINDOW_CYCLES:
            raise RecordError(f"the window at {opened * 1e9:.1f} ns spans {cycles} clock cycles, not {WINDOW_CYCLES}")
        found.append((first[-1], last[-1]))
    if not found:
        raise RecordError("no window in the record")
    return found


def ring_phase(record, ring, supply, first, last):
    """Half-stage steps of one ring from the first to the last sample edge, with the share of the step under way.

    The step under way is timed by the same step one lap earlier, because the
    hold that follows the last edge slows or stops the step after it, and the
    taps rise and fall with different delays.
    """
    time = column(record, "time")
    steps = numpy.sort(numpy.concatenate([crossings(time, column(record, f"t{ring}{stage}"), supply / 2)
                                          for stage in range(STAGES)]))
    inside = steps[(steps > first) & (steps <= last)]
    if len(inside) < 2 * STAGES + 1:
        raise RecordError(f"ring {ring} made {len(inside)} steps in the window that ends at {last * 1e9:.1f} ns, "
                          f"too few to time a lap")
    latest = numpy.searchsorted(steps, last, side="right") - 1
    lap = steps[latest - 2 * STAGES + 1] - steps[latest - 2 * STAGES]
    return len(inside) + (last - steps[latest]) / lap


def ring_phases(record, supply):
    """(ring A, ring B) phase in half-stage steps for every window of the record."""
    return [(ring_phase(record, "a", supply, first, last), ring_phase(record, "b", supply, first, last))
            for first, last in windows(record, supply)]
