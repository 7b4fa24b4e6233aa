"""Static figures of the five-level conversion testbench."""

from measure import codes as code_reader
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


def main():
    supply = float(environment("SIGNOFF_VDD"))
    found = code_reader.decode(read(folder() / "conversion.txt"), supply)
    print("codes: " + " ".join(str(code) for _, code in found))
    for name, value in figures(found).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    run(main, "conversion")
