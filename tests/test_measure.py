import pathlib

import numpy
import pytest

import synthetic
from measure import codes, conversion, linearity, phase, records, wake

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SUPPLY = synthetic.SUPPLY


# codes and static figures

def test_known_record_decodes_signed_codes():
    found = codes.decode(records.read(CASES / "conversion_known_inl.txt"), SUPPLY)
    assert [code for _, code in found] == [-240, -118, 3, 121, 240, -238]


def test_known_record_figures():
    found = codes.decode(records.read(CASES / "conversion_known_inl.txt"), SUPPLY)
    assert conversion.figures(found) == {"span_codes": 480, "min_step_codes": 118, "inl_lsb": 3.0, "repeat_diff_codes": 2}


def test_falling_sweep_gives_negative_span_and_step():
    assert codes.span([240, 121, 3, -118, -240]) == -480
    assert codes.smallest_step([240, 121, 3, -118, -240]) == -122


def test_smallest_step_in_both_orders():
    assert codes.smallest_step([0, 10, 60]) == 10
    assert codes.smallest_step([0, 50, 60]) == 10


def test_inl_picks_the_largest_deviation_in_both_orders_and_signs():
    assert codes.endpoint_inl([-200, -97, 0, 104, 200]) == 4.0
    assert codes.endpoint_inl([-200, -104, 0, 97, 200]) == 4.0
    assert codes.endpoint_inl([-200, -100, 0, 100, 200]) == 0.0


def test_truncated_record_fails():
    with pytest.raises(records.RecordError):
        records.read(CASES / "conversion_truncated.txt")


