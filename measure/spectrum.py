"""Harmonic distortion of a sampled tone."""

import numpy

from measure.records import RecordError

# a coherent tone under a periodic Hann window fills exactly its own bin and one each side
HALF_WIDTH = 1
LEAST_PERIODS = 3


def harmonic_dbc(time, signal, frequency, harmonic=3):
    """Level of one harmonic against the fundamental, from an evenly sampled record of whole periods."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 64:
        raise RecordError(f"{len(time)} samples, too few for a spectrum")
    step = numpy.diff(time)
    if numpy.ptp(step) > 1e-6 * step.mean():
        raise RecordError("the record is not evenly sampled")

    cycles = len(time) * step.mean() * frequency
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < LEAST_PERIODS:
        raise RecordError(f"the record holds {cycles:.4f} periods of the tone, not a whole number of at least {LEAST_PERIODS}")
    cycles = int(round(cycles))
    if harmonic * cycles + HALF_WIDTH >= len(time) // 2:
        raise RecordError("the harmonic lies above half the sample rate")

    window = 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(len(signal)) / len(signal))
    spectrum = numpy.abs(numpy.fft.rfft((signal - signal.mean()) * window)) ** 2

    def power(center):
        return spectrum[center - HALF_WIDTH:center + HALF_WIDTH + 1].sum()

    fundamental = power(cycles)
    if fundamental <= 0:
        raise RecordError("the record carries no tone")
    return float(10 * numpy.log10(power(harmonic * cycles) / fundamental))
