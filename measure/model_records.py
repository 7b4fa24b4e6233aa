"""Full-code figures of the real-number model at each corner, nominal and over fixed-seed ring mismatch draws."""

import argparse
import concurrent.futures
import csv
import pathlib
import sys

import numpy

from measure import fullcode, model_sim
from measure.records import RecordError

ROOT = model_sim.ROOT
CORNERS = ("tt", "ss_cold", "ff_hot")
DEFAULT_PARAMS = [f"build/signoff/biltick/spec/conversion/{corner}/model_params.txt" for corner in CORNERS]
OUT = "build/model_records"
SEEDS = range(1, 21)
JOBS = 2

# Ring frequency sigma of the mismatch records (0.074 and 0.068 MHz at
# 20.68 MHz) as a share of the frequency, ring A drawn before ring B.
RING_SIGMA = {"ring_a_scale": 0.0036, "ring_b_scale": 0.0033}

FIGURES = ("sndr_db", "sfdr_db", "enob_bits", "inl_lsb", "dnl_lsb", "missing_codes")
SUMMARY = ("sndr_db", "inl_lsb", "dnl_lsb", "missing_codes")


def read_params(path):
    """Lines of a parameter file as (name, value text), comments and blank lines dropped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise RecordError(f"{path}:{number}: expected 'name value', read '{line[:60]}'")
        params[words[0]] = words[1]
    return params


def write_params(path, params, note):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {note}"] + [f"{name} {value}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def draw(params, seed):
    rng = numpy.random.default_rng(seed)
    drawn = dict(params)
    for name, sigma in RING_SIGMA.items():
        drawn[name] = repr(1 + float(rng.normal(0.0, sigma)))
    return drawn


def figures(workdir, params_path):
    """Ramp and sine figures of one parameter file, its code files beside it."""
    folder = params_path.parent
    ramp = model_sim.run(workdir, params_path, "ramp", count=model_sim.RAMP_COUNT, out=folder / "ramp_codes.txt")
    sine = model_sim.run(workdir, params_path, "sine", count=model_sim.SINE_COUNT, out=folder / "sine_codes.txt")
    found = fullcode.ramp_figures(model_sim.ramp_levels(model_sim.RAMP_COUNT), ramp)
    found.update(fullcode.sine_figures(sine, model_sim.sine_cycles(model_sim.SINE_COUNT)))
    return found


def corner_name(path):
    """The corner folder that holds a parameter file, as the model testbench lays them out."""
    return pathlib.Path(path).parent.name


def plan(param_files, out):
    """Every run as (corner, draw, seed or None, parameter file written for it)."""
    runs = []
    corners = [corner_name(path) for path in param_files]
    if len(set(corners)) != len(corners):
        raise RecordError(f"two parameter files share a corner folder: {corners}")
    for corner, path in zip(corners, param_files):
        params = read_params(path)
        missing = [name for name in RING_SIGMA if name not in params]
        nominal = dict(params)
        for name in missing:
            nominal[name] = "1.0"
        target = out / corner / "nominal" / "model_params.txt"
        write_params(target, nominal, f"copied from {path} by measure/model_records.py")
        runs.append((corner, "nominal", None, target))
        for seed in SEEDS:
            target = out / corner / f"seed_{seed}" / "model_params.txt"
            write_params(target, draw(nominal, seed),
                         f"{path} with ring mismatch drawn by measure/model_records.py, seed {seed}")
            runs.append((corner, f"seed_{seed}", seed, target))
    return runs


def summary(rows):
    lines = [f"{'corner':8} {'figure':14} {'nominal':>9} {'min':>9} {'mean':>9} {'max':>9}"]
    for corner in dict.fromkeys(row["corner"] for row in rows):
        nominal = next(row for row in rows if row["corner"] == corner and row["draw"] == "nominal")
        drawn = [row for row in rows if row["corner"] == corner and row["seed"] != ""]
        for name in SUMMARY:
            values = numpy.array([row[name] for row in drawn], dtype=float)
            lines.append(f"{corner:8} {name:14} {nominal[name]:9.3f} {values.min():9.3f} "
                         f"{values.mean():9.3f} {values.max():9.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="*", default=DEFAULT_PARAMS, help="parameter files, one a corner")
    parser.add_argument("--out", default=OUT, help="folder of the drawn files, codes and table")
    parser.add_argument("--simulator", default=model_sim.SIMULATOR, choices=model_sim.SIMULATORS)
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2))
    arguments = parser.parse_args(argv)

    out = (ROOT / arguments.out).resolve()
    param_files = [(ROOT / path).resolve() for path in arguments.params]
    missing = [str(path) for path in param_files if not path.is_file()]
    if missing:
        raise RecordError("no parameter file at " + ", ".join(missing))

    table = out / "records.csv"
    table.unlink(missing_ok=True)
    runs = plan(param_files, out)
    workdir = out / "sim"
    model_sim.build(workdir, arguments.simulator)

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda run: figures(workdir, run[3]), runs))

    rows = []
    for (corner, label, seed, path), found in zip(runs, results):
        params = read_params(path)
        row = {"corner": corner, "draw": label, "seed": "" if seed is None else seed,
               "ring_a_scale": float(params["ring_a_scale"]), "ring_b_scale": float(params["ring_b_scale"])}
        row.update({name: found[name] for name in FIGURES})
        rows.append(row)

    with table.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(summary(rows))
    print(f"{len(rows)} runs in {table}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"model_records: {error}")
