"""Writes the record files of tests/cases from tests/cases/synthetic.py."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import synthetic  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
KNOWN_CODES = [-240, -118, 3, 121, 240, -238]


def main():
    synthetic.write(HERE / "conversion_known_inl.txt", synthetic.code_record(KNOWN_CODES))
    synthetic.write(HERE / "tone_hd3.txt", synthetic.tone_record())

    text = (HERE / "conversion_known_inl.txt").read_text().splitlines()
    cut = len(text) * 2 // 3
    (HERE / "conversion_truncated.txt").write_text("\n".join(text[:cut]) + "\n" + text[cut][: len(text[cut]) // 2] + "\n")

    garbled = list(text)
    garbled[len(garbled) // 2] = garbled[len(garbled) // 2].replace("e", "#", 1)
    (HERE / "conversion_garbled.txt").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
