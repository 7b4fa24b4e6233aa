"""Code and window phase of one single conversion at zero differential input."""

from measure import codes as code_reader
from measure import phase
from measure.records import RecordError, environment, folder, read, run


def single(found, rings):
    """(code, phase A - phase B in LSB) of a record that holds one window and one code."""
    if len(found) != 1 or len(rings) != 1:
        raise RecordError(f"{len(found)} codes and {len(rings)} windows, one of each expected")
    (_, code), (ring_a, ring_b) = found[0], rings[0]
    return code, ring_a - ring_b


def main():
    supply = float(environment("SIGNOFF_VDD"))
    found = code_reader.decode(read(folder() / "offset_chain.txt"), supply)
    rings = phase.ring_phases(read(folder() / "offset_chain_taps.txt"), supply)
    code, difference = single(found, rings)
    print("ring phases: " + " ".join(f"{a:.4f}/{b:.4f}" for a, b in rings))
    print(f"code = {code}")
    print(f"phase_lsb = {difference:.4f}")


if __name__ == "__main__":
    run(main, "offset_chain")
