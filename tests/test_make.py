import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# targets that simulate the drawn core, the default one first
SIMULATING = ("all", "conversion", "ring_gain", "signoff", "crossings", "mismatch", "mismatch_rings",
              "mismatch_small_input", "rails")
DRAWS_LAYOUT = re.compile(r"source layout/vi_core\.tcl")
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
    drawing = first(lines, DRAWS_LAYOUT)
    return drawing is not None and drawing < simulation


@pytest.mark.parametrize("target", SIMULATING)
def test_target_draws_the_core_before_simulating_it(target):
    assert draws_before_simulating(dry_run(ROOT, target))


def test_a_target_that_skips_the_layout_is_caught(tmp_path):
    (tmp_path / "Makefile").write_text("conversion:\n\tsignoff sim signoff/biltick.toml conversion\n"
                                       "layout:\n\techo 'source layout/vi_core.tcl' | magic\n")
    assert not draws_before_simulating(dry_run(tmp_path, "conversion"))
