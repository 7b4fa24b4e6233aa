import pytest

import synthetic
from measure import cancellation, records


def write_run(folder, corner, **tone):
    path = cancellation.record_path(folder, corner)
    path.parent.mkdir(parents=True)
    synthetic.write(path, synthetic.tone_record(**tone))


def test_fundamental_of_a_known_tone():
    record = synthetic.tone_record(amplitude=3.2e-6)
    assert cancellation.fundamental(record) == pytest.approx(3.2e-6, rel=1e-3)


def test_variant_with_more_gain_and_distortion():
    product = cancellation.figures(synthetic.tone_record(amplitude=2.4e-6, third_dbc=-65.0))
    variant = cancellation.figures(synthetic.tone_record(amplitude=3.2e-6, third_dbc=-48.0))
    difference, ratio = cancellation.compare(product, variant)
    assert difference == pytest.approx(17.0, abs=0.2)
    assert ratio == pytest.approx(4 / 3, rel=1e-3)


def test_table_row_for_each_corner(tmp_path, capsys):
    for corner in ("tt", "ss_cold"):
        write_run(tmp_path / "with", corner, third_dbc=-62.0)
        write_run(tmp_path / "without", corner, third_dbc=-50.0, amplitude=3.0e-6)
    cancellation.main([str(tmp_path / "with"), str(tmp_path / "without"), "--corners", "tt,ss_cold"])
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| tt") or line.startswith("| ss_cold")]
    assert len(rows) == 2
    assert "+12.0" in rows[0]


def test_missing_variant_run_fails(tmp_path):
    write_run(tmp_path / "with", "tt")
    with pytest.raises(records.RecordError):
        cancellation.main([str(tmp_path / "with"), str(tmp_path / "without"), "--corners", "tt"])
