"""Model testbenches: block simulations at one corner and the real-number model fitted to them, run either
beside the whole circuit's five-level conversion or alone for the model's full-code records."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy

from measure import conversion, fullcode, model_sim, phase
from measure.records import RecordError, column, environment, read

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "model"
CONVERSION_DECK = ROOT / "benches" / "conversion.sp"
# built once by make, because each build takes about 40 s of one core and the testbenches only run it
MODEL_BUILD = ROOT / "build" / "model_sim"
STEPS_PER_PERIOD = 2 * phase.STAGES
RING_CURRENT = 8.5e-6

# levels of the conversion testbench, never used by a fit
COMPARISON_LEVELS = (-0.2, -0.1, 0.0, 0.1, 0.2)
HELD_OUT_V = 1e-3
LEAST_SWEEP_POINTS = 20

# the window's first sample edge reaches the rings through the adc bridge (2 ps), the logic (10 ps)
# and half of the dac bridge's 100 ps edge, after which the path is the testbench's own
RELEASE_DELAY = 62e-12

# the ring top moves from its held level for some tens of ns after release, so the phase line is fitted later
FIT_START = 80e-9

# held-release testbench
RELEASE_SOURCE = "ring_run_source"
RELEASE_DECK = DECKS / "ring_release.sp"


def deck(template, header, netlist):
    """A runnable deck: the corner's header and netlist, then the template with the project's includes in line."""
    lines = [template.read_text().splitlines()[0], f".include {header}", f".include {netlist}"]
    lines += _inline(template, skip_title=True)
    return "\n".join(lines) + "\n"


def _inline(path, skip_title=False):
    found = []
    text = path.read_text().splitlines()
    for line in text[1:] if skip_title else text:
        match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if match and not match[1].startswith("$"):
            found += _inline((path.parent / match[1]).resolve())
        elif match:
            found.append(os.path.expandvars(line))
        else:
            found.append(line.replace("$ROOT", str(ROOT)))
    return found


def simulate(template, folder, header, netlist):
    """Runs one deck in the run folder and returns its log; a failed or erroring run raises."""
    # the kit's start-up settings, which signoff gives its own decks but not a command's
    kit = pathlib.Path(environment("PDK_ROOT"), "sky130A/libs.tech/ngspice/spinit")
    settings = [line for line in kit.read_text().splitlines() if line.strip() and not line.startswith("*")]
    # wrdata's default digits printed equal times at a breakpoint of a faulted run, so more are asked for
    (folder / ".spiceinit").write_text("\n".join(settings + ["set num_threads=1", "set numdgt=12"]) + "\n")
    name = template.stem
    source = folder / f"{name}.sp"
    source.write_text(deck(template, header, netlist))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", source.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", text, re.IGNORECASE | re.MULTILINE):
        raise RecordError(f"{name}: ngspice failed (exit {result.returncode}), see {log}")
    return log


# fit levels

def held_out(levels, what):
    """Refuses a fit level that lies at a comparison level."""
    for level in levels:
        near = [target for target in COMPARISON_LEVELS if abs(level - target) < HELD_OUT_V]
        if near:
            raise RecordError(f"{what}: {level:g} V lies within {HELD_OUT_V * 1e3:g} mV of the comparison level "
                              f"{near[0]:g} V")


def fit_levels(path=RELEASE_DECK):
    """Levels of the ring release deck as (text, volts), from its foreach line.

    The text names each record (ring_release_TEXT.txt) exactly as ngspice writes it.
    """
    lines = [line.split() for line in pathlib.Path(path).read_text().splitlines()]
    found = [words[2:] for words in lines if words[:2] == ["foreach", "level"]]
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} 'foreach level' lines, one expected")
    try:
        levels = [(text, float(text)) for text in found[0]]
    except ValueError:
        raise RecordError(f"{path}: a level of '{' '.join(found[0])}' is not a number") from None
    values = [value for _, value in levels]
    if len(levels) < 4:
        raise RecordError(f"{path}: {len(levels)} levels, at least 4 for a quadratic with a residual")
    if min(values) >= min(COMPARISON_LEVELS) or max(values) <= max(COMPARISON_LEVELS):
        raise RecordError(f"{path}: levels {values} do not reach beyond full scale at both ends")
    held_out(values, pathlib.Path(path).name)
    return levels


def level_list(levels):
    return " ".join(f"{level:g}" for level in levels)


# converter

def converter(folder, levels):
    """Cubic fit of the current into each ring top against vd, from the DC transfer with held rings.

    The sweep must keep clear of the comparison levels and reach the fit levels at both ends.
    """
    record = read(folder / "vi_transfer.txt")
    scale = next(iter(record))
    vd = record[scale]
    held_out(vd, "vi_transfer")
    if vd.min() > min(levels) + 1e-9 or vd.max() < max(levels) - 1e-9:
        raise RecordError(f"vi_transfer: the sweep from {vd.min():g} to {vd.max():g} V does not reach the fit levels "
                          f"{level_list(levels)}")
    if len(vd) < LEAST_SWEEP_POINTS:
        raise RecordError(f"vi_transfer: {len(vd)} points, at least {LEAST_SWEEP_POINTS} needed")
    fits = {}
    for ring in "ab":
        current = -column(record, f"xvi:r{ring}#branch")
        coefficients = numpy.polynomial.polynomial.polyfit(vd, current, 3)
        residual = current - numpy.polynomial.polynomial.polyval(vd, coefficients)
        fits[ring] = (coefficients, float(numpy.max(numpy.abs(residual))))
    return fits


def ring_current(fits, ring, level):
    return float(numpy.polynomial.polynomial.polyval(level, fits[ring][0]))


# rings

def release_line(record, ring, supply):
    """(frequency, start delay, mean current) of one ring after release, from a line through its steps."""
    time = column(record, "time")
    released = phase.crossings(time, column(record, RELEASE_SOURCE), supply / 2, rising=True)
    if len(released) != 1:
        raise RecordError(f"ring release: {len(released)} release edges in the record")
    steps = numpy.sort(numpy.concatenate([phase.crossings(time, column(record, f"t{ring}{stage}"), supply / 2)
                                          for stage in range(phase.STAGES)]))
    steps = steps[steps > released[0]]
    count = numpy.arange(1, len(steps) + 1)
    late = steps > released[0] + FIT_START
    if numpy.count_nonzero(late) < STEPS_PER_PERIOD:
        raise RecordError(f"ring {ring}: {numpy.count_nonzero(late)} steps after {FIT_START * 1e9:.0f} ns, "
                          f"less than a period")
    slope, offset = numpy.polyfit(steps[late], count[late], 1)
    frequency = slope / STEPS_PER_PERIOD
    delay = -offset / slope - released[0]
    window = time > released[0] + FIT_START
    current = -column(record, f"xvi:r{ring}#branch")
    span = time[window]
    charge = numpy.sum((current[window][1:] + current[window][:-1]) / 2 * numpy.diff(span))
    mean_current = float(charge / (span[-1] - span[0]))
    return float(frequency), float(delay), mean_current


def held_pattern(record, ring, supply):
    """Tap word of a held ring, from the first point of the record."""
    return sum(int(column(record, f"t{ring}{stage}")[0] > supply / 2) << stage for stage in range(phase.STAGES))


def rings(folder, supply, vi, levels):
    """Per ring: frequency, start delay, converter current and running current at each fit level, and the held tap word.

    The converter current is the cubic's at the level. A running ring draws 0.1 to 0.5 % less on
    average than the held ring of the DC transfer, and fitting against the DC current keeps that
    difference inside the ring's own fit, where the model's current equation cannot see it.
    """
    found = {"a": [], "b": []}
    held = {}
    for text, level in levels:
        record = read(folder / f"ring_release_{text}.txt")
        for ring in "ab":
            frequency, delay, running = release_line(record, ring, supply)
            found[ring].append((frequency, delay, ring_current(vi, ring, level), running))
            held.setdefault(ring, held_pattern(record, ring, supply))
    return found, held


def ring_fit(current, frequency, delay):
    """Frequency quadratic and delay line in i - i0, with their largest residuals (relative, s)."""
    offset = numpy.asarray(current) - RING_CURRENT
    frequency = numpy.asarray(frequency)
    delay = numpy.asarray(delay)
    f2, f1, f0 = numpy.polyfit(offset, frequency, 2)
    d1, d0 = numpy.polyfit(offset, delay, 1)
    frequency_residual = numpy.max(numpy.abs(frequency / numpy.polyval((f2, f1, f0), offset) - 1))
    delay_residual = numpy.max(numpy.abs(delay - numpy.polyval((d1, d0), offset)))
    return (f0, f1, f2, d0, d1), float(frequency_residual), float(delay_residual)


# parameters

def parameters(vi, ring_table, held):
    """Model parameters and, per ring, the largest residuals of its frequency and delay fits."""
    values = {"ring_i0": RING_CURRENT, "release_delay": RELEASE_DELAY, "bias_tau": 0.0}
    residuals = {}
    for ring in "ab":
        for order, coefficient in enumerate(vi[ring][0]):
            values[f"vi_{ring}_g{order}"] = float(coefficient)
        frequency, delay, current, _ = zip(*ring_table[ring])
        (f0, f1, f2, d0, d1), frequency_residual, delay_residual = ring_fit(current, frequency, delay)
        values.update({f"ring_{ring}_f0": f0, f"ring_{ring}_f1": f1, f"ring_{ring}_f2": f2,
                       f"ring_{ring}_d0": d0, f"ring_{ring}_d1": d1, f"ring_{ring}_scale": 1.0,
                       f"hold_{ring}": held[ring]})
        residuals[ring] = (frequency_residual, delay_residual)
    return values, residuals


def write_parameters(path, values, corner, levels):
    lines = [f"# model parameters at {corner}, written by measure/model.py from the block simulations of its run",
             f"# fit levels: {level_list(levels)} V",
             f"# comparison levels: {level_list(COMPARISON_LEVELS)} V"]
    for name, value in values.items():
        lines.append(f"{name} {value}" if isinstance(value, int) else f"{name} {value:.9e}")
    path.write_text("\n".join(lines) + "\n")


def write_ring_table(path, levels, ring_table):
    with open(path, "w") as table:
        table.write("level_v ring current_a frequency_hz delay_s running_current_a\n")
        for ring in "ab":
            for level, (frequency, delay, current, running) in zip(levels, ring_table[ring]):
                table.write(f"{level:g} {ring} {current:.6e} {frequency:.9e} {delay:.6e} {running:.6e}\n")


def fit(folder, header, netlist, corner, supply):
    """Block simulations and the fit; returns the parameter file and the fit figures."""
    simulate(DECKS / "vi_transfer.sp", folder, header, netlist)
    simulate(RELEASE_DECK, folder, header, netlist)
    levels = fit_levels()
    values = [value for _, value in levels]
    vi = converter(folder, values)
    ring_table, held = rings(folder, supply, vi, levels)
    params, residuals = parameters(vi, ring_table, held)
    path = folder / "model_params.txt"
    write_parameters(path, params, corner, values)
    write_ring_table(folder / "model_fit.txt", values, ring_table)
    print(f"fit levels: {level_list(values)} V")
    print(f"comparison levels: {level_list(COMPARISON_LEVELS)} V")

    figures = {}
    for ring in "ab":
        figures[f"vi_fit_residual_{ring}_na"] = vi[ring][1] * 1e9
        figures[f"ring_{ring}_frequency_residual_ppm"] = residuals[ring][0] * 1e6
        figures[f"ring_{ring}_delay_residual_ps"] = residuals[ring][1] * 1e12
    return path, figures


def built_model():
    """The model's testbench as make built it, refused when it was built from other sources."""
    digest = MODEL_BUILD / "sources.sha256"
    if not (MODEL_BUILD / "simulator").is_file() or not digest.is_file():
        raise RecordError(f"{MODEL_BUILD} holds no built model testbench; run make model")
    if digest.read_text().strip() != model_sim.sources_digest():
        raise RecordError(f"the model testbench in {MODEL_BUILD} was built from other sources; run make model")
    return MODEL_BUILD


