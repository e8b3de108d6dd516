"""Write the results table of README.md from a sign-off run.

The table between the results markers of README.md is generated: it is the
table.md that `signoff run` wrote for the run, with a line that names the run.

    python3 doc/results.py build/signoff/cactra "the CI run of <date> on <commit>"
"""

import sys
from pathlib import Path

BEGIN = "<!-- results begin: written by doc/results.py -->"
END = "<!-- results end -->"


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, name = Path(arguments[0]), arguments[1]
    table = (run / "spec" / "table.md").read_text().strip()
    readme = Path("README.md")
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        print("README.md: one pair of results markers is expected", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    body = f"{BEGIN}\nFigures of {name}, from its table of rows (build/signoff/cactra/spec/table.md).\n\n{table}\n{END}"
    readme.write_text(head + body + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
