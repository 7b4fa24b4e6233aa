import pytest

import synthetic
from measure import codes, offset_chain, phase, records

SUPPLY = synthetic.SUPPLY


def test_one_window_gives_its_code_and_phase_difference():
    found = codes.decode(synthetic.code_record([-3]), SUPPLY)
    rings = phase.ring_phases(synthetic.window_record((24.10e6, 24.25e6)), SUPPLY)
    code, difference = offset_chain.single(found, rings)
    assert code == -3
    assert difference == pytest.approx(synthetic.window_phase(24.10e6) - synthetic.window_phase(24.25e6), abs=1e-3)


@pytest.mark.parametrize("found", [[], [(1.84e-6, 0), (2.84e-6, 1)]])
def test_other_than_one_code_fails(found):
    rings = phase.ring_phases(synthetic.window_record(), SUPPLY)
    with pytest.raises(records.RecordError):
        offset_chain.single(found, rings)
