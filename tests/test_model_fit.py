import pathlib

import numpy
import pytest

import synthetic
from measure import model, model_records, records

SUPPLY = synthetic.SUPPLY
RELEASE = 5.05e-9
DECKS = pathlib.Path(model.__file__).resolve().parents[1] / "model"

# a converter and two rings of known coefficients, near the fitted ones at tt
CUBIC = {"a": (8.6e-6, 12e-6, 6e-9, -4.4e-7), "b": (8.4e-6, -12e-6, 6e-9, 4.4e-7)}
FIT_ENDS = [-0.225, 0.225]
RING = {"a": (20.7e6, 1.9e12, -5e16, 2.6e-9, -1e-4), "b": (20.5e6, 1.95e12, -4e16, 2.8e-9, -1.2e-4)}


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


def sweep_points(path=DECKS / "vi_transfer.sp"):
    """Points of the deck's dc line, as ngspice steps them."""
    words = next(line.split() for line in path.read_text().splitlines() if line.startswith("dc "))
    start, stop, step = (float(word.rstrip("m")) * (1e-3 if word.endswith("m") else 1) for word in words[2:5])
    return start + step * numpy.arange(int(numpy.floor((stop - start) / step + 1e-9)) + 1)


def dc_record(path, level=None, coefficients=CUBIC):
    level = sweep_points() if level is None else numpy.asarray(level)
    rows = [level] + [-numpy.polynomial.polynomial.polyval(level, coefficients[ring]) for ring in "ab"]
    numpy.savetxt(path, numpy.column_stack(rows), fmt="%.12e", header=" v-sweep xvi:ra#branch xvi:rb#branch",
                  comments="")


def ring_values(ring, current):
    f0, f1, f2, d0, d1 = RING[ring]
    offset = current - model.RING_CURRENT
    return f0 + f1 * offset + f2 * offset ** 2, d0 + d1 * offset


def release_records(folder, levels):
    """One release record a fit level, each ring at the frequency and delay of its current there."""
    for text, level in levels:
        currents = [numpy.polynomial.polynomial.polyval(level, CUBIC[ring]) for ring in "ab"]
        frequencies, delays = zip(*(ring_values(ring, current) for ring, current in zip("ab", currents)))
        release_record(folder / f"ring_release_{text}.txt", frequencies, delays, currents)


def release_deck(path, levels):
    path.write_text(f"title\n.control\nforeach level {levels}\n  tran 0.2n 255n\nend\n.endc\n.end\n")
    return path


# fit and comparison levels

def test_fit_levels_are_read_from_the_release_deck():
    levels = model.fit_levels()
    assert [value for _, value in levels] == [-0.225, -0.15, -0.05, 0.05, 0.15, 0.225]
    assert [text for text, _ in levels] == ["-0.225", "-0.15", "-0.05", "0.05", "0.15", "0.225"]


def test_fit_levels_exclude_the_comparison_levels():
    fit = [value for _, value in model.fit_levels()]
    distance = min(abs(level - target) for level in fit for target in model.COMPARISON_LEVELS)
    assert distance == pytest.approx(0.025)
    assert min(fit) < min(model.COMPARISON_LEVELS) and max(fit) > max(model.COMPARISON_LEVELS)


def test_dc_sweep_excludes_the_comparison_levels_and_reaches_the_fit_levels():
    points = sweep_points()
    assert len(points) == 48
    distance = min(abs(point - target) for point in points for target in model.COMPARISON_LEVELS)
    assert distance == pytest.approx(0.005, abs=1e-9)
    fit = [value for _, value in model.fit_levels()]
    assert points.min() < min(fit) and points.max() > max(fit)


@pytest.mark.parametrize("levels", ["-0.25 -0.15 -0.05 0.05 0.1 0.25", "-0.2 -0.15 -0.05 0.05 0.15 0.25"])
def test_fit_levels_refuse_a_comparison_level(tmp_path, levels):
    with pytest.raises(records.RecordError):
        model.fit_levels(release_deck(tmp_path / "ring_release.sp", levels))


@pytest.mark.parametrize("levels", ["-0.15 -0.05 0.05 0.15", "-0.25 -0.15 -0.05 0.05 0.15", "-0.25 0.25 0.05"])
def test_fit_levels_refuse_levels_that_leave_full_scale_uncovered_or_too_few(tmp_path, levels):
    with pytest.raises(records.RecordError):
        model.fit_levels(release_deck(tmp_path / "ring_release.sp", levels))


def test_fit_levels_refuse_a_garbled_level(tmp_path):
    with pytest.raises(records.RecordError):
        model.fit_levels(release_deck(tmp_path / "ring_release.sp", "-0.25 -0.15 -0.05x 0.05 0.15 0.25"))


def test_fit_levels_refuse_a_deck_without_its_foreach_line(tmp_path):
    path = tmp_path / "ring_release.sp"
    path.write_text("title\n.control\ntran 0.2n 255n\n.endc\n.end\n")
    with pytest.raises(records.RecordError):
        model.fit_levels(path)


# ring release lines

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


# converter

def test_converter_fit_recovers_the_cubic_of_each_ring(tmp_path):
    dc_record(tmp_path / "vi_transfer.txt")
    fits = model.converter(tmp_path, FIT_ENDS)
    for ring in "ab":
        assert fits[ring][0] == pytest.approx(CUBIC[ring], rel=1e-6, abs=1e-15)
        assert fits[ring][1] < 1e-15
    assert model.ring_current(fits, "a", 0.2) > model.ring_current(fits, "b", 0.2)


