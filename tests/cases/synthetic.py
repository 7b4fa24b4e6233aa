"""Synthetic records with known answers, in the layout that the testbenches write."""

import numpy

SUPPLY = 1.8
STAGES = 11


def write(path, columns):
    names = list(columns)
    table = numpy.column_stack([columns[name] for name in names])
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    numpy.savetxt(path, table, fmt="%.7g", header=header, comments="")


def code_record(codes, period=0.25e-6, step=2.5e-9, bits=10):
    """valid pulses of 10 ns, one a period, each carrying one code on code0..code9."""
    time = numpy.arange(0, period * (len(codes) + 1), step)
    valid = numpy.zeros_like(time)
    words = numpy.zeros_like(time, dtype=int)
    for index, code in enumerate(codes):
        start = (index + 0.5) * period
        pulse = (time >= start) & (time < start + 10e-9)
        valid[pulse] = SUPPLY
        words[(time >= start - 20e-9) & (time < start + 40e-9)] = code & ((1 << bits) - 1)
    columns = {"time": time, "valid": valid}
    for bit in range(bits):
        columns[f"code{bit}"] = SUPPLY * ((words >> bit) & 1)
    return columns


def tone_record(amplitude=2.4e-6, second_dbc=-40.0, third_dbc=-60.0, frequency=1e6, periods=3, step=2.5e-9,
                tail=200e-9):
    """ia and ib of a differential tone with known second and third harmonics and an incoherent ring ripple.

    tail is recorded beyond the whole periods, as the linearity testbench records its ramp.
    """
    time = numpy.arange(0, periods / frequency + tail + step / 2, step)
    phase = 2 * numpy.pi * frequency * time
    difference = amplitude * (numpy.sin(phase) + 10 ** (second_dbc / 20) * numpy.sin(2 * phase)
                              + 10 ** (third_dbc / 20) * numpy.sin(3 * phase + 0.4))
    ripple = 1e-9 * numpy.sin(2 * numpy.pi * 23.7e6 * time)
    common = 8.5e-6 + ripple
    return {"time": time, "ia": common + difference / 2, "ib": common - difference / 2}


def edge_train(smooth, time, charge, width=100e-12):
    """Current of a ring that draws its whole current as one triangular spike of charge a half-stage step."""
    step = time[1] - time[0]
    phase = numpy.concatenate(([0.0], numpy.cumsum((smooth[1:] + smooth[:-1]) / 2 * step))) / charge
    edges = numpy.interp(numpy.arange(1, int(phase[-1]) + 1), phase, time)
    current = numpy.zeros_like(time)
    half = int(round(width / 2 / step))
    shape = 1 - numpy.abs(numpy.arange(-half, half + 1)) / half
    for edge in edges:
        center = int(round((edge - time[0]) / step))
        if half <= center < len(time) - half:
            current[center - half:center + half + 1] += charge / (half * step) * shape
    return current


def ring_tone_record(amplitude=2.4e-6, third_dbc=-64.0, ring_mhz=27.0, common=8.5e-6, frequency=1e6,
                     periods=3, step=5e-12, start=0.5e-6, tail=200e-9):
    """ia and ib as two rings' edge trains whose mean currents carry a differential tone of known third harmonic.

    Each ring makes 22 edges a period at ring_mhz and common, about the charge of a real ring edge.
    """
    time = start + numpy.arange(0, periods / frequency + tail + step / 2, step)
    phase = 2 * numpy.pi * frequency * time
    difference = amplitude * (numpy.sin(phase) + 10 ** (-50 / 20) * numpy.sin(2 * phase + 1.0)
                              + 10 ** (third_dbc / 20) * numpy.sin(3 * phase + 0.4))
    charge = common / (2 * STAGES * ring_mhz * 1e6)
    return {"time": time,
            "ia": edge_train(common + difference / 2, time, charge),
            "ib": edge_train(common - difference / 2, time, charge)}


