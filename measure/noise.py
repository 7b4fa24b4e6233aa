"""Noise estimates from ngspice .noise spectra: the converter seen through the conversion window, and ring jitter."""

import math
import os
import sys

import numpy

from measure.records import RecordError, column, folder, printed, read, run

WINDOW_S = 80 / 100e6
TAPS_PER_PERIOD = 22
# full-scale gain of the conversion in the whole run of commit 464b82c (Datasheet, Gain near zero)
GAIN_LSB_PER_MV = {"tt": 0.790, "ss_cold": 0.750, "ff_hot": 0.875}
COLUMN = ("onoise_rcolumn_p", "onoise_rcolumn_n")
POINTS_PER_NULL = 32
NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"


def power(record, name):
    """One-sided power density of a column of amplitude densities; a value at or below zero fails."""
    density = column(record, name)
    if numpy.any(density <= 0):
        raise RecordError(f"{name}: a noise density at or below zero")
    return density**2


def _log_interpolate(grid, frequency, density):
    return numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(density)))


def window_response(frequency, window=WINDOW_S):
    """Power response of a count over the window to a current at frequency, that of a window-long average."""
    return numpy.sinc(frequency * window) ** 2


def windowed_variance(frequency, density, window=WINDOW_S):
    """Integral over the sweep of a one-sided power density times the window's response."""
    # the sweep is logarithmic, so a linear grid is added that resolves every null of the response
    linear = numpy.arange(frequency[0], frequency[-1], 1 / (POINTS_PER_NULL * window))
    grid = numpy.union1d(frequency, linear)
    return float(numpy.trapezoid(_log_interpolate(grid, frequency, density) * window_response(grid, window), grid))


def band_variance(frequency, density, start):
    """Integral of a one-sided power density from start to the end of the sweep, exact on power-law segments."""
    if not frequency[0] <= start < frequency[-1]:
        raise RecordError(f"the sweep from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not hold {start:.3g} Hz")
    keep = frequency > start
    points = numpy.concatenate([[start], frequency[keep]])
    values = numpy.concatenate([_log_interpolate([start], frequency, density), density[keep]])
    ratio = points[1:] / points[:-1]
    exponent = numpy.log(values[1:] / values[:-1]) / numpy.log(ratio) + 1
    flat = numpy.abs(exponent) < 1e-9
    safe = numpy.where(flat, 1.0, exponent)
    areas = numpy.where(flat, numpy.log(ratio), (ratio**safe - 1) / safe) * values[:-1] * points[:-1]
    return float(numpy.sum(areas))


def transconductance(record):
    """Slope of the differential ring-top current over the differential input (A/V), from a DC sweep."""
    voltage = column(record, "v-sweep")
    current = column(record, "idiff")
    if len(voltage) < 3:
        raise RecordError(f"{len(voltage)} points in the DC sweep, 3 at least expected")
    slope = numpy.polyfit(voltage, current, 1)[0]
    if slope <= 0:
        raise RecordError(f"transconductance {slope:.3g} A/V: a positive input must speed ring A")
    return float(slope)


def converter_figures(transfer, spectrum, gain_lsb_per_mv=None, window=WINDOW_S):
    """Input-referred noise of the converter through the window, with the column model's share apart."""
    frequency = column(spectrum, "frequency")
    total = windowed_variance(frequency, power(spectrum, "onoise_spectrum"), window)
    source = sum(windowed_variance(frequency, power(spectrum, name), window) for name in COLUMN)
    if source >= total:
        raise RecordError("the column resistors make more noise than the whole circuit")
    gm = transconductance(transfer)
    figures = {
        "transconductance_ua_per_v": gm * 1e6,
        "converter_noise_uv": math.sqrt(total - source) / gm * 1e6,
        "column_noise_uv": math.sqrt(source) / gm * 1e6,
        "total_noise_uv": math.sqrt(total) / gm * 1e6,
    }
    if gain_lsb_per_mv is not None:
        figures["converter_noise_lsb"] = figures["converter_noise_uv"] * 1e-3 * gain_lsb_per_mv
        figures["total_noise_lsb"] = figures["total_noise_uv"] * 1e-3 * gain_lsb_per_mv
    return figures


def ring_figures(spectrum, frequency_hz, slew_v_per_s, window=WINDOW_S):
    """Jitter of one ring over the window, from the noise of a stage at its switching point and the slew there."""
    if frequency_hz <= 0 or slew_v_per_s <= 0:
        raise RecordError(f"ring frequency {frequency_hz:.3g} Hz and slew {slew_v_per_s:.3g} V/s must be positive")
    noise_v = math.sqrt(band_variance(column(spectrum, "frequency"), power(spectrum, "onoise_spectrum"), 1 / window))
    edge_s = noise_v / slew_v_per_s
    edges = TAPS_PER_PERIOD * frequency_hz * window
    step_s = 1 / (TAPS_PER_PERIOD * frequency_hz)
    ring_taps = edge_s * math.sqrt(edges) / step_s
    return {
        "stage_noise_mv": noise_v * 1e3,
        "edge_jitter_ps": edge_s * 1e12,
        "window_edges": edges,
        "ring_jitter_taps": ring_taps,
        "pair_jitter_lsb": ring_taps * math.sqrt(2),
    }


def _gain():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    return GAIN_LSB_PER_MV.get(corner)


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def converter_main():
    here = folder()
    _print(converter_figures(read(here / "vi_core_transfer.txt"), read(here / "vi_core_noise.txt"), _gain()))


def ring_main():
    here = folder()
    log = here / "run.log"
    if not log.is_file():
        raise RecordError(f"{log}: no such log")
    text = log.read_text(errors="replace")
    frequency = printed(text, "ring_freq_mhz", log.name, NUMBER, float) * 1e6
    slew = printed(text, "slew_v_per_ns", log.name, NUMBER, float) * 1e9
    _print(ring_figures(read(here / "ring_stage_noise.txt"), frequency, slew))


if __name__ == "__main__":
    parts = {"converter": converter_main, "ring": ring_main}
    if len(sys.argv) != 2 or sys.argv[1] not in parts:
        sys.exit(f"usage: python3 -m measure.noise {' | '.join(parts)}")
    run(parts[sys.argv[1]], f"noise {sys.argv[1]}")
