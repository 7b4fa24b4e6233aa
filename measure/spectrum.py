"""Harmonic distortion of a tone from a record at the simulator's own time points."""

import numpy

from measure.records import RecordError

LEAST_PERIODS = 3
HARMONICS = 7


def whole_periods(time, frequency, least=LEAST_PERIODS):
    """Whole periods of the tone that the record holds from its first point."""
    time = numpy.asarray(time, dtype=float)
    if len(time) < 2 or numpy.any(numpy.diff(time) <= 0):
        raise RecordError("time does not rise through the record")
    periods = int(numpy.floor((time[-1] - time[0]) * frequency * (1 + 1e-9)))
    if periods < least:
        raise RecordError(f"the record holds {periods} whole periods of the tone, at least {least} needed")
    return periods


def _cut(time, signal, end):
    """Points up to end, with the signal interpolated at end, and their trapezoid weights."""
    inside = time < end
    last = numpy.interp(end, time, signal)
    time = numpy.append(time[inside], end)
    signal = numpy.append(signal[inside], last)
    steps = numpy.diff(time)
    weights = numpy.concatenate(([steps[0] / 2], (steps[1:] + steps[:-1]) / 2, [steps[-1] / 2]))
    return time, signal, weights


def harmonic_fit(time, signal, frequency, periods, ramp=0.0):
    """Offset, ramp and harmonics 1 to HARMONICS at exactly the tone frequency, fitted over whole periods.

    The fit is weighted by each point's share of time, so that it integrates the
    record as the simulator resolved it. Ring edges are far narrower than any
    uniform sample step, and sampling would fold them onto the tone.
    With ramp above zero the fit spans the whole periods and ramp more, and its
    weights rise and fall linearly over ramp at both ends. No whole number of
    tone periods holds a whole number of ring edges, and the ramps keep the edge
    train cut at the record's ends out of the harmonics and the floor.
    Returns the harmonic amplitudes and a function that gives the record's
    Fourier coefficient at any multiple of 1/(periods/frequency) after the offset and ramp.
    """
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 64:
        raise RecordError(f"{len(time)} samples, too few for a fit")
    length = periods / frequency + ramp
    if time[-1] < time[0] + length * (1 - 1e-9):
        raise RecordError(f"the record ends before {periods} periods and the ramp")
    time, signal, weights = _cut(time, signal, time[0] + length)
    if ramp > 0:
        weights = weights * numpy.clip(numpy.minimum(time - time[0], time[-1] - time) / ramp, 0, 1)
    cycles = (time - time[0]) * frequency
    columns = [numpy.ones_like(cycles), cycles - periods / 2]
    for harmonic in range(1, HARMONICS + 1):
        columns += [numpy.cos(2 * numpy.pi * harmonic * cycles), numpy.sin(2 * numpy.pi * harmonic * cycles)]
    basis = numpy.column_stack(columns)
    root = numpy.sqrt(weights)
    solution = numpy.linalg.lstsq(basis * root[:, None], signal * root, rcond=None)[0]
    amplitudes = numpy.hypot(solution[2::2], solution[3::2])
    if amplitudes[0] <= 0:
        raise RecordError("the record carries no tone")
    residual = signal - basis[:, :2] @ solution[:2]

    def coefficient(index):
        return numpy.sum(weights * residual * numpy.exp(-2j * numpy.pi * index * cycles / periods)) / numpy.sum(weights)

    return amplitudes, coefficient


def harmonic_dbc(amplitudes, harmonic=3):
    return float(20 * numpy.log10(amplitudes[harmonic - 1] / amplitudes[0]))


def floor_margin_db(coefficient, periods, harmonic=3):
    """Level of a harmonic over the median of the bins between its neighbouring harmonics."""
    center = harmonic * periods
    beside = [index for index in range(center - periods + 1, center + periods) if index % periods]
    floor = numpy.median([abs(coefficient(index)) ** 2 for index in beside])
    if floor <= 0:
        raise RecordError("the spectrum beside the harmonic is empty")
    return float(10 * numpy.log10(abs(coefficient(center)) ** 2 / floor))
