"""Write the results tables of README.md and doc/datasheet.rst from a sign-off run.

The text between the results markers of README.md is generated: the
table.md that `signoff run` wrote for each configuration of the run, with a
line that names the run. The text between the characteristics markers of
doc/datasheet.rst is generated from the values.csv of one configuration.

    python3 doc/results.py "the CI run of <date> on <commit>" build/signoff/cactra build/signoff/integrator1
    python3 doc/results.py --datasheet "the CI run of <date> on <commit>" build/signoff/cactra
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results begin: written by doc/results.py -->"
END = "<!-- results end -->"
DATASHEET_BEGIN = ".. characteristics begin: written by doc/results.py --datasheet"
DATASHEET_END = ".. characteristics end"

CONFIGURATION = Path("signoff/cactra.toml")
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Benches whose decks hold the extracted integrator1 beside schematic blocks
EXTRACTED_BENCHES = {"offset", "offset_chop", "testmode", "dc", "dc_chop", "substrate"}

# Figures that set the model against a transistor run
COMPARED_FIGURES = {"dc.agreement_pct_fs"}

# Datasheet lines, in order: figure, parameter
CHARACTERISTICS = [
    ("offset.offset_mv", "Input-referred offset before correction, sigma"),
    ("offset_chop.offset_mv", "Input-referred offset with OTA1 chopped, sigma"),
    ("testmode.word_error_mv", "Offset word against the offset with the inputs shorted outside"),
    ("dc.error_pct", "Error of a +0.3 V DC input, sinc2 decimated"),
    ("dc_chop.error_pct", "Error of a +0.3 V DC input with OTA1 chopped"),
    ("dc.agreement_pct_fs", "Model against transistors at +0.3 V"),
    ("model.sndr_db", "SNDR at -6 dBFS, 1 kHz, 94 Hz to 8 kHz"),
    ("model.sndr_chop_db", "SNDR at -6 dBFS with OTA1 chopped"),
    ("substrate.shift_mv", "Offset shift under a 100 mV pp substrate square wave"),
    ("dc.power_mw", "Supply power"),
    ("startup.start_us", "Bias start-up from a supply ramp"),
    ("dc.d_changes_p2", "Clocks whose fed-back bit changes in p2"),
    ("ota1_loop.pm_deg", "OTA1 phase margin, lower of p1 and p2"),
    ("ota1_loop_ch.pm_deg", "OTA1 phase margin, choppers in their straight state"),
    ("ota2_loop.pm_deg", "OTA2 phase margin, lower of p1 and p2"),
    ("ota1_loop.cm_pm_deg", "OTA1 common-mode loop phase margin"),
    ("ota2_loop.cm_pm_deg", "OTA2 common-mode loop phase margin"),
    ("hold_step.overshoot_pct", "OTA1 hold-phase step overshoot"),
    ("ota1_loop.gain_min_db", "OTA1 DC gain over +-0.32 V per side"),
    ("ota2_loop.gain_min_db", "OTA2 DC gain over +-0.25 V per side"),
    ("chopgen.gap_ns", "Time with both chopper pairs off at a swap"),
    ("chopgen.before_p1_ns", "End of a swap ahead of the rise of p1"),
]


def read_values(path):
    """Rows of a values.csv as dictionaries, with the value as a float."""
    path = Path(path)
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: the columns {COLUMNS} are expected, not {reader.fieldnames}")
        rows = []
        for number, record in enumerate(reader, start=2):
            if None in record or None in record.values() or not record["row"] or not record["where"]:
                raise ValueError(f"{path}: line {number} is not a full row")
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}: line {number} has the value {record['value']!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: line {number} has a value that is not finite")
            rows.append({**record, "value": value})
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def split_where(where):
    """The corner and the mismatch sample (or None) of a 'where' entry such as 'tt sample 2'."""
    words = where.replace(",", " ").split()
    if not words:
        raise ValueError("an empty 'where' entry")
    sample = None
    if len(words) >= 3 and words[1] == "sample":
        try:
            sample = int(words[2])
        except ValueError:
            raise ValueError(f"the sample of {where!r} is not a number") from None
    return words[0], sample


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    if row.get("corners") and len(row["corners"]) == 1:
        text += f" at {row['corners'][0]}"
    if row.get("stretch"):
        text = f"goal {text}"
    return text


def number(value):
    return "" if value is None else f"{value:.4g}"


def characteristics(values, limits, figures=CHARACTERISTICS):
    """Datasheet lines: parameter, conditions, min, typ, max, unit, limit, source.

    Min and max are taken over every corner and sample of the figure's first
    row, and typ is the value at tt (the mean of its samples). A figure that
    the run did not print gets 'not measured'.
    """
    rows_by_figure = {}
    for row in limits:
        rows_by_figure.setdefault(row["figure"], []).append(row)

    lines = []
    for figure, parameter in figures:
        if figure not in rows_by_figure:
            raise ValueError(f"no row of the limits holds the figure {figure}")
        rows = rows_by_figure[figure]
        names = [row["name"] for row in rows]
        bench = figure.split(".")[0]
        limit = ", ".join(limit_text(row) for row in rows)
        unit = rows[0].get("unit", "")

        # Take the figure's values from its widest row
        measured = [value for value in values if value["row"] in names]
        widest = max(names, key=lambda name: sum(value["row"] == name for value in measured))
        measured = [value for value in measured if value["row"] == widest]
        if not measured:
            lines.append([parameter, "", "", "not measured", "", unit, limit, "model" if bench == "model" else ""])
            continue

        # Mark where the figure comes from
        if bench == "model":
            source = "model"
        elif figure in COMPARED_FIGURES:
            source = "model against extracted integrator1"
        elif bench in EXTRACTED_BENCHES:
            source = "extracted integrator1"
        else:
            source = measured[0]["netlist"]

        # Describe the corners and samples
        places = [split_where(value["where"]) for value in measured]
        corners = list(dict.fromkeys(corner for corner, _ in places))
        samples = {sample for _, sample in places if sample is not None}
        if len(measured) == 1:
            where = measured[0]["where"]
        elif len(corners) == 1:
            where = corners[0]
        else:
            where = f"{len(corners)} corners"
        if samples:
            where += f", {len(samples)} mismatch samples each"

        # Take min, typ and max
        numbers = [value["value"] for value in measured]
        typical = [value["value"] for value, (corner, _) in zip(measured, places) if corner == "tt"]
        typ = sum(typical) / len(typical) if typical else None
        if len(numbers) > 1:
            least, greatest = min(numbers), max(numbers)
        elif typ is None and "min" in rows[0]:
            least, greatest = numbers[0], None
        elif typ is None:
            least, greatest = None, numbers[0]
        else:
            least = greatest = None
        lines.append([parameter, where, number(least), number(typ), number(greatest), unit, limit, source])
    return lines


def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text.extend(f"     - {cell}" if cell else "     -" for cell in line[1:])
    return "\n".join(text)


def replace_region(path, begin, end, body):
    path = Path(path)
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"{path}: one pair of markers is expected")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n\n{body}\n\n{end}{tail}")


def spec_rows(configuration, root="."):
    """The [[spec]] rows of a configuration and of the files that it includes, with paths from root."""
    record = tomllib.loads((Path(root) / configuration).read_text())
    rows = []
    included = record.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows.extend(spec_rows(path, root))
    return rows + record.get("spec", [])


def write_datasheet(name, run, datasheet="doc/datasheet.rst", root="."):
    limits = spec_rows(CONFIGURATION, root)
    values = read_values(Path(run) / "spec" / "values.csv")
    lines = characteristics(values, limits)
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "From"]
    body = (f"Figures of {name} (configuration {Path(run).name}), written by doc/results.py "
            f"from its spec/values.csv.\n\n{list_table(header, lines)}")
    replace_region(datasheet, DATASHEET_BEGIN, DATASHEET_END, body)
    return len(lines)


def write_readme(name, runs):
    # Read every configuration's table first, so that a missing one changes nothing
    tables = []
    for run in runs:
        path = run / "spec" / "table.md"
        tables.append(f"Configuration {run.name} ({path}):\n\n{path.read_text().strip()}")

    readme = Path("README.md")
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError("README.md: one pair of results markers is expected")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    body = "\n\n".join([f"Figures of {name}, from the tables of rows that they wrote."] + tables)
    readme.write_text(f"{head}{BEGIN}\n{body}\n{END}{tail}")
    return len(tables)


def main(arguments):
    datasheet = arguments[:1] == ["--datasheet"]
    if datasheet:
        arguments = arguments[1:]
    if len(arguments) < 2 or (datasheet and len(arguments) != 2):
        print(__doc__, file=sys.stderr)
        return 2
    name, runs = arguments[0], [Path(argument) for argument in arguments[1:]]
    try:
        if datasheet:
            count = write_datasheet(name, runs[0])
            print(f"results: wrote {count} lines of characteristics into doc/datasheet.rst")
        else:
            count = write_readme(name, runs)
            print(f"results: wrote {count} tables into README.md")
    except (OSError, ValueError, tomllib.TOMLDecodeError) as problem:
        print(f"results: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
