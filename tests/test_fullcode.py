import math
import pathlib

import numpy
import pytest

import make_model_cases as cases
from measure import fullcode, model_records, model_sim
from measure.records import RecordError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BOW_CODES = (2 * cases.BOW_HALF_SPAN + 1) * cases.BOW_PER_CODE


def ideal_hits(count=41, per_code=16):
    return numpy.full(count, per_code)


# ramp

def test_ideal_quantizer_has_no_dnl_or_inl():
    levels, codes = cases.bowed_ramp(0.0, half_span=60, per_code=16)
    figures = fullcode.ramp_figures(levels, codes)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["missing_codes"] == 0
    assert (figures["first_code"], figures["last_code"]) == (-60, 60)


def test_bowed_ramp_reads_its_inl_with_its_sign():
    codes = model_sim.read_codes(CASES / "model_ramp_bow.txt", BOW_CODES)
    levels, _ = cases.bowed_ramp(cases.BOW_LSB)
    figures = fullcode.ramp_figures(levels, codes)
    expected = cases.bowed_ramp_inl(cases.BOW_LSB)
    assert expected == pytest.approx(1.47, abs=0.01)
    assert figures["inl_worst_lsb"] == pytest.approx(expected, abs=0.05)
    assert figures["inl_lsb"] == pytest.approx(abs(expected), abs=0.05)
    assert figures["missing_codes"] == 0


def test_ramp_bowed_the_other_way_reads_a_negative_inl():
    levels, codes = cases.bowed_ramp(-cases.BOW_LSB)
    figures = fullcode.ramp_figures(levels, codes)
    assert figures["inl_worst_lsb"] == pytest.approx(cases.bowed_ramp_inl(-cases.BOW_LSB), abs=0.05)
    assert figures["inl_worst_lsb"] < -1.4
    assert figures["inl_lsb"] == pytest.approx(1.47, abs=0.05)


def test_missing_code_is_counted():
    hits = ideal_hits()
    hits[20] += hits[19]
    hits[19] = 0
    figures = fullcode.ramp_figures(*cases.ramp_from_hits(hits, -20))
    assert figures["missing_codes"] == 1
    assert figures["dnl_lsb"] == pytest.approx(1.0)


@pytest.mark.parametrize("wide, narrow", [(8, 30), (30, 8)])
def test_largest_dnl_is_picked_in_both_orders(wide, narrow):
    hits = ideal_hits()
    hits[wide] += 8
    hits[narrow] -= 12
    hits[3] += 4
    figures = fullcode.ramp_figures(*cases.ramp_from_hits(hits, -20))
    assert figures["dnl_lsb"] == pytest.approx(0.75)
    assert figures["dnl_worst_lsb"] == pytest.approx(-0.75)


@pytest.mark.parametrize("shift", [-6, 6])
def test_largest_inl_is_picked_in_both_orders(shift):
    # one code 0.375 LSB wider and its neighbour as much narrower, in either order
    hits = ideal_hits()
    hits[10] += shift
    hits[11] -= shift
    hits[30] += 2
    hits[31] -= 2
    figures = fullcode.ramp_figures(*cases.ramp_from_hits(hits, -20))
    assert figures["inl_lsb"] == pytest.approx(0.375)
    assert figures["inl_worst_lsb"] == pytest.approx(-shift / 16)


def test_end_codes_are_left_out():
    hits = ideal_hits()
    hits[0] = 500
    hits[-1] = 3
    figures = fullcode.ramp_figures(*cases.ramp_from_hits(hits, -20))
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-12)


def test_truncated_code_file_fails():
    with pytest.raises(RecordError):
        model_sim.read_codes(CASES / "model_ramp_truncated.txt", BOW_CODES)


