"""Static figures of the five-level conversion, and the phase behind each code."""

from measure import codes as code_reader
from measure import phase
from measure.records import RecordError, printed, read

# -FS, -FS/2, 0, +FS/2, +FS, then -FS again
LEVELS = 5
REPEATED = 0

# figures that the deck prints itself
PRINTED = ("active_power_uw", "tail_headroom_v")
NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"


def figures(found):
    values = [code for _, code in found]
    if len(values) != LEVELS + 1:
        raise RecordError(f"{len(values)} codes, {LEVELS + 1} expected")
    sweep = values[:LEVELS]
    return {
        "span_codes": code_reader.span(sweep),
        "min_step_codes": code_reader.smallest_step(sweep),
        "inl_lsb": code_reader.endpoint_inl(sweep),
        "repeat_diff_codes": abs(values[LEVELS] - values[REPEATED]),
    }


def repeat_diff_lsb(phases):
    """Phase of the first conversion at the repeated level less that of the repeat, in LSB."""
    if len(phases) != LEVELS + 1:
        raise RecordError(f"{len(phases)} windows, {LEVELS + 1} expected")
    return phases[REPEATED] - phases[LEVELS]


def deck_figures(log):
    """The figures that the deck's control block printed into its ngspice log."""
    text = log.read_text(errors="replace")
    return {name: printed(text, name, log.name, number=NUMBER, convert=float) for name in PRINTED}


def report(folder, supply, log):
    """Prints the codes and phases of the run in folder; returns (codes, figures)."""
    found = code_reader.decode(read(folder / "conversion.txt"), supply)
    rings = phase.ring_phases(read(folder / "conversion_taps.txt"), supply)
    phases = [a - b for a, b in rings]
    print("codes: " + " ".join(str(code) for _, code in found))
    print("phases: " + " ".join(f"{value:.4f}" for value in phases))
    print("ring phases: " + " ".join(f"{a:.4f}/{b:.4f}" for a, b in rings))
    values = figures(found)
    difference = repeat_diff_lsb(phases)
    values["repeat_diff_lsb"] = difference
    values["repeat_phase_lsb"] = abs(difference)
    values.update(deck_figures(log))
    return [code for _, code in found], values
