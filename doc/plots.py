"""Generates the datasheet's plots in doc/ from a sign-off run folder and from the timing testbench.

Needs matplotlib: python3 -m pip install matplotlib
"""

import argparse
import csv
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.records import RecordError, column, read  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
except ImportError:
    sys.exit("plots: matplotlib is missing, install it with python3 -m pip install matplotlib")

CONFIG = ROOT / "signoff" / "biltick.toml"
TIMING_BENCH = ROOT / "benches" / "logic" / "biltick_timing_tb.sv"
MODEL = ROOT / "model" / "biltick_model.sv"

LEVELS = (-0.2, -0.1, 0.0, 0.1, 0.2)
RAMP_CODES = 4096
SINE_CODES = 1024
HD3_FIGURE = "vi_linearity.hd3_dbc"

SIZE = (6, 3.5)
DPI = 100
COLOURS = ("black", "tab:blue", "tab:red")
GENERATOR = "doc/plots.py"


# configuration

def configuration(path=CONFIG):
    """Corners and spec rows of a sign-off configuration with its included files."""
    text = tomllib.loads(path.read_text())
    corners = list(text.get("corner", []))
    specs = list(text.get("spec", []))
    for name in [text["include"]] if isinstance(text.get("include"), str) else text.get("include", []):
        included = configuration(ROOT / name)
        corners += included["corner"]
        specs += included["spec"]
    return {"corner": corners, "spec": specs}


def corner_names():
    names = [corner["name"] for corner in configuration()["corner"]]
    if not names:
        raise RecordError(f"{CONFIG}: no corners")
    return names


def corner_supply(corner):
    found = [entry["vdd"] for entry in configuration()["corner"] if entry["name"] == corner]
    if len(found) != 1:
        raise RecordError(f"{CONFIG}: {len(found)} corners named {corner}")
    return float(found[0])


# records

def record_path(run, bench, corner, name):
    path = run / "spec" / bench / corner / name
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    return path


def table(path, header, rows):
    """Numbers of a whitespace table under its header line, exactly rows long, and its comment lines."""
    comments = []
    body = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if line.startswith("#"):
            comments.append(line)
        elif line.strip():
            body.append((number, line.split()))
    if not body or body[0][1] != header:
        raise RecordError(f"{path}: first line is not '{' '.join(header)}'")
    values = []
    for number, words in body[1:]:
        if len(words) != len(header):
            raise RecordError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
        try:
            values.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{' '.join(words)[:80]}'") from None
    if len(values) != rows:
        raise RecordError(f"{path}: {len(values)} rows, {rows} expected")
    return numpy.array(values), comments


def model_ramp(run, corner):
    path = record_path(run, "conversion", corner, "model_ramp.txt")
    ramp, _ = table(path, ["level_v", "code"], RAMP_CODES)
    if numpy.any(numpy.diff(ramp[:, 0]) <= 0):
        raise RecordError(f"{path}: the levels do not rise on every row")
    if abs(ramp[0, 0] - LEVELS[0]) > 1e-6 or abs(ramp[-1, 0] - LEVELS[-1]) > 1e-6:
        raise RecordError(f"{path}: the ramp runs from {ramp[0, 0]} to {ramp[-1, 0]} V, not across full scale")
    return ramp


def model_levels(run, corner):
    path = record_path(run, "conversion", corner, "model_levels.txt")
    levels, _ = table(path, ["level_v", "transistor_code", "model_code"], len(LEVELS))
    if not numpy.allclose(levels[:, 0], LEVELS, atol=1e-6):
        raise RecordError(f"{path}: levels {levels[:, 0].tolist()}, expected {list(LEVELS)}")
    return levels


def model_sine(run, corner):
    path = record_path(run, "conversion", corner, "model_sine.txt")
    codes, comments = table(path, ["code"], SINE_CODES)
    found = [re.fullmatch(r"#\s*cycles\s+(\d+)\s*", line) for line in comments]
    found = [int(match[1]) for match in found if match]
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} '# cycles N' lines, one expected")
    if not 0 < found[0] < SINE_CODES // 2:
        raise RecordError(f"{path}: {found[0]} cycles in {SINE_CODES} codes")
    return codes[:, 0], found[0]


