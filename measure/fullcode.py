"""Static figures of a level ramp and dynamic figures of a sine record, from codes only."""

import math

import numpy

from measure.records import RecordError

CODE_MIN = -512
CODE_MAX = 511
LEAST_RAMP_LEVELS = 64
LEAST_INNER_CODES = 3
LEAST_SINE_CODES = 64
# levels of a ramp may depart from even spacing by this share of one step
SPACING_TOLERANCE = 1e-6


def codes_array(codes):
    """Codes as integers, checked to be finite whole numbers in the 10-bit range."""
    try:
        values = numpy.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise RecordError("a code is not a number") from None
    if values.ndim != 1:
        raise RecordError(f"codes must be a flat list, not of shape {values.shape}")
    if not numpy.all(numpy.isfinite(values)):
        raise RecordError("a code is not finite")
    if numpy.any(values != numpy.round(values)):
        raise RecordError("a code is not a whole number")
    if len(values) and (values.min() < CODE_MIN or values.max() > CODE_MAX):
        raise RecordError(f"a code lies outside {CODE_MIN}..{CODE_MAX}")
    return values.astype(int)


def ramp_figures(levels_v, codes):
    """Code-density DNL, endpoint INL (code less line, at each transition) and missing codes over the codes strictly between the end codes."""
    codes = codes_array(codes)
    try:
        levels = numpy.asarray(levels_v, dtype=float)
    except (TypeError, ValueError):
        raise RecordError("a level is not a number") from None
    if levels.ndim != 1 or len(levels) != len(codes):
        raise RecordError(f"{levels.size} levels against {len(codes)} codes")
    if len(codes) < LEAST_RAMP_LEVELS:
        raise RecordError(f"{len(codes)} levels, at least {LEAST_RAMP_LEVELS} needed")
    if not numpy.all(numpy.isfinite(levels)):
        raise RecordError("a level is not finite")
    steps = numpy.diff(levels)
    if not numpy.all(steps > 0) or numpy.max(numpy.abs(steps - steps.mean())) > SPACING_TOLERANCE * steps.mean():
        raise RecordError("the levels do not rise in even steps")

    # the end codes hold the rest of the input range, so only the inner codes count
    first, last = int(codes.min()), int(codes.max())
    inner = numpy.arange(first + 1, last)
    if len(inner) < LEAST_INNER_CODES:
        raise RecordError(f"{len(inner)} codes between the end codes, at least {LEAST_INNER_CODES} needed")
    hits = numpy.bincount(codes - first, minlength=last - first + 1)[1:-1].astype(float)
    if hits.sum() == 0:
        raise RecordError("no level falls between the end codes")

    widths = hits / hits.mean()
    dnl = widths - 1
    transitions = numpy.concatenate(([0.0], numpy.cumsum(widths)))
    inl = numpy.arange(len(transitions)) - transitions
    worst_dnl = int(numpy.argmax(numpy.abs(dnl)))
    worst_inl = int(numpy.argmax(numpy.abs(inl)))
    figures = {
        "dnl_lsb": float(abs(dnl[worst_dnl])),
        "inl_lsb": float(abs(inl[worst_inl])),
        "missing_codes": int(numpy.count_nonzero(hits == 0)),
        "dnl_worst_lsb": float(dnl[worst_dnl]),
        "inl_worst_lsb": float(inl[worst_inl]),
        "first_code": first,
        "last_code": last,
    }
    _finite(figures)
    return figures


def sine_figures(codes, cycles):
    """SNDR, SFDR and ENOB from a coherent FFT without window, the tone in bin cycles and DC left out."""
    codes = codes_array(codes)
    count = len(codes)
    if count < LEAST_SINE_CODES:
        raise RecordError(f"{count} codes, at least {LEAST_SINE_CODES} needed")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, numpy.integer)):
        raise RecordError(f"the tone bin {cycles!r} is not a whole number of cycles")
    cycles = int(cycles)
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise RecordError(f"{cycles} cycles in {count} codes is not coherent: it needs a bin below half the record that shares no factor with it")

    # one-sided power, bins 1 to count/2
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power[1:(count + 1) // 2] *= 2
    power = power[1:]
    tone = power[cycles - 1]
    others = numpy.delete(power, cycles - 1)
    if tone <= 0 or tone < others.max():
        raise RecordError(f"bin {cycles} does not hold the largest tone of the record")
    noise = others.sum()
    if noise <= 0:
        raise RecordError("the record has no noise or distortion to measure")

    sndr = 10 * math.log10(tone / noise)
    figures = {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(tone / others.max()),
        "enob_bits": (sndr - 1.76) / 6.02,
    }
    _finite(figures)
    return figures


def _finite(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RecordError(f"{name} is not finite")
