"""Writes the full-code cases of tests/cases (model_*.txt) and holds the quantizers behind them."""

import pathlib

import numpy

HERE = pathlib.Path(__file__).resolve().parent
FULL_SCALE_V = 0.2
HEADER = "# written by tests/cases/make_model_cases.py"

BOW_LSB = 1.5
BOW_HALF_SPAN = 100
BOW_PER_CODE = 64
HD3_DBC = -50.0
SINE_COUNT = 4096
SINE_CYCLES = 127


def ramp_input(half_span, per_code):
    """Levels in volts and the same input in LSB, per_code levels to every code from -half_span to +half_span."""
    count = (2 * half_span + 1) * per_code
    lsb = (-half_span - 0.5) + (numpy.arange(count) + 0.5) / per_code
    return lsb * FULL_SCALE_V / (half_span + 0.5), lsb


def bowed_ramp(bow_lsb, half_span=BOW_HALF_SPAN, per_code=BOW_PER_CODE):
    """(levels, codes) of a rounding quantizer whose transfer bows by bow_lsb at mid-scale and not at the ends."""
    levels, lsb = ramp_input(half_span, per_code)
    bowed = lsb + bow_lsb * (1 - (lsb / (half_span + 0.5)) ** 2)
    codes = numpy.clip(numpy.floor(bowed + 0.5), -half_span, half_span).astype(int)
    return levels, codes


def bowed_ramp_inl(bow_lsb, half_span=BOW_HALF_SPAN):
    """Signed worst endpoint INL of bowed_ramp from its exact transition levels, code less line."""
    edge = half_span + 0.5
    square = -bow_lsb / edge ** 2
    transitions = []
    for code in range(-half_span, half_span):
        constant = bow_lsb - code - 0.5
        roots = numpy.roots([square, 1.0, constant]) if square else numpy.array([code + 0.5 - bow_lsb])
        transitions.append(roots[numpy.argmin(numpy.abs(roots - code))].real)
    transitions = numpy.array(transitions)
    count = len(transitions) - 1
    line = count * (transitions - transitions[0]) / (transitions[-1] - transitions[0])
    inl = numpy.arange(count + 1) - line
    return float(inl[numpy.argmax(numpy.abs(inl))])


def ramp_from_hits(hits, first_code):
    """(levels, codes) of a rising ramp that holds each code, from first_code up, for its number of hits."""
    codes = numpy.repeat(first_code + numpy.arange(len(hits)), hits)
    return numpy.linspace(-FULL_SCALE_V, FULL_SCALE_V, len(codes)), codes


def sine_codes(amplitude, count=SINE_COUNT, cycles=SINE_CYCLES, second_dbc=None, third_dbc=None, bits=10):
    """Rounded and clipped codes of a coherent sine, with optional second and third harmonics."""
    angle = 2 * numpy.pi * cycles * numpy.arange(count) / count
    signal = amplitude * numpy.sin(angle)
    if second_dbc is not None:
        signal += amplitude * 10 ** (second_dbc / 20) * numpy.sin(2 * angle + 0.3)
    if third_dbc is not None:
        signal += amplitude * 10 ** (third_dbc / 20) * numpy.sin(3 * angle + 0.7)
    top = 2 ** (bits - 1)
    return numpy.clip(numpy.round(signal), -top, top - 1).astype(int)


def write_codes(path, codes, note):
    lines = [f"{HEADER}; {note}"] + [str(int(code)) for code in codes]
    path.write_text("\n".join(lines) + "\n")


def main():
    _, bowed = bowed_ramp(BOW_LSB)
    write_codes(HERE / "model_ramp_bow.txt", bowed,
                f"{len(bowed)} codes of a ramp bowed by {BOW_LSB} LSB, {BOW_PER_CODE} levels a code")
    write_codes(HERE / "model_sine_hd3.txt", sine_codes(400, third_dbc=HD3_DBC),
                f"{SINE_COUNT} codes of a sine of 400 LSB, {SINE_CYCLES} cycles, third harmonic at {HD3_DBC} dBc")

    cut = len(bowed) * 2 // 3
    write_codes(HERE / "model_ramp_truncated.txt", bowed[:cut],
                f"the bowed ramp of model_ramp_bow.txt cut after {cut} of its {len(bowed)} codes")

    lines = [str(int(code)) for code in bowed]
    lines[len(lines) // 2] += "#"
    (HERE / "model_ramp_garbled.txt").write_text(
        "\n".join([f"{HEADER}; the bowed ramp of model_ramp_bow.txt with one code garbled"] + lines) + "\n")

if __name__ == "__main__":
    main()