def test_garbled_record_fails():
    with pytest.raises(records.RecordError):
        records.read(CASES / "conversion_garbled.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.read(tmp_path / "absent.txt")


def test_pulse_cut_by_the_end_fails(tmp_path):
    columns = synthetic.code_record([5, 6])
    keep = columns["time"] < 0.375e-6 + 5e-9
    synthetic.write(tmp_path / "cut.txt", {name: values[keep] for name, values in columns.items()})
    with pytest.raises(records.RecordError):
        codes.decode(records.read(tmp_path / "cut.txt"), SUPPLY)


def test_too_few_codes_fail():
    found = [(0.0, 1), (1.0, 2), (2.0, 3), (3.0, 4)]
    with pytest.raises(records.RecordError):
        conversion.figures(found)


# phase behind each code

def test_ring_phases_at_the_last_sample_edge():
    rings = phase.ring_phases(synthetic.window_record((24.3e6, 19.1e6)), SUPPLY)
    assert rings == [(pytest.approx(synthetic.window_phase(24.3e6), abs=1e-3),
                      pytest.approx(synthetic.window_phase(19.1e6), abs=1e-3))]


def test_swapped_rings_swap_the_phases():
    (faster, slower), = phase.ring_phases(synthetic.window_record((24.3e6, 19.1e6)), SUPPLY)
    (slower_again, faster_again), = phase.ring_phases(synthetic.window_record((19.1e6, 24.3e6)), SUPPLY)
    assert faster - slower == pytest.approx(faster_again - slower_again, abs=1e-3)
    assert faster - slower == pytest.approx(22 * 5.2e6 * (800e-9 - 0.3e-9), abs=1e-3)


def test_repeat_difference_in_both_orders():
    assert conversion.repeat_diff_lsb([-199.25, -100, 0, 100, 200, -199.75]) == pytest.approx(0.5)
    assert conversion.repeat_diff_lsb([-199.75, -100, 0, 100, 200, -199.25]) == pytest.approx(-0.5)


def test_repeat_difference_needs_six_windows():
    with pytest.raises(records.RecordError):
        conversion.repeat_diff_lsb([-199.25, -100, 0, 100, 200])


def test_short_window_fails():
    record = synthetic.window_record()
    record["ring_run"][record["time"] > 895.3e-9] = 0
    with pytest.raises(records.RecordError):
        phase.windows(record, SUPPLY)


def test_window_cut_by_the_end_fails():
    record = synthetic.window_record()
    keep = record["time"] < 700e-9
    with pytest.raises(records.RecordError):
        phase.windows({name: values[keep] for name, values in record.items()}, SUPPLY)


def test_missing_tap_fails():
    record = synthetic.window_record()
    del record["tb7"]
    with pytest.raises(records.RecordError):
        phase.ring_phases(record, SUPPLY)


# spectrum

def test_tone_of_known_third_harmonic():
    record = records.read(CASES / "tone_hd3.txt")
    hd3, _ = linearity.differential_hd3(record, 1e6)
    assert hd3 == pytest.approx(-60.0, abs=0.2)


def test_third_harmonic_is_not_the_second():
    hd3, _ = linearity.differential_hd3(synthetic.tone_record(second_dbc=-70.0, third_dbc=-50.0), 1e6)
    assert hd3 == pytest.approx(-50.0, abs=0.2)


def test_double_harmonic_reads_six_db_higher():
    low, _ = linearity.differential_hd3(synthetic.tone_record(third_dbc=-60.0), 1e6)
    high, _ = linearity.differential_hd3(synthetic.tone_record(third_dbc=-60.0 + 20 * numpy.log10(2)), 1e6)
    assert high - low == pytest.approx(6.02, abs=0.1)


@pytest.mark.parametrize("ring_mhz", [24.1, 26.3, 29.7])
def test_tone_under_ring_edges_reads_its_third_harmonic(ring_mhz):
    record = synthetic.ring_tone_record(third_dbc=-64.0, ring_mhz=ring_mhz)
    hd3, margin = linearity.differential_hd3(record, 1e6)
    assert hd3 == pytest.approx(-64.0, abs=1.0)
    assert margin > 10


def test_ramped_fit_holds_the_third_harmonic_at_every_start_of_the_record():
    record = synthetic.ring_tone_record(third_dbc=-64.0, ring_mhz=26.3, periods=4)
    time = record["time"]
    readings = []
    for shift in (0.0, 137e-9, 411e-9, 730e-9):
        keep = (time >= time[0] + shift) & (time <= time[0] + shift + 3.21e-6)
        readings.append(linearity.differential_hd3({name: values[keep] for name, values in record.items()}, 1e6)[0])
    assert max(readings) - min(readings) < 0.3
    assert numpy.mean(readings) == pytest.approx(-64.0, abs=0.5)


def test_record_without_its_ramp_fails():
    record = synthetic.tone_record(tail=0.0)
    with pytest.raises(records.RecordError):
        linearity.differential_hd3(record, 1e6)


def test_swapped_rings_read_the_same_third_harmonic():
    record = synthetic.ring_tone_record(third_dbc=-64.0, ring_mhz=26.3)
    swapped = {"time": record["time"], "ia": record["ib"], "ib": record["ia"]}
    assert linearity.differential_hd3(swapped, 1e6)[0] == pytest.approx(-64.0, abs=1.0)


def test_floor_margin_of_known_tones_beside_the_harmonic():
    record = synthetic.tone_record(second_dbc=-90.0, third_dbc=-60.0)
    phase = 2 * numpy.pi * 1e6 * record["time"]
    for bin_index in (7, 8, 10, 11):
        record["ia"] = record["ia"] + 2.4e-6 * 10 ** (-72 / 20) * numpy.sin(bin_index / 3 * phase + bin_index)
    hd3, margin = linearity.differential_hd3(record, 1e6)
    assert margin == pytest.approx(12.0, abs=0.5)
    assert hd3 == pytest.approx(-60.0, abs=0.5)


def test_too_few_periods_fail():
    with pytest.raises(records.RecordError):
        linearity.differential_hd3(synthetic.tone_record(periods=2), 1e6)


def test_partial_period_record_fails():
    record = synthetic.tone_record(periods=3)
    keep = record["time"] < 2.7e-6
    with pytest.raises(records.RecordError):
        linearity.differential_hd3({name: values[keep] for name, values in record.items()}, 1e6)


def test_record_without_a_ring_current_fails():
    record = synthetic.tone_record()
    del record["ib"]
    with pytest.raises(records.RecordError):
        linearity.differential_hd3(record, 1e6)


def test_record_with_time_going_back_fails():
    record = synthetic.tone_record()
    record["time"] = record["time"].copy()
    record["time"][100] = record["time"][98]
    with pytest.raises(records.RecordError):
        linearity.differential_hd3(record, 1e6)


# wake-up

def test_wake_time_takes_first_code_near_settled():
    found = [(1.3e-6, 200), (2.2e-6, 231), (3.1e-6, 232), (4.0e-6, 232)]
    assert wake.wake_time(0.1e-6, found) == pytest.approx(2.1e-6)


def test_wake_time_with_settled_first():
    found = [(1.3e-6, 230), (2.2e-6, 200), (3.1e-6, 232)]
    assert wake.wake_time(0.1e-6, found) == pytest.approx(1.2e-6)


def test_wake_time_needs_two_codes():
    with pytest.raises(records.RecordError):
        wake.wake_time(0.0, [(1e-6, 3)])


def test_clean_rings_have_no_fault():
    record = synthetic.wake_record()
    assert wake.ring_faults(record, "a", SUPPLY) == []
    assert wake.ring_faults(record, "b", SUPPLY) == []


@pytest.mark.parametrize("fault", ["toggles_held", "late_settle", "latched", "common_mode", "one_lap"])
def test_each_ring_fault_is_found_on_its_ring_only(fault):
    record = synthetic.wake_record(fault)
    assert wake.ring_faults(record, "a", SUPPLY) != []
    assert wake.ring_faults(record, "b", SUPPLY) == []


def test_ring_that_runs_one_lap_and_stalls_is_not_started():
    reasons = wake.ring_faults(synthetic.wake_record("one_lap"), "a", SUPPLY)
    assert len(reasons) == 1 and "not running" in reasons[0]


def test_slow_start_is_judged_against_the_later_rate():
    record = synthetic.wake_record()
    time = record["time"]
    slow = (time > 300e-9) & (time < 500e-9)
    for stage in range(synthetic.STAGES):
        tap = record[f"ta{stage}"]
        record[f"ta{stage}"] = numpy.where(slow, tap[numpy.searchsorted(time, 300e-9 + (time - 300e-9) * 0.5)], tap)
    reasons = wake.ring_faults(record, "a", SUPPLY)
    assert len(reasons) == 1 and "predicts" in reasons[0]


def test_run_too_short_to_measure_fails():
    record = synthetic.wake_record()
    keep = record["time"] < 650e-9
    with pytest.raises(records.RecordError):
        wake.ring_faults({name: values[keep] for name, values in record.items()}, "a", SUPPLY)


def test_macro_instance_is_dropped_from_column_names(tmp_path):
    path = tmp_path / "names.txt"
    path.write_text("time v(xdut.xchan_a.p0) v(xdut.xchan_b.p0) v(xdut.ra) itail\n0 1 2 3 4\n1 1 2 3 4\n2 1 2 3 4\n")
    record = records.read(path)
    assert sorted(record) == ["itail", "ra", "time", "xchan_a.p0", "xchan_b.p0"]


def test_hold_cut_by_the_end_of_the_record_is_no_release():
    record = synthetic.wake_record()
    last = record["time"] > record["time"][-1] - 10e-9
    record["ta0"] = numpy.where(last, synthetic.SUPPLY - record["ta0"], record["ta0"])
    assert wake.ring_faults(record, "a", SUPPLY) == []


def test_one_late_step_is_the_only_reason():
    reasons = wake.ring_faults(synthetic.wake_record("late_settle"), "a", SUPPLY)
    assert len(reasons) == 1 and "within 20 ns" in reasons[0]


def test_tail_error_at_window_open():
    record = synthetic.wake_record()
    expected = 100 * numpy.exp(-(299e-9 - 50e-9) / 100e-9) / (1 - numpy.exp(-(1.2e-6 - 0.5e-9 - 50e-9) / 100e-9))
    assert wake.tail_error_pct(record, 300e-9) == pytest.approx(expected, rel=0.01)


def test_tail_kick_at_the_release_is_not_read():
    record = synthetic.wake_record()
    record["itail"][numpy.searchsorted(record["time"], 300e-9)] *= 0.5
    assert wake.tail_error_pct(record, 300e-9) < 10


# figures printed by the conversion deck

def test_conversion_deck_figures_read_from_the_log(tmp_path):
    log = tmp_path / "conversion.log"
    log.write_text("power_mid = 1.3e-04\nactive_power_uw = 1.3077000000e+02\ntail_headroom_v = 1.449e+00\n")
    assert conversion.deck_figures(log) == {"active_power_uw": pytest.approx(130.77),
                                            "tail_headroom_v": pytest.approx(1.449)}


@pytest.mark.parametrize("text", ["active_power_uw = 1.3e+02\n",
                                  "active_power_uw = 1.3e+02\ntail_headroom_v = nan\n",
                                  "active_power_uw = 1.3e+02\nactive_power_uw = 1.4e+02\ntail_headroom_v = 1.4\n"])
def test_conversion_deck_figures_missing_garbled_or_repeated_fail(tmp_path, text):
    log = tmp_path / "conversion.log"
    log.write_text(text)
    with pytest.raises(records.RecordError):
        conversion.deck_figures(log)
