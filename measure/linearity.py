"""Third harmonic of the V/I converter's differential ring current."""

import numpy

from measure.records import RecordError, column, folder, read, run
from measure.spectrum import harmonic_dbc

TONE_HZ = 1e6


def differential_hd3(record, frequency):
    time = column(record, "time")
    current = column(record, "ia") - column(record, "ib")
    step = numpy.median(numpy.diff(time))
    periods = numpy.floor((time[-1] - time[0] + step) * frequency * (1 + 1e-9))
    count = int(round(periods / frequency / step))
    if periods < 1 or count > len(time):
        raise RecordError(f"the record holds less than one period of {frequency:g} Hz")
    return harmonic_dbc(time[:count], current[:count], frequency)


def main():
    print(f"hd3_dbc = {differential_hd3(read(folder() / 'vi_linearity.txt'), TONE_HZ):.2f}")


if __name__ == "__main__":
    run(main, "linearity")
