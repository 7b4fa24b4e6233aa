"""Static figures of the five-level conversion testbench, and the phase behind each code."""

from measure import codes as code_reader
from measure import phase
from measure.records import RecordError, environment, folder, read, run

# -FS, -FS/2, 0, +FS/2, +FS, then -FS again
LEVELS = 5
REPEATED = 0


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


def main():
    supply = float(environment("SIGNOFF_VDD"))
    found = code_reader.decode(read(folder() / "conversion.txt"), supply)
    taps = read(folder() / "conversion_taps.txt")
    rings = phase.ring_phases(taps, supply)
    phases = [a - b for a, b in rings]
    print("codes: " + " ".join(str(code) for _, code in found))
    print("phases: " + " ".join(f"{value:.4f}" for value in phases))
    print("ring phases: " + " ".join(f"{a:.4f}/{b:.4f}" for a, b in rings))
    for name, value in figures(found).items():
        print(f"{name} = {value:g}")
    difference = repeat_diff_lsb(phases)
    print(f"repeat_diff_lsb = {difference:.4f}")
    print(f"repeat_phase_lsb = {abs(difference):.4f}")


if __name__ == "__main__":
    run(main, "conversion")