def ring_levels(phase_steps):
    """Tap levels of an 11-stage ring, one edge pair, after a number of half-stage phase steps."""
    position = numpy.floor(phase_steps).astype(int) % (2 * STAGES)
    stage = numpy.arange(STAGES)[:, None]
    return ((position[None, :] - stage) % (2 * STAGES)) < STAGES


def wake_record(fault=None, frequency=24e6, step=0.5e-9):
    """Both rings held from 100 ns to 300 ns, released for a window, then held again; one ring may carry a fault."""
    time = numpy.arange(0, 1.2e-6, step)
    awake = time >= 50e-9
    run = (time >= 300e-9) & (time < 1100e-9)
    columns = {"time": time, "sleep": SUPPLY * ~awake, "bias_en": SUPPLY * awake, "ring_run": SUPPLY * run}
    for ring in ("a", "b"):
        running = run.copy()
        if ring == "a" and fault == "latched":
            running[:] = False
        steps = 2 * STAGES * frequency * numpy.cumsum(running) * step
        if ring == "a" and fault == "toggles_held":
            steps = steps + 2 * STAGES * frequency * numpy.cumsum(~running & (time > 150e-9)) * step
        if ring == "a" and fault == "late_settle":
            steps = steps + (time >= 290e-9)
        if ring == "a" and fault == "one_lap":
            steps = numpy.minimum(steps, 2 * STAGES)
        taps = ring_levels(steps)
        top = 1.0 * awake
        columns[f"r{ring}"] = top
        for stage in range(STAGES):
            columns[f"t{ring}{stage}"] = SUPPLY * taps[stage]
            columns[f"xchan_{ring}.p{stage}"] = top * taps[stage]
            low = ~taps[stage] if not (ring == "a" and fault == "common_mode" and stage % 2) else taps[stage]
            columns[f"xchan_{ring}.n{stage}"] = top * low
    for bit in range(10):
        columns[f"code{bit}"] = numpy.zeros_like(time)
    columns["valid"] = numpy.zeros_like(time)
    columns["itail"] = 10e-6 * (1 - numpy.exp(-numpy.maximum(time - 50e-9, 0) / 100e-9))
    return columns


def tap_level(phase, stage, width=0.2):
    """Tap of one stage against ring phase in half-stage steps: it rises as the phase passes stage and falls 11 steps later."""
    offset = numpy.mod(phase - stage + 5.5, 2 * STAGES) - 5.5
    inside = numpy.minimum(offset, STAGES - offset)
    return SUPPLY * numpy.clip(0.5 + inside / width, 0, 1)


def window_record(frequencies=(24.3e6, 19.1e6), cycles=80, release_delay=0.3e-9, step=20e-12):
    """Clock, ring_run and the taps of two rings that run at fixed frequencies through one window.

    Each ring is held half a step past a crossing and runs from the release, so
    its phase at the last sample edge is 0.5 + 22 f (last edge - release).
    """
    period = 10e-9
    first = 105.05e-9
    time = numpy.arange(0, first + (cycles + 3) * period, step)
    since = time - 5e-9
    within = numpy.mod(since, period)
    clock = SUPPLY * numpy.clip(numpy.minimum(within, period / 2 - within) / 100e-12, 0, 1) * (since >= 0)
    release = first + release_delay
    close = first + cycles * period + release_delay
    columns = {"time": time, "clk": clock, "ring_run": SUPPLY * ((time >= release) & (time < close))}
    for ring, frequency in zip(("a", "b"), frequencies):
        phase = 0.5 + 2 * STAGES * frequency * numpy.clip(time - release, 0, close - release)
        for stage in range(STAGES):
            columns[f"t{ring}{stage}"] = tap_level(phase, stage)
    return columns


def window_phase(frequency, cycles=80, release_delay=0.3e-9):
    """Phase that window_record gives a ring at its last sample edge."""
    return 0.5 + 2 * STAGES * frequency * (cycles * 10e-9 - release_delay)