def values(run):
    """Figures of values.csv by row name and corner."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as text:
        reader = csv.DictReader(text)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise RecordError(f"{path}: header {reader.fieldnames} lacks row, where and value")
        for number, line in enumerate(reader, start=2):
            try:
                found[line["row"], line["where"]] = float(line["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}:{number}: not a number in {line}") from None
    return found


# value change dump

def read_vcd(path):
    """Changes of every signal by its name, as (time in s, value), the value None where any bit is x or z."""
    if not path.is_file():
        raise RecordError(f"{path}: no such dump")
    tokens = path.read_text().split()
    names = {}
    changes = {}
    widths = {}
    scale = None
    now = None
    index = 0

    def block():
        nonlocal index
        start = index
        while index < len(tokens) and tokens[index] != "$end":
            index += 1
        if index == len(tokens):
            raise RecordError(f"{path}: {tokens[start - 1]} has no $end")
        index += 1
        return tokens[start:index - 1]

    def change(code, value):
        if code not in names:
            raise RecordError(f"{path}: change of undeclared signal {code}")
        if now is None:
            raise RecordError(f"{path}: change of {names[code]} before the first time stamp")
        changes[names[code]].append((now, value))

    while index < len(tokens):
        token = tokens[index]
        index += 1
        if token in ("$date", "$version", "$comment", "$scope", "$upscope"):
            block()
        elif token == "$timescale":
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", "".join(block()))
            if not match:
                raise RecordError(f"{path}: unreadable time scale")
            scale = int(match[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[match[2]]
        elif token == "$var":
            words = block()
            if len(words) < 4:
                raise RecordError(f"{path}: unreadable $var {' '.join(words)}")
            _, width, code, name = words[:4]
            if name in changes and names.get(code) != name:
                raise RecordError(f"{path}: two signals named {name}")
            names[code] = name
            widths[name] = int(width)
            changes.setdefault(name, [])
        elif token in ("$enddefinitions", "$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            if token == "$enddefinitions":
                block()
        elif token.startswith("#"):
            if scale is None:
                raise RecordError(f"{path}: time stamp before $timescale")
            now = int(token[1:]) * scale
        elif token[0] in "bB":
            if index == len(tokens):
                raise RecordError(f"{path}: vector change without a signal")
            bits = token[1:].lower()
            change(tokens[index], None if set(bits) - set("01") else int(bits, 2))
            index += 1
        elif token[0] in "rR":
            raise RecordError(f"{path}: real value changes are not read")
        elif token[0] in "01xXzZ" and len(token) > 1:
            change(token[1:], int(token[0]) if token[0] in "01" else None)
        else:
            raise RecordError(f"{path}: unreadable token '{token[:40]}'")
    return changes, widths


def simulate_timing(work):
    """Runs the timing testbench in Icarus and returns its dump."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RecordError(f"{tool} is not installed")
    sources = [TIMING_BENCH, MODEL, *sorted((ROOT / "rtl").glob("*.sv"))]
    for source in sources:
        if not source.is_file():
            raise RecordError(f"{source}: no such source")
    program = work / "timing.vvp"
    dump = work / "timing.vcd"
    steps = [["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
             ["vvp", "-n", str(program), f"+vcd={dump}"]]
    for command in steps:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"{command[0]} stopped with exit code {result.returncode}:\n"
                              + (result.stdout + result.stderr).strip())
    return dump


# figures

def figure(rows=1, **options):
    return pyplot.subplots(rows, 1, figsize=SIZE, dpi=DPI, **options)


def save(fig, path):
    fig.savefig(path, dpi=DPI, metadata={"Software": GENERATOR})
    pyplot.close(fig)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def plot_transfer(run, out):
    fig, axis = figure()
    for corner, colour in zip(corner_names(), COLOURS):
        ramp = model_ramp(run, corner)
        levels = model_levels(run, corner)
        axis.plot(ramp[:, 0] * 1e3, ramp[:, 1], color=colour, linewidth=1, label=f"model, {corner}")
        axis.plot(levels[:, 0] * 1e3, levels[:, 1], "o", color=colour, markerfacecolor="none", markersize=6)
    axis.plot([], [], "o", color="grey", markerfacecolor="none", label="transistors, five levels")
    axis.set_xlabel("Differential input (mV)")
    axis.set_ylabel("Code")
    axis.grid(True, color="0.85")
    axis.legend(loc="upper left", fontsize=8, frameon=False)
    fig.tight_layout()
    save(fig, out / "transfer.png")


