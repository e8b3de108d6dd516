"""Write the results tables of README.md from a sign-off run.

The text between the results markers of README.md is generated: the
table.md that `signoff run` wrote for each configuration of the run, with a
line that names the run.

    python3 doc/results.py "the CI run of <date> on <commit>" build/signoff/cactra build/signoff/integrator1
"""

import sys
from pathlib import Path

BEGIN = "<!-- results begin: written by doc/results.py -->"
END = "<!-- results end -->"


def main(arguments):
    if len(arguments) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    name, runs = arguments[0], [Path(argument) for argument in arguments[1:]]

    # Read every configuration's table first, so that a missing one changes nothing
    tables = []
    for run in runs:
        path = run / "spec" / "table.md"
        tables.append(f"Configuration {run.name} ({path}):\n\n{path.read_text().strip()}")

    readme = Path("README.md")
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        print("README.md: one pair of results markers is expected", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    body = "\n\n".join([f"Figures of {name}, from the tables of rows that they wrote."] + tables)
    readme.write_text(f"{head}{BEGIN}\n{body}\n{END}{tail}")
    print(f"results: wrote {len(tables)} tables into README.md")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
