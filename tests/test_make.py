import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# targets that simulate the drawn blocks, the default one first
# make cancellation is left out, because it compares two schematic cores and simulates no layout.
SIMULATING = ("all", "conversion", "ring_gain", "signoff", "crossings", "mismatch", "mismatch_rings",
              "mismatch_small_input", "mismatch_offset", "rails", "noise")
DRAWS_LAYOUT = (re.compile(r"source layout/vi_core\.tcl"), re.compile(r"source layout/ring_channel\.tcl"))
SIMULATES = re.compile(r"\bsignoff (sim|run)\b")


def dry_run(folder, target):
    """Commands that make would run for target from nothing built, in order."""
    make = shutil.which("make")
    if make is None:
        pytest.fail("make is not installed")
    result = subprocess.run([make, "-n", "-B", "-C", str(folder), target, "SIGNOFF=signoff"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first(lines, pattern):
    return next((number for number, line in enumerate(lines) if pattern.search(line)), None)


def draws_before_simulating(lines):
    simulation = first(lines, SIMULATES)
    if simulation is None:
        pytest.fail("no simulation in the dry run")
    drawings = [first(lines, pattern) for pattern in DRAWS_LAYOUT]
    return all(drawing is not None and drawing < simulation for drawing in drawings)


@pytest.mark.parametrize("target", SIMULATING)
def test_target_draws_the_core_before_simulating_it(target):
    assert draws_before_simulating(dry_run(ROOT, target))


def test_a_target_that_skips_the_layout_is_caught(tmp_path):
    (tmp_path / "Makefile").write_text("conversion:\n\tsignoff sim signoff/biltick.toml conversion\n"
                                       "layout:\n\techo 'source layout/vi_core.tcl' | magic\n")
    assert not draws_before_simulating(dry_run(tmp_path, "conversion"))


def test_a_target_that_draws_one_block_only_is_caught(tmp_path):
    (tmp_path / "Makefile").write_text("conversion: layout\n\tsignoff sim signoff/biltick.toml conversion\n"
                                       "layout:\n\techo 'source layout/vi_core.tcl' | magic\n")
    assert not draws_before_simulating(dry_run(tmp_path, "conversion"))
