import numpy
import pytest

import synthetic
from measure import model, records

SUPPLY = synthetic.SUPPLY
RELEASE = 5.05e-9


def release_record(path, frequencies=(25.2e6, 16.2e6), delays=(2.7e-9, 3.4e-9), currents=(11e-6, 6.2e-6),
                   releases=1, step=20e-12):
    """ring_run_source and the taps of two rings, each crossing its n-th step at 22 f (t - release - delay) = n."""
    time = numpy.arange(0, 255e-9, step)
    source = numpy.clip((time - (RELEASE - 50e-12)) / 100e-12, 0, 1)
    if releases == 2:
        source = source * (time < 100e-9) + numpy.clip((time - 150e-9) / 100e-12, 0, 1)
    columns = {"time": time, "ring_run_source": SUPPLY * source}
    for ring, frequency, delay, current in zip("ab", frequencies, delays, currents):
        steps = numpy.maximum(2 * synthetic.STAGES * frequency * (time - RELEASE - delay), 0.5)
        for stage in range(synthetic.STAGES):
            columns[f"t{ring}{stage}"] = synthetic.tap_level(steps, stage)
        columns[f"xvi:r{ring}#branch"] = numpy.full_like(time, -current)
    synthetic.write(path, columns)
    return records.read(path)


def test_release_line_reads_each_ring_in_its_own_column(tmp_path):
    record = release_record(tmp_path / "release.txt")
    fast = model.release_line(record, "a", SUPPLY)
    slow = model.release_line(record, "b", SUPPLY)
    assert fast[0] == pytest.approx(25.2e6, rel=1e-4)
    assert fast[1] == pytest.approx(2.7e-9, abs=5e-12)
    assert fast[2] == pytest.approx(11e-6, rel=1e-6)
    assert slow[0] == pytest.approx(16.2e6, rel=1e-4)
    assert slow[1] == pytest.approx(3.4e-9, abs=5e-12)
    assert slow[2] == pytest.approx(6.2e-6, rel=1e-6)


def test_release_line_in_both_orders(tmp_path):
    record = release_record(tmp_path / "release.txt", frequencies=(16.2e6, 25.2e6), delays=(3.4e-9, 2.7e-9))
    assert model.release_line(record, "a", SUPPLY)[0] == pytest.approx(16.2e6, rel=1e-4)
    assert model.release_line(record, "b", SUPPLY)[0] == pytest.approx(25.2e6, rel=1e-4)


def test_release_line_refuses_two_releases(tmp_path):
    record = release_record(tmp_path / "release.txt", releases=2)
    with pytest.raises(records.RecordError):
        model.release_line(record, "a", SUPPLY)


def test_release_line_refuses_a_ring_too_slow_to_fit(tmp_path):
    record = release_record(tmp_path / "release.txt", frequencies=(25.2e6, 3e6))
    with pytest.raises(records.RecordError):
        model.release_line(record, "b", SUPPLY)


def dc_record(path, points=21, coefficients=((8.6e-6, 12e-6, 6e-9, -4.4e-7), (8.6e-6, -12e-6, 6e-9, 4.4e-7))):
    level = numpy.linspace(-0.2, 0.2, points)
    rows = [level] + [-numpy.polynomial.polynomial.polyval(level, ring) for ring in coefficients]
    numpy.savetxt(path, numpy.column_stack(rows), fmt="%.12e", header=" v-sweep xvi:ra#branch xvi:rb#branch",
                  comments="")


def test_converter_fit_returns_the_cubic_of_each_ring(tmp_path):
    dc_record(tmp_path / "vi_transfer.txt")
    fits = model.converter(tmp_path)
    assert fits["a"][0] == pytest.approx([8.6e-6, 12e-6, 6e-9, -4.4e-7], rel=1e-6, abs=1e-15)
    assert fits["b"][0] == pytest.approx([8.6e-6, -12e-6, 6e-9, 4.4e-7], rel=1e-6, abs=1e-15)
    assert model.ring_current(fits, "a", 0.2) > model.ring_current(fits, "b", 0.2)


def test_converter_refuses_a_short_sweep(tmp_path):
    dc_record(tmp_path / "vi_transfer.txt", points=11)
    with pytest.raises(records.RecordError):
        model.converter(tmp_path)


def test_converter_refuses_a_missing_record(tmp_path):
    with pytest.raises(records.RecordError):
        model.converter(tmp_path)
