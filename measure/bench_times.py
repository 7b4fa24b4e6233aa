"""CPU time of every testbench run of a sign-off run folder, from the rusage report of each ngspice log."""

import argparse
import pathlib
import re

from measure.records import RecordError, run

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.]+)", re.MULTILINE)
PARSING = re.compile(r"^(?:Netlist loading|Subckt and Param expansion|Netlist parsing) time = ([0-9.]+)", re.MULTILINE)


def log_seconds(path):
    """Analysis and netlist time of one ngspice log; a log without its rusage report fails."""
    text = path.read_text(errors="replace")
    analyses = [float(value) for value in ANALYSIS.findall(text)]
    if not analyses:
        raise RecordError(f"{path}: no rusage report")
    return sum(analyses) + sum(float(value) for value in PARSING.findall(text))


def ngspice_logs(folder):
    """The logs of one run folder that have a deck of their name beside them."""
    return [path for path in sorted(folder.glob("*.log")) if path.with_suffix(".sp").is_file()]


def run_seconds(folder):
    """Seconds of every ngspice log in one run folder of a bench at a corner."""
    logs = ngspice_logs(folder)
    if not logs:
        raise RecordError(f"{folder}: no ngspice log")
    return sum(log_seconds(path) for path in logs)


def table(spec):
    """{bench: {corner: seconds}} for every bench folder under spec that holds ngspice logs, samples added up."""
    found = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        bench, corner = folder.parent.name, folder.name.split("_sample_")[0]
        if not ngspice_logs(folder):
            continue
        times = found.setdefault(bench, {})
        times[corner] = times.get(corner, 0.0) + run_seconds(folder)
    if not found:
        raise RecordError(f"{spec}: no bench run holds an ngspice log")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="the spec folder of a run, e.g. build/signoff/biltick/spec")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    found = table(arguments.spec)
    print("| Testbench | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for bench, seconds in found.items():
        cells = [f"{seconds[corner]:.0f}" if corner in seconds else "" for corner in corners]
        print(f"| {bench} | " + " | ".join(cells) + " |")
    total = sum(sum(seconds.values()) for seconds in found.values())
    print(f"total = {total:.0f} s")


if __name__ == "__main__":
    run(main, "bench_times")
