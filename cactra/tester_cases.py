"""Expected words of the tester bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import decimate

# Clocks a word needs from the clock that test is first seen
RUN_CLOCKS = decimate.SETTLING_CLOCKS + decimate.TAPS


def read_case(path):
    """The 0/1 bits of a case file, one a line, after its '#' header lines."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if text.startswith("#"):
            continue
        if text not in ("0", "1"):
            raise ValueError(f"{path}, line {number}: {text!r} is not a bit")
        bits.append(int(text))
    if len(bits) < RUN_CLOCKS:
        raise ValueError(f"{path}: {len(bits)} bits, and one word needs {RUN_CLOCKS}")
    return np.array(bits, dtype=np.int8)


def window_words(bits):
    """The sinc2 word of every window that fits, indexed by its first clock."""
    return [decimate.sinc2_word(bits, start) for start in range(bits.size - decimate.TAPS + 1)]


def write_case(bits, words, folder, name):
    """Write a case as memory files for $readmemb and $readmemh."""
    folder = Path(folder)
    (folder / f"{name}.bits").write_text("".join(f"{bit}\n" for bit in bits))
    (folder / f"{name}.words").write_text("".join(f"{word & 0xFFFF:04x}\n" for word in words))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cactra.tester_cases")
    parser.add_argument("folder", help="where the memory files and cases.txt are written")
    parser.add_argument("cases", nargs="+", help="case files of one bit a line")
    options = parser.parse_args(arguments)

    folder = Path(options.folder)
    index = []
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for path in options.cases:
            name = Path(path).stem
            bits = read_case(path)
            words = window_words(bits)
            write_case(bits, words, folder, name)
            index.append(f"{name} {bits.size}\n")
            print(f"tester_cases: {name}: {bits.size} bits, {len(words)} windows, "
                  f"words {min(words)} to {max(words)}")
        if len({line.split()[0] for line in index}) != len(index):
            raise ValueError("two case files have the same name")
        (folder / "cases.txt").write_text("".join(index))
    except (OSError, ValueError) as problem:
        print(f"tester_cases: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
