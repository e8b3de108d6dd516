"""Solver settings of the whole-modulator runs."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Choice:
    """Which forced time points a whole-modulator run keeps, and whether ngspice bypasses devices."""

    edge_points: bool
    bypass: bool

    def deck_lines(self):
        lines = [f".param edge_points={int(self.edge_points)}"]
        if self.bypass:
            lines.append(".option bypass=1")
        return lines

    def describe(self):
        points = "rise, decide, settle and reset" if self.edge_points else "settle and reset"
        return f"forced time points: {points}; device bypass {'on' if self.bypass else 'off'}"


# Settings by corner
# Each was chosen from 287-clock runs of the dc deck at its corner, compared
# on their counts of Newton iterations. Bypass kept the iterations and cut
# the CPU time by about a fifth with no D change in p2. The settle and reset
# points alone cut the iterations at tt, ss_hot and ss_cold but changed D in
# p2 at ss_hot, and added a third at ff_cold, so every corner keeps every
# point (doc/failures.rst, Forced time points by corner). A corner that is
# not listed, such as a crossing, runs without bypass, as it was checked.
CHOICES = {
    "tt": Choice(edge_points=True, bypass=True),
    "ss_hot": Choice(edge_points=True, bypass=True),
    "ss_cold": Choice(edge_points=True, bypass=True),
    "ff_cold": Choice(edge_points=True, bypass=True),
}
DEFAULT = Choice(edge_points=True, bypass=False)

COUNTS = {
    "points": "Accepted timepoints",
    "rejected_points": "Rejected timepoints",
    "iterations": "Transient iterations",
}


def choice(corner):
    return CHOICES.get(corner, DEFAULT)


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
            print("\n".join(choice(arguments[1]).deck_lines()))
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
