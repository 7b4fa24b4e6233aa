"""Third harmonic of the V/I converter's differential ring current."""

from measure import spectrum
from measure.records import column, folder, read, run

TONE_HZ = 1e6
# Over three periods with 200 ns ramps the third harmonic moved by at most 0.04 dB with the start of the
# record, where the plain fit over six periods scattered by 0.5 dB at tt and 0.75 dB at ss_cold
# (Integration settings, Currents integrated over ring edges).
RAMP_S = 200e-9


def differential_hd3(record, frequency, ramp=RAMP_S):
    """(third harmonic in dBc, margin of the floor beside it in dB) of ia - ib."""
    time = column(record, "time")
    current = column(record, "ia") - column(record, "ib")
    periods = spectrum.whole_periods(time[time <= time[-1] - ramp], frequency)
    amplitudes, coefficient = spectrum.harmonic_fit(time, current, frequency, periods, ramp)
    return spectrum.harmonic_dbc(amplitudes), spectrum.floor_margin_db(coefficient, periods)


def main():
    hd3, margin = differential_hd3(read(folder() / "vi_linearity.txt"), TONE_HZ)
    print(f"hd3_dbc = {hd3:.2f}")
    print(f"floor_margin_db = {margin:.2f}")


if __name__ == "__main__":
    run(main, "linearity")
