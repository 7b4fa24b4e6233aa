import numpy
import pytest

from measure import records, small_input

LEVELS = (-16.0, 0.3, -0.3, 0.8, -0.8, 3.2, -3.2, 16.0)
GAIN = 0.88


def straight(offset=0.02):
    return [offset + GAIN * level for level in LEVELS]


def test_straight_line_has_no_departure():
    slope, found = small_input.departures(LEVELS, straight())
    assert slope == pytest.approx(GAIN)
    assert small_input.largest(found) == pytest.approx(0, abs=1e-12)
    assert [level for level, _ in found] == list(LEVELS[1:-1])


def test_one_bent_level_reads_its_bend():
    phases = straight()
    phases[3] += 0.3
    _, found = small_input.departures(LEVELS, phases)
    assert dict(found)[0.8] == pytest.approx(0.3)
    assert small_input.largest(found) == pytest.approx(0.3)


@pytest.mark.parametrize("first,second", [(1, 6), (6, 1)])
def test_largest_departure_in_both_orders_and_signs(first, second):
    phases = straight()
    phases[first] -= 0.4
    phases[second] += 0.1
    _, found = small_input.departures(LEVELS, phases)
    assert small_input.largest(found) == pytest.approx(0.4)


def test_dead_zone_around_zero_is_found():
    # rings locked together read no phase at the inner levels
    phases = [GAIN * level if abs(level) > 10 else 0.0 for level in LEVELS]
    _, found = small_input.departures(LEVELS, phases)
    assert small_input.largest(found) == pytest.approx(GAIN * 3.2)


def test_outer_levels_set_the_line_whatever_their_place():
    levels = [0.3, 16.0, -0.3, -16.0]
    phases = [GAIN * level for level in levels]
    phases[0] += 0.2
    slope, found = small_input.departures(levels, phases)
    assert slope == pytest.approx(GAIN)
    assert dict(found) == pytest.approx({0.3: 0.2, -0.3: 0.0})


def test_swapped_rings_give_a_negative_gain_and_the_same_departure():
    phases = straight()
    phases[2] += 0.15
    slope, found = small_input.departures(LEVELS, [-value for value in phases])
    assert slope == pytest.approx(-GAIN)
    assert small_input.largest(found) == pytest.approx(0.15)


def test_pair_gain_reads_the_slope_through_opposite_levels():
    phases = straight()
    phases[LEVELS.index(0.8)] += 0.1
    phases[LEVELS.index(-0.8)] -= 0.1
    assert small_input.pair_gain(LEVELS, phases, 0.8) == pytest.approx(GAIN + 0.2 / 1.6)
    assert small_input.pair_gain(LEVELS, phases, 3.2) == pytest.approx(GAIN)


def test_pair_gain_without_its_opposite_level_fails():
    with pytest.raises(records.RecordError):
        small_input.pair_gain(LEVELS, straight(), 1.2)


def test_missing_window_fails():
    with pytest.raises(records.RecordError):
        small_input.departures(LEVELS, straight()[:-1])


def test_equal_outer_levels_fail():
    with pytest.raises(records.RecordError):
        small_input.departures([1.0, 1.0, 1.0], [0.0, 0.1, 0.2])


def test_no_inner_level_fails():
    with pytest.raises(records.RecordError):
        small_input.departures([-16.0, 16.0], [-14.0, 14.0])


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(records.RecordError):
        small_input.main()


def test_testbench_levels_hold_both_signs_below_half_an_lsb_and_outer_levels_of_ten_lsb():
    levels = numpy.array(small_input.LEVELS_MV)
    outer = [levels.min(), levels.max()]
    inner = levels[(levels > outer[0]) & (levels < outer[1])]
    # 0.75 LSB/mV is the smallest gain of the three corners
    assert min(abs(inner)) * GAIN < 0.5
    assert (inner > 0).any() and (inner < 0).any()
    assert max(abs(inner)) * 0.75 >= 2
    assert min(-outer[0], outer[1]) * 0.75 >= 10