# full code, model alone

def full_code(folder, params):
    ramp_levels = model_sim.ramp_levels()
    ramp = model_sim.run(built_model(), params, "ramp", out=folder / "ramp_codes.txt")
    sine_cycles = model_sim.sine_cycles(model_sim.SINE_COUNT)
    sine = model_sim.run(built_model(), params, "sine", cycles=sine_cycles, out=folder / "sine_codes.txt")
    with open(folder / "model_ramp.txt", "w") as table:
        table.write("level_v code\n")
        table.writelines(f"{level:.6f} {code}\n" for level, code in zip(ramp_levels, ramp))
    with open(folder / "model_sine.txt", "w") as table:
        table.write(f"# cycles {sine_cycles}\ncode\n")
        table.writelines(f"{code}\n" for code in sine)
    ramp_figures = fullcode.ramp_figures(ramp_levels, ramp)
    sine_figures = fullcode.sine_figures(sine, sine_cycles)
    return {
        "span_codes": ramp[-1] - ramp[0],
        "inl_full_lsb": ramp_figures["inl_lsb"],
        "dnl_full_lsb": ramp_figures["dnl_lsb"],
        "missing_codes": ramp_figures["missing_codes"],
        "sndr_db": sine_figures["sndr_db"],
        "enob_bits": sine_figures["enob_bits"],
    }


