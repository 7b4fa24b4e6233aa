"""Window phases of single conversions at small inputs, against the line through the two outer levels."""

import numpy

from measure import codes as code_reader
from measure import phase
from measure.records import RecordError, environment, folder, read, run

# differential input of each conversion in the order of the testbench
LEVELS_MV = (0.3, -16.0, -0.3, 1.2, -3.2, 3.2, -1.2, 16.0)
# inner levels whose opposite is also run, for the gain near zero
PAIRS_MV = (0.3, 1.2, 3.2)


def departures(levels, phases):
    """Phase of every inner level less the line through the lowest and the highest level, in LSB."""
    levels = numpy.asarray(levels, dtype=float)
    phases = numpy.asarray(phases, dtype=float)
    if len(levels) != len(phases):
        raise RecordError(f"{len(phases)} windows, {len(levels)} levels expected")
    if len(levels) < 3:
        raise RecordError(f"{len(levels)} levels, at least two outer and one inner needed")
    low, high = numpy.argmin(levels), numpy.argmax(levels)
    if levels[high] <= levels[low]:
        raise RecordError("the outer levels are equal")
    slope = (phases[high] - phases[low]) / (levels[high] - levels[low])
    line = phases[low] + slope * (levels - levels[low])
    inner = numpy.ones(len(levels), dtype=bool)
    inner[[low, high]] = False
    return slope, [(float(level), float(value)) for level, value in zip(levels[inner], (phases - line)[inner])]


def pair_gain(levels, phases, level):
    """Slope through the two windows at +level and -level, in LSB/mV."""
    levels = list(levels)
    for wanted in (level, -level):
        if levels.count(wanted) != 1:
            raise RecordError(f"{levels.count(wanted)} windows at {wanted:g} mV, one expected")
    high, low = levels.index(level), levels.index(-level)
    return (phases[high] - phases[low]) / (2 * level)


def largest(found):
    """Largest departure by magnitude; its sign is dropped."""
    if not found:
        raise RecordError("no inner level")
    return max(abs(value) for _, value in found)


def main():
    supply = float(environment("SIGNOFF_VDD"))
    found = code_reader.decode(read(folder() / "small_input.txt"), supply)
    rings = phase.ring_phases(read(folder() / "small_input_taps.txt"), supply)
    if len(found) != len(LEVELS_MV):
        raise RecordError(f"{len(found)} codes, {len(LEVELS_MV)} expected")
    phases = [a - b for a, b in rings]
    slope, found_departures = departures(LEVELS_MV, phases)
    print("levels_mv: " + " ".join(f"{level:g}" for level in LEVELS_MV))
    print("codes: " + " ".join(str(code) for _, code in found))
    print("phases: " + " ".join(f"{value:.4f}" for value in phases))
    print("ring phases: " + " ".join(f"{a:.4f}/{b:.4f}" for a, b in rings))
    print("departures: " + " ".join(f"{level:g}:{value:+.4f}" for level, value in found_departures))
    print(f"gain_lsb_per_mv = {slope:.5f}")
    # gain near zero against the gain through the outer levels, from each pair of opposite inner levels
    for level in PAIRS_MV:
        name = f"{level:g}".replace(".", "p")
        print(f"gain_ratio_{name}mv = {pair_gain(LEVELS_MV, phases, level) / slope:.4f}")
    print(f"departure_lsb = {largest(found_departures):.4f}")


if __name__ == "__main__":
    run(main, "small_input")