def code_density(codes):
    """DNL of the codes between the end codes and endpoint INL at their transitions, from the hits of a ramp."""
    first, last = int(codes.min()), int(codes.max())
    if last - first < 4:
        raise RecordError(f"the ramp covers codes {first} to {last} only")
    hits = numpy.bincount((codes - first).astype(int), minlength=last - first + 1)[1:-1]
    widths = hits / hits.mean()
    transitions = numpy.concatenate(([0.0], numpy.cumsum(widths)))
    inner = numpy.arange(first + 1, last)
    return inner, widths - 1, numpy.append(inner, last), numpy.arange(len(transitions)) - transitions


def plot_dnl_inl(run, out, corner="tt"):
    ramp = model_ramp(run, corner)
    inner, dnl, edges, inl = code_density(ramp[:, 1])

    # the end codes hold the rest of the input range, so they are left out
    fig, (top, bottom) = figure(2, sharex=True)
    top.step(inner, dnl, where="mid", color="black", linewidth=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(edges - 0.5, inl, color="black", linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel(f"Code (model, {corner}, ramp of {RAMP_CODES} levels)")
    for axis in (top, bottom):
        axis.axhline(0, color="0.6", linewidth=0.6)
        axis.grid(True, color="0.85")
    fig.tight_layout()
    save(fig, out / "dnl_inl.png")


def plot_spectrum(run, out, corner="tt"):
    codes, cycles = model_sine(run, corner)
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    relative = 10 * numpy.log10(numpy.maximum(power / power[cycles], 1e-15))

    fig, axis = figure()
    bins = numpy.arange(1, len(relative))
    axis.plot(bins, relative[1:], color="black", linewidth=0.7)
    axis.annotate(f"fundamental, bin {cycles}", (cycles, 0), (cycles + 25, -8), fontsize=8)
    axis.set_xlim(0, bins[-1])
    axis.set_ylim(max(relative[1:].min(), -150) - 5, 10)
    axis.set_xlabel(f"Frequency bin ({len(codes)} single conversions, model, {corner})")
    axis.set_ylabel("Power (dBc)")
    axis.grid(True, color="0.85")
    fig.tight_layout()
    save(fig, out / "sine_spectrum.png")


def plot_hd3(run, out):
    rows = [spec for spec in configuration()["spec"] if spec.get("figure") == HD3_FIGURE]
    limits = [spec for spec in rows if not spec.get("stretch")]
    stretches = [spec for spec in rows if spec.get("stretch")]
    if len(limits) != 1 or len(stretches) != 1:
        raise RecordError(f"{CONFIG}: {len(limits)} rows and {len(stretches)} stretch rows on {HD3_FIGURE}, "
                          "one of each expected")
    limit, stretch = limits[0], stretches[0]
    names = corner_names()
    figures = values(run)
    missing = [corner for corner in names if (limit["name"], corner) not in figures]
    if missing:
        raise RecordError(f"{run / 'spec' / 'values.csv'}: row {limit['name']} has no figure at {', '.join(missing)}")
    found = [figures[limit["name"], corner] for corner in names]

    fig, axis = figure()
    places = numpy.arange(len(names))
    axis.axhline(limit["max"], color="black", linewidth=1, label=f"limit, {limit['max']:g} dBc")
    stretch_corners = ", ".join(stretch.get("corners", names))
    axis.axhline(stretch["max"], color="black", linewidth=1, linestyle="--",
                 label=f"stretch, {stretch['max']:g} dBc ({stretch_corners})")
    axis.plot(places, found, "o", color="tab:blue", markersize=7, label="extracted core")
    for place, value in zip(places, found):
        axis.annotate(f"{value:.1f}", (place, value), (8, -3), textcoords="offset points", fontsize=8)
    axis.set_xticks(places, names)
    axis.set_xlim(-0.5, len(names) - 0.5)
    bottom = min(found + [stretch["max"]]) - 6
    axis.set_ylim(bottom, max(found + [limit["max"]]) + 4)
    axis.set_ylabel("Third harmonic (dBc)")
    axis.set_xlabel("Corner (400 mVpp differential at 1 MHz)")
    axis.grid(True, axis="y", color="0.85")
    axis.legend(loc="lower left", fontsize=8, frameon=False)
    fig.tight_layout()
    save(fig, out / "hd3_corners.png")


def plot_wake(run, out, corner="tt"):
    path = record_path(run, "wake", corner, "wake.txt")
    record = read(path)
    time = column(record, "time")
    supply = corner_supply(corner)
    asleep = column(record, "sleep") > supply / 2
    valid = column(record, "valid") > supply / 2
    falls = numpy.flatnonzero(asleep[:-1] & ~asleep[1:]) + 1
    if len(falls) != 1:
        raise RecordError(f"{path}: sleep falls {len(falls)} times, once expected")
    if not numpy.any(valid[falls[0]:]):
        raise RecordError(f"{path}: the record ends before the first code")
    tail = "itail" in record

    fig, axes = figure(3 if tail else 2, sharex=True, height_ratios=[2, 1, 1] if tail else [2, 1])
    logic = ("sleep", "bias_en", "ring_run", "valid")
    for place, name in enumerate(logic):
        offset = 1.4 * (len(logic) - 1 - place)
        axes[0].plot(time * 1e6, column(record, name) / supply + offset, color="black", linewidth=0.8)
    axes[0].set_yticks([1.4 * place + 0.5 for place in range(len(logic))], logic[::-1], fontsize=8)
    axes[0].set_ylim(-0.3, 1.4 * len(logic) - 0.1)
    axes[1].plot(time * 1e6, column(record, "ra"), color="tab:blue", linewidth=0.5)
    axes[1].set_ylabel("ra (V)", fontsize=8)
    if tail:
        axes[2].plot(time * 1e6, numpy.abs(column(record, "itail")) * 1e6, color="tab:red", linewidth=0.8)
        axes[2].set_ylabel("tail copy (uA)", fontsize=8)
    for axis in axes:
        axis.grid(True, axis="x", color="0.85")
        axis.tick_params(labelsize=8)
    axes[-1].set_xlabel(f"Time (us, transistors, {corner})", fontsize=8)
    axes[-1].set_xlim(time[0] * 1e6, time[-1] * 1e6)
    fig.tight_layout(h_pad=0.3)
    save(fig, out / "wake_up.png")


def level_at(changes, time):
    """Value of a signal at a time, None before its first change."""
    value = None
    for at, new in changes:
        if at > time:
            break
        value = new
    return value


def plot_timing(out):
    with tempfile.TemporaryDirectory(prefix="biltick_timing_") as work:
        changes, widths = read_vcd(simulate_timing(pathlib.Path(work)))
    traces = ("clk", "start", "accepted", "ring_run", "valid", "code")
    for name in traces:
        if not changes.get(name):
            raise RecordError(f"the timing dump holds no changes of {name}")
    rises = [at for at, value in changes["clk"] if value == 1]
    if len(rises) < 3:
        raise RecordError("the timing dump holds fewer than three clock edges")
    period = float(numpy.median(numpy.diff(rises)))
    end = max(at for name in traces for at, _ in changes[name])

    # kept stretches of time around every edge of a control signal
    events = []
    for name in ("start", "accepted", "ring_run", "valid"):
        known = [(at, value) for at, value in changes[name] if value is not None]
        events += [at for (at, value), (_, before) in zip(known[1:], known[:-1]) if value != before]
    if not events:
        raise RecordError("the timing dump holds no edge of start, accepted, ring_run or valid")
    segments = []
    for at in sorted(events):
        low, high = max(at - 1.5 * period, 0.0), min(at + 2.5 * period, end)
        if segments and low <= segments[-1][1] + 3 * period:
            segments[-1][1] = max(segments[-1][1], high)
        else:
            segments.append([low, high])
    gap = 2.5
    bases = []
    place = 0.0
    for low, high in segments:
        bases.append(place)
        place += (high - low) / period + gap

    def position(segment, time):
        return bases[segment] + (time - segments[segment][0]) / period

    fig, axis = figure()
    height = 0.7
    for row, name in enumerate(traces):
        y = len(traces) - 1 - row
        for segment, (low, high) in enumerate(segments):
            inside = [(at, value) for at, value in changes[name] if low < at <= high]
            marks = [low] + [at for at, _ in inside] + [high]
            levels = [level_at(changes[name], low)] + [value for _, value in inside]
            if name == "code":
                draw_bus(axis, [position(segment, at) for at in marks], levels, y, height, widths[name])
            else:
                draw_bit(axis, [position(segment, at) for at in marks], levels, y, height)
            if segment + 1 < len(segments) and name != "clk":
                left = position(segment, high)
                right = bases[segment + 1]
                level = level_at(changes[name], high)
                if name == "code":
                    for edge in (y, y + height):
                        axis.plot([left, right], [edge, edge], color="0.5", linewidth=0.8, linestyle=":")
                elif level is not None:
                    axis.plot([left, right], [y + height * level] * 2, color="0.5", linewidth=0.8, linestyle=":")
        if name == "clk":
            for segment, (low, high) in enumerate(segments):
                for at in rises:
                    if low <= at <= high:
                        axis.axvline(position(segment, at), color="0.9", linewidth=0.6, zorder=0)

    # skipped cycles
    for segment in range(len(segments) - 1):
        skipped = round((segments[segment + 1][0] - segments[segment][1]) / period)
        middle = (position(segment, segments[segment][1]) + bases[segment + 1]) / 2
        axis.text(middle, len(traces) - 0.15, f"{skipped}\ncycles", ha="center", va="bottom", fontsize=7)
    axis.set_yticks([len(traces) - 1 - row + height / 2 for row in range(len(traces))], traces, fontsize=8)
    axis.set_xticks([])
    axis.set_xlim(-0.5, place - gap + 0.5)
    axis.set_ylim(-0.3, len(traces) + 0.6)
    for side in ("top", "right", "bottom"):
        axis.spines[side].set_visible(False)
    axis.set_xlabel("Clock cycles, with the stretches between edges left out", fontsize=8)
    fig.tight_layout()
    save(fig, out / "timing.png")


def draw_bit(axis, marks, levels, y, height):
    for left, right, value in zip(marks[:-1], marks[1:], levels):
        if value is None:
            axis.fill_between([left, right], y, y + height, color="0.8", linewidth=0)
        else:
            axis.plot([left, right], [y + height * value] * 2, color="black", linewidth=0.9)
    for at, before, after in zip(marks[1:-1], levels[:-1], levels[1:]):
        if before is not None and after is not None and before != after:
            axis.plot([at, at], [y, y + height], color="black", linewidth=0.9)


def draw_bus(axis, marks, levels, y, height, width):
    slant = 0.25
    for left, right, value in zip(marks[:-1], marks[1:], levels):
        start = left + (slant if left != marks[0] else 0)
        stop = right - (slant if right != marks[-1] else 0)
        if value is None:
            axis.fill_between([start, stop], y, y + height, color="0.8", linewidth=0)
            continue
        axis.plot([start, stop], [y, y], color="black", linewidth=0.9)
        axis.plot([start, stop], [y + height, y + height], color="black", linewidth=0.9)
        signed = value - (1 << width) if value >= 1 << (width - 1) else value
        if stop - start > 1.2:
            axis.text((start + stop) / 2, y + height / 2, str(signed), ha="center", va="center", fontsize=7)
    for at in marks[1:-1]:
        axis.plot([at - slant, at + slant], [y, y + height], color="black", linewidth=0.9)
        axis.plot([at - slant, at + slant], [y + height, y], color="black", linewidth=0.9)


PLOTS = {
    "transfer": plot_transfer,
    "dnl_inl": plot_dnl_inl,
    "sine_spectrum": plot_spectrum,
    "hd3_corners": plot_hd3,
    "wake_up": plot_wake,
    "timing": None,
}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run folder.")
    parser.add_argument("--run", type=pathlib.Path, help="run folder that holds spec/, such as build/signoff/biltick")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc", help="folder for the PNG files")
    parser.add_argument("plots", nargs="*", help=f"plots to make, all by default: {', '.join(PLOTS)}")
    arguments = parser.parse_args()
    chosen = arguments.plots or list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    if arguments.run is None and chosen != ["timing"]:
        parser.error("--run is needed for every plot but timing")
    if arguments.run is not None and not (arguments.run / "spec").is_dir():
        parser.error(f"{arguments.run} holds no spec/ folder")
    arguments.out.mkdir(parents=True, exist_ok=True)

    failed = 0
    for name in chosen:
        try:
            if name == "timing":
                plot_timing(arguments.out)
            else:
                PLOTS[name](arguments.run, arguments.out)
        except (RecordError, OSError, tomllib.TOMLDecodeError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    if failed:
        sys.exit(f"plots: {failed} of {len(chosen)} plots failed")


if __name__ == "__main__":
    main()
