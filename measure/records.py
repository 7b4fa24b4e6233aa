"""Reading the records that testbenches write with ngspice's wrdata."""

import os
import pathlib
import re
import sys

import numpy


class RecordError(Exception):
    """A record that is missing, short or unreadable."""


MACRO = "xdut."


def _column_name(word):
    """v(xdut.xchan_a.p0) is read as xchan_a.p0: the macro's own instance name is dropped."""
    match = re.fullmatch(r"v\((.+)\)", word.strip(), re.IGNORECASE)
    name = (match[1] if match else word).lower()
    return name[len(MACRO):] if name.startswith(MACRO) else name


def read(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: {len(lines)} lines, too short to be a record")

    names = [_column_name(word) for word in lines[0].split()]
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: repeated column names {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise RecordError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line[:80]}'") from None

    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise RecordError(f"{path}: a value is not finite")
    time = table[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise on every row")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(record, name):
    try:
        return record[name.lower()]
    except KeyError:
        raise RecordError(f"the record has no column {name}; it has {sorted(record)}") from None


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise RecordError(f"{name} is not set")
    return value


def folder():
    """The run folder of a signoff bench, where the deck wrote its records."""
    return pathlib.Path(environment("SIGNOFF_DIR"))


def run(main, label):
    """Runs a post script's main, turning a bad record into a failed exit with its reason."""
    try:
        main()
    except RecordError as error:
        sys.exit(f"{label}: {error}")


def printed(text, name, source, number=r"\d+", convert=int):
    """The one value printed as 'name = N' in a tool's output; a garbled, missing or repeated line fails."""
    pattern = re.compile(rf"{re.escape(name)} = ({number})")
    found = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith(name):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise RecordError(f"{source}:{line_number}: unreadable line '{line[:80]}'")
        found.append(convert(match[1]))
    if not found:
        raise RecordError(f"{source}: no line '{name} = N'")
    if len(found) > 1:
        raise RecordError(f"{source}: '{name} = N' printed {len(found)} times")
    return found[0]
