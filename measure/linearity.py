"""Third harmonic of the V/I converter's differential ring current."""

from measure import spectrum
from measure.records import column, folder, read, run

TONE_HZ = 1e6


def differential_hd3(record, frequency):
    """(third harmonic in dBc, margin of the floor beside it in dB) of ia - ib."""
    time = column(record, "time")
    current = column(record, "ia") - column(record, "ib")
    periods = spectrum.whole_periods(time, frequency)
    amplitudes, coefficient = spectrum.harmonic_fit(time, current, frequency, periods)
    return spectrum.harmonic_dbc(amplitudes), spectrum.floor_margin_db(coefficient, periods)


def main():
    hd3, margin = differential_hd3(read(folder() / "vi_linearity.txt"), TONE_HZ)
    print(f"hd3_dbc = {hd3:.2f}")
    print(f"floor_margin_db = {margin:.2f}")


if __name__ == "__main__":
    run(main, "linearity")
