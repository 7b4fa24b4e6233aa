import math

import numpy
import pytest

from measure import noise
from measure.records import RecordError, read

WINDOW = noise.WINDOW_S


def sweep(start, stop, per_decade=20):
    points = int(round(per_decade * math.log10(stop / start))) + 1
    return numpy.logspace(math.log10(start), math.log10(stop), points)


def write(path, columns):
    names = list(columns)
    rows = numpy.column_stack([numpy.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def converter_records(folder, gm=24e-6, total=1.6e-24, source=0.2e-24, offset=3e-9):
    voltage = numpy.linspace(-10e-3, 10e-3, 5)
    frequency = sweep(1, 1e10)
    flat = numpy.ones(frequency.shape)
    transfer = write(folder / "transfer.txt", {"v-sweep": voltage, "idiff": gm * voltage + offset})
    spectrum = write(folder / "spectrum.txt", {
        "frequency": frequency,
        "onoise_spectrum": math.sqrt(total) * flat,
        "onoise_rcolumn_p": math.sqrt(source / 2) * flat,
        "onoise_rcolumn_n": math.sqrt(source / 2) * flat,
    })
    return read(transfer), read(spectrum)


# window and band

def test_window_response_is_one_at_dc_and_nulls_at_multiples_of_the_rate():
    response = noise.window_response(numpy.array([0, 1 / WINDOW, 2 / WINDOW, 1.5 / WINDOW]))
    assert response[:3] == pytest.approx([1, 0, 0], abs=1e-12)
    assert response[3] == pytest.approx((2 / (3 * math.pi)) ** 2)


def test_flat_density_through_the_window_is_half_its_rate():
    frequency = sweep(1, 1e10)
    variance = noise.windowed_variance(frequency, numpy.full(frequency.shape, 4e-24))
    assert variance == pytest.approx(4e-24 / (2 * WINDOW), rel=2e-3)


def test_single_pole_density_over_a_band():
    pole = 2e6
    frequency = sweep(1e3, 1e12)
    density = 1e-12 / (1 + (frequency / pole) ** 2)
    expected = 1e-12 * pole * (math.pi / 2 - math.atan(1e5 / pole) - math.atan(pole / 1e12))
    assert noise.band_variance(frequency, density, 1e5) == pytest.approx(expected, rel=1e-3)


def test_band_is_exact_on_flicker_and_flat_segments():
    frequency = sweep(1e3, 1e6, per_decade=3)
    assert noise.band_variance(frequency, 1 / frequency, 1e3) == pytest.approx(math.log(1e3))
    assert noise.band_variance(frequency, numpy.full(frequency.shape, 2.0), 1e4) == pytest.approx(2 * (1e6 - 1e4))


def test_band_start_outside_the_sweep_fails():
    frequency = sweep(1e6, 1e9)
    with pytest.raises(RecordError):
        noise.band_variance(frequency, numpy.ones(frequency.shape), 1e3)


# converter

def test_converter_noise_is_referred_to_the_input_through_the_window(tmp_path):
    transfer, spectrum = converter_records(tmp_path)
    figures = noise.converter_figures(transfer, spectrum, gain_lsb_per_mv=0.79)
    window_bandwidth = 1 / (2 * WINDOW)
    converter_uv = math.sqrt(1.4e-24 * window_bandwidth) / 24e-6 * 1e6
    assert figures["transconductance_ua_per_v"] == pytest.approx(24.0)
    assert figures["converter_noise_uv"] == pytest.approx(converter_uv, rel=2e-3)
    assert figures["column_noise_uv"] == pytest.approx(math.sqrt(0.2e-24 * window_bandwidth) / 24e-6 * 1e6, rel=2e-3)
    assert figures["converter_noise_lsb"] == pytest.approx(converter_uv * 0.79e-3, rel=2e-3)


def test_converter_without_a_known_gain_gives_no_lsb(tmp_path):
    transfer, spectrum = converter_records(tmp_path)
    assert "converter_noise_lsb" not in noise.converter_figures(transfer, spectrum)


def test_reversed_transfer_fails(tmp_path):
    transfer, spectrum = converter_records(tmp_path, gm=-24e-6)
    with pytest.raises(RecordError):
        noise.converter_figures(transfer, spectrum)


def test_spectrum_without_the_column_shares_fails(tmp_path):
    frequency = sweep(1, 1e10)
    transfer, _ = converter_records(tmp_path)
    path = write(tmp_path / "bare.txt", {"frequency": frequency, "onoise_spectrum": numpy.full(frequency.shape, 1e-12)})
    with pytest.raises(RecordError):
        noise.converter_figures(transfer, read(path))


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("frequency onoise_spectrum\n1e3 1e-12\n1e4 nan\n1e5 1e-12\n")
    with pytest.raises(RecordError):
        read(path)


def test_zero_density_fails(tmp_path):
    frequency = sweep(1, 1e10)
    density = numpy.full(frequency.shape, 1e-12)
    density[5] = 0
    path = write(tmp_path / "zero.txt", {"frequency": frequency, "onoise_spectrum": density})
    with pytest.raises(RecordError):
        noise.power(read(path), "onoise_spectrum")


# ring

def stage_spectrum(folder, noise_v=1e-3):
    frequency = sweep(1e6, 1e11)
    density = noise_v**2 / (frequency[-1] - 1 / WINDOW)
    return write(folder / "ring_stage_noise.txt", {"frequency": frequency, "onoise_spectrum": numpy.full(frequency.shape, math.sqrt(density))})


def test_ring_jitter_adds_as_a_random_walk_over_the_window(tmp_path):
    figures = noise.ring_figures(read(stage_spectrum(tmp_path)), 25e6, 1e9)
    edges = 22 * 25e6 * WINDOW
    taps = 1e-12 * math.sqrt(edges) * 22 * 25e6
    assert figures["stage_noise_mv"] == pytest.approx(1.0, rel=1e-6)
    assert figures["edge_jitter_ps"] == pytest.approx(1.0, rel=1e-6)
    assert figures["window_edges"] == pytest.approx(440)
    assert figures["ring_jitter_taps"] == pytest.approx(taps, rel=1e-6)
    assert figures["pair_jitter_lsb"] == pytest.approx(taps * math.sqrt(2), rel=1e-6)


def test_falling_slew_fails(tmp_path):
    with pytest.raises(RecordError):
        noise.ring_figures(read(stage_spectrum(tmp_path)), 25e6, -1e9)


def test_ring_reads_the_deck_figures_from_its_log(tmp_path, monkeypatch, capsys):
    stage_spectrum(tmp_path)
    (tmp_path / "run.log").write_text("ring_freq_mhz = 2.5e+01\nring_top_v = 8.9e-01\nslew_v_per_ns = 1.0e+00\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise.ring_main()
    assert "edge_jitter_ps = 1\n" in capsys.readouterr().out


def test_ring_log_without_slew_fails(tmp_path, monkeypatch):
    stage_spectrum(tmp_path)
    (tmp_path / "run.log").write_text("ring_freq_mhz = 2.5e+01\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RecordError):
        noise.ring_main()