def test_truncated_ramp_fails_against_its_levels():
    codes = model_sim.read_codes(CASES / "model_ramp_truncated.txt", BOW_CODES * 2 // 3)
    levels, _ = cases.bowed_ramp(cases.BOW_LSB)
    with pytest.raises(RecordError):
        fullcode.ramp_figures(levels, codes)


def test_garbled_code_file_fails():
    with pytest.raises(RecordError):
        model_sim.read_codes(CASES / "model_ramp_garbled.txt", BOW_CODES)


def test_garbled_code_fails():
    levels, codes = cases.bowed_ramp(0.0, half_span=60, per_code=16)
    codes = [str(code) for code in codes]
    codes[100] = "1x3"
    with pytest.raises(RecordError):
        fullcode.ramp_figures(levels, codes)


@pytest.mark.parametrize("drop", ["levels", "codes"])
def test_unequal_lengths_fail_in_both_orders(drop):
    levels, codes = cases.bowed_ramp(0.0, half_span=60, per_code=16)
    if drop == "levels":
        levels = levels[:-1]
    else:
        codes = codes[:-1]
    with pytest.raises(RecordError):
        fullcode.ramp_figures(levels, codes)


def test_too_few_levels_fail():
    levels, codes = cases.ramp_from_hits(numpy.full(10, 4), 0)
    with pytest.raises(RecordError):
        fullcode.ramp_figures(levels, codes)


def test_too_few_inner_codes_fail():
    levels, codes = cases.ramp_from_hits(numpy.full(3, 40), 0)
    with pytest.raises(RecordError):
        fullcode.ramp_figures(levels, codes)


@pytest.mark.parametrize("where", ["levels", "codes"])
def test_non_finite_input_fails(where):
    levels, codes = cases.bowed_ramp(0.0, half_span=60, per_code=16)
    levels = levels.copy()
    codes = codes.astype(float)
    if where == "levels":
        levels[50] = numpy.inf
    else:
        codes[50] = numpy.nan
    with pytest.raises(RecordError):
        fullcode.ramp_figures(levels, codes)


def test_uneven_levels_fail():
    levels, codes = cases.bowed_ramp(0.0, half_span=60, per_code=16)
    levels = levels.copy()
    levels[500] += 0.3 * (levels[1] - levels[0])
    with pytest.raises(RecordError):
        fullcode.ramp_figures(levels, codes)


def test_code_outside_ten_bits_fails():
    levels, codes = cases.bowed_ramp(0.0, half_span=60, per_code=16)
    codes = codes.copy()
    codes[-1] = 600
    with pytest.raises(RecordError):
        fullcode.ramp_figures(levels, codes)


# sine

@pytest.mark.parametrize("bits", [8, 10])
def test_ideal_sine_reads_the_quantization_limit(bits):
    codes = cases.sine_codes(2 ** (bits - 1) - 1, bits=bits)
    figures = fullcode.sine_figures(codes, cases.SINE_CYCLES)
    assert figures["sndr_db"] == pytest.approx(6.02 * bits + 1.76, abs=0.5)
    assert figures["enob_bits"] == pytest.approx(bits, abs=0.1)


def test_sine_of_known_third_harmonic():
    codes = model_sim.read_codes(CASES / "model_sine_hd3.txt", cases.SINE_COUNT)
    figures = fullcode.sine_figures(codes, cases.SINE_CYCLES)
    quantization = 1 / (6 * 400 ** 2)
    assert figures["sfdr_db"] == pytest.approx(-cases.HD3_DBC, abs=0.2)
    assert figures["sndr_db"] == pytest.approx(-10 * math.log10(10 ** (cases.HD3_DBC / 10) + quantization), abs=0.3)


@pytest.mark.parametrize("second, third", [(-60.0, -45.0), (-45.0, -60.0)])
def test_largest_spur_sets_sfdr_in_both_orders(second, third):
    codes = cases.sine_codes(400, second_dbc=second, third_dbc=third)
    assert fullcode.sine_figures(codes, cases.SINE_CYCLES)["sfdr_db"] == pytest.approx(45.0, abs=0.2)


@pytest.mark.parametrize("cycles", [128, 0, 2048, 3001])
def test_non_coherent_bin_fails(cycles):
    codes = cases.sine_codes(400)
    with pytest.raises(RecordError):
        fullcode.sine_figures(codes, cycles)


def test_fractional_bin_fails():
    with pytest.raises(RecordError):
        fullcode.sine_figures(cases.sine_codes(400), 127.5)


def test_tone_in_another_bin_fails():
    with pytest.raises(RecordError):
        fullcode.sine_figures(cases.sine_codes(400), 131)


def test_too_few_sine_codes_fail():
    codes = cases.sine_codes(400, count=32, cycles=5)
    with pytest.raises(RecordError):
        fullcode.sine_figures(codes, 5)


def test_non_finite_sine_code_fails():
    codes = cases.sine_codes(400).astype(float)
    codes[7] = numpy.nan
    with pytest.raises(RecordError):
        fullcode.sine_figures(codes, cases.SINE_CYCLES)


def test_truncated_sine_file_fails():
    path = CASES / "model_sine_hd3.txt"
    with pytest.raises(RecordError):
        model_sim.read_codes(path, cases.SINE_COUNT + 1)


# mismatch draws

def test_mismatch_draws_are_fixed_by_their_seed():
    params = {"ring_a_scale": "1", "ring_b_scale": "1", "ring_a_f0": "20.7e6"}
    first = model_records.draw(params, 1)
    assert first == model_records.draw(params, 1)
    assert first != model_records.draw(params, 2)
    assert first["ring_a_f0"] == "20.7e6"
    assert abs(float(first["ring_a_scale"]) - 1) < 5 * 0.0036
    assert abs(float(first["ring_b_scale"]) - 1) < 5 * 0.0033


def test_parameter_file_with_an_unparsed_line_fails(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("# fitted\nring_a_f0 20.7e6\nring_a_f1\n")
    with pytest.raises(RecordError):
        model_records.read_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(RecordError):
        model_records.read_params(tmp_path / "model_params.txt")