def test_converter_refuses_a_sweep_through_a_comparison_level(tmp_path):
    dc_record(tmp_path / "vi_transfer.txt", numpy.linspace(-0.24, 0.24, 49))
    with pytest.raises(records.RecordError):
        model.converter(tmp_path, FIT_ENDS)


def test_converter_refuses_a_sweep_short_of_the_fit_levels(tmp_path):
    dc_record(tmp_path / "vi_transfer.txt", numpy.arange(-0.215, 0.22, 0.01))
    with pytest.raises(records.RecordError):
        model.converter(tmp_path, FIT_ENDS)


def test_converter_refuses_a_short_sweep(tmp_path):
    dc_record(tmp_path / "vi_transfer.txt", numpy.linspace(-0.235, 0.235, 10))
    with pytest.raises(records.RecordError):
        model.converter(tmp_path, FIT_ENDS)


def test_converter_refuses_a_missing_record(tmp_path):
    with pytest.raises(records.RecordError):
        model.converter(tmp_path, FIT_ENDS)


def test_converter_refuses_a_garbled_record(tmp_path):
    path = tmp_path / "vi_transfer.txt"
    dc_record(path)
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e-06", "e-O6", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(records.RecordError):
        model.converter(tmp_path, FIT_ENDS)


# rings and parameters

def test_ring_fit_recovers_known_coefficients_exactly():
    current = model.RING_CURRENT + numpy.linspace(-3e-6, 3e-6, 6)
    frequency, delay = ring_values("a", current)
    coefficients, frequency_residual, delay_residual = model.ring_fit(current, frequency, delay)
    assert coefficients == pytest.approx(RING["a"], rel=1e-6)
    assert frequency_residual < 1e-12 and delay_residual < 1e-20


def test_fit_on_synthetic_records_recovers_the_model_parameters(tmp_path):
    levels = model.fit_levels()
    dc_record(tmp_path / "vi_transfer.txt")
    release_records(tmp_path, levels)
    vi = model.converter(tmp_path, [value for _, value in levels])
    table, held = model.rings(tmp_path, SUPPLY, vi, levels)
    values, residuals = model.parameters(vi, table, held)
    for ring in "ab":
        f0, f1, f2, d0, d1 = RING[ring]
        assert [values[f"vi_{ring}_g{order}"] for order in range(4)] == pytest.approx(CUBIC[ring], rel=1e-6,
                                                                                     abs=1e-15)
        assert values[f"ring_{ring}_f0"] == pytest.approx(f0, rel=1e-4)
        assert values[f"ring_{ring}_f1"] == pytest.approx(f1, rel=2e-3)
        assert values[f"ring_{ring}_f2"] == pytest.approx(f2, rel=5e-2)
        assert values[f"ring_{ring}_d0"] == pytest.approx(d0, abs=5e-12)
        assert values[f"ring_{ring}_d1"] == pytest.approx(d1, rel=2e-2)
        assert residuals[ring][0] < 1e-4
        assert residuals[ring][1] < 5e-12


def test_rings_refuse_a_missing_release_record(tmp_path):
    levels = model.fit_levels()
    dc_record(tmp_path / "vi_transfer.txt")
    release_records(tmp_path, levels)
    (tmp_path / "ring_release_0.15.txt").unlink()
    vi = model.converter(tmp_path, [value for _, value in levels])
    with pytest.raises(records.RecordError):
        model.rings(tmp_path, SUPPLY, vi, levels)


def test_rings_refuse_a_garbled_release_record(tmp_path):
    levels = model.fit_levels()
    dc_record(tmp_path / "vi_transfer.txt")
    release_records(tmp_path, levels)
    path = tmp_path / "ring_release_-0.05.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500] + " 0.9"
    path.write_text("\n".join(lines) + "\n")
    vi = model.converter(tmp_path, [value for _, value in levels])
    with pytest.raises(records.RecordError):
        model.rings(tmp_path, SUPPLY, vi, levels)


def test_parameter_file_names_its_levels_and_reads_back(tmp_path):
    path = tmp_path / "model_params.txt"
    model.write_parameters(path, {"ring_a_f0": 20.7e6, "hold_a": 682}, "tt", FIT_ENDS)
    text = path.read_text()
    assert "# fit levels: -0.225 0.225 V" in text
    assert "# comparison levels: -0.2 -0.1 0 0.1 0.2 V" in text
    assert model_records.read_params(path) == {"ring_a_f0": "2.070000000e+07", "hold_a": "682"}


@pytest.mark.parametrize("argv", [[], ["transistors"]])
def test_model_testbench_needs_its_part(argv):
    with pytest.raises(SystemExit) as failure:
        model.main(argv)
    assert failure.value.code != 0


def test_model_build_is_refused_when_missing_or_built_from_other_sources(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL_BUILD", tmp_path)
    with pytest.raises(records.RecordError, match="no built model testbench"):
        model.built_model()
    (tmp_path / "simulator").write_text("verilator\n")
    (tmp_path / "sources.sha256").write_text("0" * 64 + "\n")
    with pytest.raises(records.RecordError, match="other sources"):
        model.built_model()
    (tmp_path / "sources.sha256").write_text(model.model_sim.sources_digest() + "\n")
    assert model.built_model() == tmp_path