# model against transistors

def agreement(folder, params, header, netlist, supply):
    """The whole circuit's conversion at the comparison levels and their repeat, and the model at the same levels."""
    log = simulate(CONVERSION_DECK, folder, header, netlist)
    transistor_codes, figures = conversion.report(folder, supply, log)
    transistor_codes = transistor_codes[:len(COMPARISON_LEVELS)]
    model_codes = model_sim.run(built_model(), params, "levels", levels=COMPARISON_LEVELS,
                                out=folder / "levels_codes.txt")
    with open(folder / "model_levels.txt", "w") as table:
        table.write("level_v transistor_code model_code\n")
        for level, transistor, model in zip(COMPARISON_LEVELS, transistor_codes, model_codes):
            table.write(f"{level:g} {transistor} {model}\n")
    print("codes of the model: " + " ".join(str(code) for code in model_codes))
    figures["model_error_lsb"] = max(abs(model - transistor)
                                     for model, transistor in zip(model_codes, transistor_codes))
    return figures


PARTS = {"conversion": "the whole circuit's conversion at the comparison levels, the model at the same levels, "
                       "and the model's ramp and sine",
         "fullcode": "the model's ramp and sine, no transistor simulation beyond the fit"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=PARTS, help="; ".join(f"{name}: {about}" for name, about in PARTS.items()))
    part = parser.parse_args(argv).part
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    supply = float(environment("SIGNOFF_VDD"))

    params, figures = fit(folder, header, netlist, corner, supply)
    if part == "fullcode":
        figures.update(full_code(folder, params))
    else:
        figures.update(agreement(folder, params, header, netlist, supply))
        figures.update({f"model_{name}": value for name, value in full_code(folder, params).items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, RuntimeError) as error:
        sys.exit(f"model: {error}")
