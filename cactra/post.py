"""Figures of the dc and testmode benches."""

import os
import sys
from pathlib import Path

import numpy as np

from . import bitstream, decimate

DC_INPUT_V = 0.3
WORD_BITS = 16

# Two sinc2 words of the same input taken from unrelated loop states differ by
# up to this much from quantization alone.
UNRELATED_STATES_MV = 0.45


def run_folder():
    return Path(os.environ["SIGNOFF_DIR"])


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def show(name, value):
    print(f"{name} = {value:.7g}")


def read_bits(path):
    bits = bitstream.clocked_bits(path, supply())
    print(f"{path.name}: {bits.size} clocks read")
    return bits


def tester_word(path, vdd):
    """The tester's word from a wrdata file of v(w0) ... v(w15) and v(word_valid), at the end of the run."""
    signals = bitstream.read_wrdata(path)
    if len(signals) != WORD_BITS + 1:
        raise ValueError(f"{path}: {len(signals)} signals, and w0 to w15 with word_valid are expected")
    levels = np.array([value[-1] for _, value in signals]) / vdd
    if np.any(np.abs(levels - 0.5) < 0.25):
        raise ValueError(f"{path}: a word bit or word_valid ends between the logic levels")
    *bits, valid = levels > 0.5
    if not valid:
        raise ValueError(f"{path}: word_valid is low at the end of the run, so the word is not complete")
    unsigned = sum(int(bit) << position for position, bit in enumerate(bits))
    return unsigned - (1 << WORD_BITS) if bits[-1] else unsigned


def changes_in_p2(path):
    """Count the clocks whose D changes between the bit sample and mid-p2, and list them."""
    clocks = bitstream.changes_before_mid_p2(path, supply())
    if clocks.size:
        print(f"{path.name}: D changes before mid-p2 in clocks {', '.join(str(clock) for clock in clocks)}")
    return clocks.size


def dc(folder=None):
    """Print the figures of a +0.3 V run in folder (default the run's own) and return its decimated value."""
    path = Path(folder or run_folder()) / "bits.txt"
    bits = read_bits(path)
    show("d_changes_p2", changes_in_p2(path))
    first, last = decimate.window()
    volts = decimate.decimated_volts(bits)
    show("decimated_v", volts)
    show("error_pct", 100 * abs(volts - DC_INPUT_V) / DC_INPUT_V)
    show("first_clock", first)
    show("last_clock", last)
    return volts


def drift_millivolts(name):
    """Integrator1's input-referred drift offset printed by an offset run."""
    path = run_folder() / name
    words = path.read_text().split()
    if len(words) != 1:
        raise ValueError(f"{path}: one offset in mV is expected")
    return float(words[0])


def short_input_millivolts():
    """The known-answer input of the outside-short runs in mV, 0 where none is set."""
    text = os.environ.get("SIGNOFF_SHORT_INPUT_MV", "0")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_SHORT_INPUT_MV is '{text}', not a number of millivolts") from None
    if not np.isfinite(value):
        raise ValueError(f"SIGNOFF_SHORT_INPUT_MV is '{text}', not a finite number of millivolts")
    return value


def testmode():
    folder = run_folder()
    test_bits = read_bits(folder / "bits_test.txt")
    short_bits = read_bits(folder / "bits_short.txt")
    show("d_changes_p2_test", changes_in_p2(folder / "bits_test.txt"))
    show("d_changes_p2_short", changes_in_p2(folder / "bits_short.txt"))
    word = tester_word(run_folder() / "word_test.txt", supply())
    print(f"word_test.txt: tester word {word}")

    # Decimate both runs over the tester's own window
    short_word = decimate.sinc2_word(short_bits)
    test_word = decimate.sinc2_word(test_bits)
    millivolts = 1e3 * decimate.word_to_volts(1)
    check = (word - test_word) * millivolts
    show("word_test_mv", word * millivolts)
    show("word_short_mv", short_word * millivolts)
    show("word_difference_mv", abs(word - short_word) * millivolts)
    show("word_check_mv", check)
    show("first_diff_clock", bitstream.first_difference(test_bits, short_bits))

    # Bound the error of a word taken after an unrelated input history
    difference = drift_millivolts("drift_test.txt") - drift_millivolts("drift_short.txt")
    show("short_difference_mv", difference)
    show("word_error_mv", abs(check) + abs(difference) + UNRELATED_STATES_MV)

    # Read back a known-answer input of the outside-short runs
    # The drift of the short run less that of the test run is the input that
    # the bench sees at the outside short, so it should match what was applied.
    applied = short_input_millivolts()
    if applied:
        show("short_input_mv", applied)
        show("known_answer_mv", -difference)
        show("known_answer_error_mv", -difference - applied)


ENTRIES = {"dc": dc, "testmode": testmode}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ENTRIES:
        print(f"usage: python3 -m cactra.post {{{'|'.join(ENTRIES)}}}", file=sys.stderr)
        return 2
    try:
        ENTRIES[arguments[0]]()
    except KeyError as missing:
        print(f"cactra.post: the environment variable {missing} is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError) as problem:
        print(f"cactra.post: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
