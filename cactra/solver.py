"""Solver settings of the whole-modulator runs."""

import re
import sys
from pathlib import Path

# Corners whose runs take device bypass
# Chosen from 287-clock runs of the dc deck at each corner, compared on their
# counts of Newton iterations. Bypass kept the iterations, cut the CPU time by
# about a fifth and changed no D in p2 (doc/failures.rst, Forced time points
# by corner). A corner that is not listed, such as a crossing, runs without
# bypass, as it was checked.
BYPASS_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

COUNTS = {
    "points": "Accepted timepoints",
    "rejected_points": "Rejected timepoints",
    "iterations": "Transient iterations",
}


def deck_lines(corner):
    """Option lines that a whole-modulator deck takes at a corner."""
    return [".option bypass=1"] if corner in BYPASS_CORNERS else []


def counts(path):
    """Accepted and rejected time points and Newton iterations of a transient from ngspice's rusage file."""
    text = Path(path).read_text(errors="replace")
    found = {}
    for name, label in COUNTS.items():
        values = re.findall(rf"^{label} = (\d+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{path}: {len(values)} lines of '{label}', and one is expected")
        found[name] = int(values[0])
    return found


def main(arguments):
    try:
        if len(arguments) == 2 and arguments[0] == "options":
            print("\n".join(deck_lines(arguments[1])))
        elif len(arguments) == 2 and arguments[0] == "counts":
            for name, value in counts(arguments[1]).items():
                print(f"{name} = {value}")
        else:
            print("usage: python3 -m cactra.solver options CORNER | counts RUSAGE_FILE", file=sys.stderr)
            return 2
    except (OSError, ValueError) as problem:
        print(f"cactra.solver: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
