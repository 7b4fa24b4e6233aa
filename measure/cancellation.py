"""V/I third harmonic with and without the small pair, from two vi_linearity runs at the same corners."""

import argparse
import pathlib

import numpy

from measure import spectrum
from measure.linearity import RAMP_S, TONE_HZ, differential_hd3
from measure.records import RecordError, column, read, run


def fundamental(record, frequency=TONE_HZ, ramp=RAMP_S):
    """Amplitude of the tone in ia - ib, in A, fitted as the linearity measure fits it."""
    time = column(record, "time")
    current = column(record, "ia") - column(record, "ib")
    periods = spectrum.whole_periods(time[time <= time[-1] - ramp], frequency)
    amplitudes, _ = spectrum.harmonic_fit(time, current, frequency, periods, ramp)
    return float(amplitudes[0])


def figures(record):
    """(third harmonic in dBc, floor margin in dB, fundamental in uA) of one record."""
    hd3, margin = differential_hd3(record, TONE_HZ)
    return hd3, margin, fundamental(record) * 1e6


def record_path(out, corner):
    return pathlib.Path(out) / "spec" / "vi_linearity" / corner / "vi_linearity.txt"


def compare(product, variant):
    """Differences of the variant against the product: (third harmonic in dB, fundamental as a ratio)."""
    return variant[0] - product[0], variant[2] / product[2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("product", type=pathlib.Path, help="run folder of the product")
    parser.add_argument("variant", type=pathlib.Path, help="run folder of the variant without the small pair")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    arguments = parser.parse_args(argv)

    rows = []
    for corner in arguments.corners.split(","):
        product = figures(read(record_path(arguments.product, corner)))
        variant = figures(read(record_path(arguments.variant, corner)))
        if not all(numpy.isfinite(product + variant)):
            raise RecordError(f"{corner}: a figure is not finite")
        rows.append((corner, product, variant, *compare(product, variant)))

    print("| Corner | HD3 with small pair (dBc) | HD3 without (dBc) | Difference (dB) "
          "| Floor margin with / without (dB) | Fundamental with / without (uA) | Fundamental ratio |")
    print("|---|---|---|---|---|---|---|")
    for corner, product, variant, difference, ratio in rows:
        print(f"| {corner} | {product[0]:.2f} | {variant[0]:.2f} | {difference:+.2f} "
              f"| {product[1]:.1f} / {variant[1]:.1f} | {product[2]:.3f} / {variant[2]:.3f} | {ratio:.3f} |")


if __name__ == "__main__":
    run(main, "cancellation")
