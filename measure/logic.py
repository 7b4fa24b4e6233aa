"""Failures of the logic testbench around the real-number model, and unknown outputs of the reset test."""

import pathlib
import subprocess
import sys

from measure.records import RecordError, folder, printed, run

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def sources():
    found = [ROOT / "benches" / "logic" / "biltick_ctrl_tb.sv", ROOT / "model" / "biltick_model.sv"]
    found += sorted((ROOT / "rtl").glob("*.sv"))
    for path in found:
        if not path.is_file():
            raise RecordError(f"{path}: no such source")
    return [str(path) for path in found]


def count(text, name, source):
    """The one count printed as 'name = N'."""
    return printed(text, name, source)


def step(command, log, what):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RecordError(f"{what} stopped with exit code {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def logic_bench(work):
    objects = work / "logic_obj"
    step(["verilator", "--binary", "--timing", "-j", "1",
          "--top-module", "biltick_ctrl_tb", "-Mdir", str(objects), *sources()],
         work / "logic_build.log", "the logic testbench build")
    text = step([str(objects / "Vbiltick_ctrl_tb"), f"+cases={CASES}"], work / "logic_run.log", "the logic testbench")
    return count(text, "failures", work / "logic_run.log")


def reset_test(work):
    program = work / "reset_tb.vvp"
    step(["iverilog", "-g2012", "-o", str(program), str(ROOT / "benches" / "logic" / "biltick_ctrl_reset_tb.v"),
          *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))],
         work / "reset_build.log", "the reset test build")
    text = step(["vvp", "-n", str(program)], work / "reset_run.log", "the reset test")
    return count(text, "reset_unknowns", work / "reset_run.log")


def main():
    work = pathlib.Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else folder()
    work.mkdir(parents=True, exist_ok=True)
    failures = logic_bench(work)
    unknowns = reset_test(work)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    run(main, "logic")
