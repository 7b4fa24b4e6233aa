import pytest

from measure import bench_times, records

REPORT = """Netlist loading time = 0.5
Subckt and Param expansion time = 3.0
Netlist parsing time = 1.5
Transient timepoints = 21309
Total analysis time (seconds) = 144.0
"""


def write_run(spec, bench, corner, logs):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    for name, text in logs.items():
        (folder / name).write_text(text)
        if name not in ("command.log", "post.log", "levels_codes.log"):
            (folder / name).with_suffix(".sp").write_text("deck\n")
    return folder


def test_seconds_add_every_ngspice_log_and_skip_the_others(tmp_path):
    folder = write_run(tmp_path, "conversion", "tt", {"conversion.log": REPORT, "ring_release.log": REPORT,
                                                      "command.log": "codes: 1 2 3\n",
                                                      "levels_codes.log": "- verilator run\n"})
    assert bench_times.run_seconds(folder) == pytest.approx(2 * 149.0)


def test_table_by_bench_and_corner(tmp_path):
    write_run(tmp_path, "wake", "tt", {"run.log": REPORT})
    write_run(tmp_path, "wake", "ff_hot", {"run.log": REPORT.replace("144.0", "44.0")})
    write_run(tmp_path, "logic", "tt", {"command.log": "failures = 0\n"})
    found = bench_times.table(tmp_path)
    assert found == {"wake": {"ff_hot": pytest.approx(49.0), "tt": pytest.approx(149.0)}}


def test_log_without_its_report_fails(tmp_path):
    folder = write_run(tmp_path, "wake", "tt", {"run.log": "Transient timepoints = 21309\n"})
    with pytest.raises(records.RecordError):
        bench_times.run_seconds(folder)


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "wake" / "tt").mkdir(parents=True)
    with pytest.raises(records.RecordError):
        bench_times.table(tmp_path)


def test_mismatch_samples_add_up_at_their_corner(tmp_path):
    write_run(tmp_path, "vi_offset", "tt_sample_1", {"run.log": REPORT})
    write_run(tmp_path, "vi_offset", "tt_sample_2", {"run.log": REPORT})
    assert bench_times.table(tmp_path) == {"vi_offset": {"tt": pytest.approx(298.0)}}
