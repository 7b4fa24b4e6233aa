"""Building and running the real-number model's record testbench in Icarus or Verilator."""

import argparse
import hashlib
import pathlib
import subprocess

from measure.records import RecordError, run as run_main

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = "biltick_model_tb"
SIMULATORS = ("icarus", "verilator")
# Verilator builds in about 40 s of CPU and then runs a 4096-level ramp in
# about 3 s, where Icarus needs about two minutes for the same ramp.
SIMULATOR = "verilator"

LEVELS_V = (-0.2, -0.1, 0.0, 0.1, 0.2)
RAMP_COUNT = 4096
SINE_COUNT = 1024
FULL_SCALE_V = 0.2
MODES = ("levels", "ramp", "sine")
# what Icarus and Verilator print on a $fatal or an error, whatever their exit code
FAILURE_MARKS = ("FATAL", "%Fatal", "%Error", "VVP ERROR", "error:")


def sources():
    return [ROOT / "model" / "biltick_model.sv", ROOT / "model" / "biltick_model_tb.sv",
            *sorted((ROOT / "rtl").glob("*.sv"))]


def sources_digest():
    """One digest of every source of the testbench, so that a build can be matched to its sources."""
    digest = hashlib.sha256()
    for path in sources():
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def is_prime(value):
    return value > 1 and all(value % divisor for divisor in range(2, int(value ** 0.5) + 1))


def sine_cycles(count):
    """Periods of the tone in a sine record: the largest prime not above a tenth of the record."""
    cycles = count // 10
    while not is_prime(cycles):
        cycles -= 1
        if cycles < 2:
            raise RecordError(f"a sine record of {count} codes is too short")
    return cycles


def ramp_levels(count=RAMP_COUNT):
    """Input of every ramp conversion, evenly from -FS to +FS inclusive, as the testbench sets it."""
    return [-FULL_SCALE_V + 2 * FULL_SCALE_V * level / (count - 1) for level in range(count)]


def _executable(workdir, simulator):
    if simulator == "icarus":
        return workdir / f"{TOP}.vvp"
    return workdir / "verilator" / TOP


def _call(command, log, cwd):
    try:
        result = subprocess.run([str(word) for word in command], cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"{command[0]} cannot be run: {error}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    marked = [line for line in text.splitlines() if any(mark in line for mark in FAILURE_MARKS)]
    if result.returncode != 0 or marked:
        reason = "\n".join(marked[:4] or text.strip().splitlines()[-4:])
        raise RecordError(f"{pathlib.Path(command[0]).name} failed with exit code {result.returncode}, see {log}:\n{reason}")
    return text


def build(workdir, simulator=SIMULATOR):
    """Compiles the testbench into workdir and records which simulator built it."""
    if simulator not in SIMULATORS:
        raise RecordError(f"unknown simulator {simulator}, expected one of {', '.join(SIMULATORS)}")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    marker = workdir / "simulator"
    marker.unlink(missing_ok=True)
    executable = _executable(workdir, simulator)
    executable.unlink(missing_ok=True)

    if simulator == "icarus":
        command = ["iverilog", "-g2012", "-s", TOP, "-o", executable, *sources()]
    else:
        command = ["verilator", "--binary", "--timing", "-j", "1", "--Mdir", executable.parent,
                   "--top-module", TOP, "-o", TOP, *sources()]
    _call(command, workdir / "build.log", workdir)
    if not executable.is_file():
        raise RecordError(f"{simulator} left no {executable}")
    (workdir / "sources.sha256").write_text(sources_digest() + "\n")
    marker.write_text(simulator + "\n")
    return executable


def read_codes(path, count):
    """Exactly count signed codes, one a line; lines starting with # are comments."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such code file")
    codes = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if line.startswith("#"):
            continue
        try:
            codes.append(int(line.strip(), 10))
        except ValueError:
            raise RecordError(f"{path}:{number}: not a code in '{line[:40]}'") from None
    if len(codes) != count:
        raise RecordError(f"{path}: {len(codes)} codes, {count} expected")
    return codes


def run(workdir, params_path, mode, count=None, levels=None, cycles=None, out=None):
    """Codes of one testbench run, params_path None for the model's defaults.

    count is the ramp's levels or the sine's codes, levels the inputs of the
    levels mode (V), cycles the sine's periods in the record, out the code
    file (a name of its own is needed when runs share workdir at once).
    """
    workdir = pathlib.Path(workdir).resolve()
    marker = workdir / "simulator"
    if not marker.is_file():
        raise RecordError(f"{workdir} holds no built testbench")
    simulator = marker.read_text().strip()
    executable = _executable(workdir, simulator)
    if not executable.is_file():
        raise RecordError(f"{executable} is missing")
    if mode not in MODES:
        raise RecordError(f"unknown mode {mode}, expected one of {', '.join(MODES)}")

    out = pathlib.Path(out).resolve() if out else workdir / f"{mode}_codes.txt"
    out.unlink(missing_ok=True)
    arguments = [f"+mode={mode}", f"+out={out}"]
    if params_path is not None:
        params_path = pathlib.Path(params_path).resolve()
        if not params_path.is_file():
            raise RecordError(f"{params_path}: no such parameter file")
        arguments.append(f"+params={params_path}")

    if mode == "levels":
        levels = LEVELS_V if levels is None else levels
        arguments.append("+levels=" + ",".join(repr(float(level)) for level in levels))
        expected = len(levels)
    elif mode == "ramp":
        expected = RAMP_COUNT if count is None else count
        arguments.append(f"+count={expected}")
    else:
        expected = SINE_COUNT if count is None else count
        arguments += [f"+count={expected}", f"+cycles={sine_cycles(expected) if cycles is None else cycles}"]

    command = ["vvp", "-n", executable] if simulator == "icarus" else [executable]
    _call(command + arguments, out.with_suffix(".log"), workdir)
    return read_codes(out, expected)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Builds the model's record testbench into a folder.")
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--simulator", choices=SIMULATORS, default=SIMULATOR)
    arguments = parser.parse_args(argv)
    build(arguments.folder, arguments.simulator)


if __name__ == "__main__":
    run_main(main, "model_sim")
