"""Slack and routing figures of the logic's OpenROAD flow run."""

import json
import math
import pathlib
import subprocess
import sys

from measure.records import RecordError, folder, printed, run

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run_flow.sh"
LOGS = pathlib.Path("logs") / "sky130hd" / "biltick_ctrl" / "base"
REPORTS = pathlib.Path("reports") / "sky130hd" / "biltick_ctrl" / "base"

# The flow's metrics give the worst slack over every corner it loaded (slow and fast).
FIGURES = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
]

# written by flow/async_checks.tcl, worst over both corners
ASYNC_REPORT = "6_async_checks.rpt"
ASYNC_FIGURES = ["recovery_slack_ns", "removal_slack_ns", "data_hold_slack_ns"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_metrics(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such metrics file")
    try:
        metrics = json.loads(path.read_text(errors="replace"))
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}:{error.lineno}: unreadable metrics ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise RecordError(f"{path}: metrics are not a table of names")
    return metrics


def metric(metrics, name, source):
    if name not in metrics:
        raise RecordError(f"{source}: no metric {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{source}: metric {name} is not a number ({value!r})")
    return value


def figures(logs):
    """The flow's figures from the metrics files in its log folder."""
    logs = pathlib.Path(logs)
    found = {}
    loaded = {}
    for figure, file_name, name in FIGURES:
        if file_name not in loaded:
            loaded[file_name] = read_metrics(logs / file_name)
        found[figure] = metric(loaded[file_name], name, logs / file_name)
    violations = found["route_violations"]
    if violations != int(violations) or violations < 0:
        raise RecordError(f"route violations {violations} are not a count")
    found["route_violations"] = int(violations)
    return found


def async_figures(reports):
    """Worst recovery and removal slack of the synchronised resets and hold slack of the data pins alone."""
    path = pathlib.Path(reports) / ASYNC_REPORT
    if not path.is_file():
        raise RecordError(f"{path}: no such report")
    text = path.read_text(errors="replace")
    return {figure: printed(text, figure, path, NUMBER, float) for figure in ASYNC_FIGURES}


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RecordError(f"the flow stopped with exit code {result.returncode}, see {work / 'flow.log'}")


def main():
    work = pathlib.Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else folder()
    run_flow(work)
    found = figures(work / LOGS)
    found.update(async_figures(work / REPORTS))
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"recovery_slack_ns = {found['recovery_slack_ns']:.4f}")
    print(f"removal_slack_ns = {found['removal_slack_ns']:.4f}")
    print(f"data_hold_slack_ns = {found['data_hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")


if __name__ == "__main__":
    run(main, "flow")
