"""Write the README's table of CPU time by bench from a sign-off run.

The text between the CPU markers of README.md is generated from the run
folders that `signoff run` left for each configuration, where every bench
run printed its CPU time as cpu_s (and the dc and testmode benches each of
their ngspice runs as cpu_NAME_s, with the Newton iterations of the
whole-modulator runs as NAME_iterations), and from the output of `/usr/bin/time -v` around
the whole run.

    python3 doc/cpu_table.py "the CI run of <date> on <commit>" TIME_LOG build/signoff/cactra build/signoff/integrator1
"""

import re
import sys
from pathlib import Path

BEGIN = "<!-- cpu begin: written by doc/cpu_table.py -->"
END = "<!-- cpu end -->"
FIGURE = re.compile(r"^(cpu(?:_(\w+))?_s|\w+_iterations) = ([-+0-9.eE]+)\s*$")
LOGS = ("command.log", "post.log", "run.log")


def run_figures(folder):
    """The cpu figures that one bench run printed, by name."""
    found = {}
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(3))
    return found


def bench_runs(spec):
    """Every run folder under a spec folder, as (bench, where, folder)."""
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for where in sorted(path for path in bench.iterdir() if path.is_dir()):
            if any((where / name).is_file() for name in LOGS):
                runs.append((bench.name, where.name, where))
    return runs


def collect(run):
    """Rows of (group, runs, least, greatest, total) for one configuration's run folder."""
    groups, iterations = {}, {}

    def add(group, seconds, count=None):
        groups.setdefault(group, []).append(seconds)
        if count is not None:
            iterations.setdefault(group, []).append(count)

    spec = run / "spec"
    if not spec.is_dir():
        raise ValueError(f"{run}: no spec folder")
    missing = {}
    for bench, _, folder in bench_runs(spec):
        figures = run_figures(folder)
        if "cpu_s" not in figures:
            # A run that stopped early printed no CPU time of its own
            missing[bench] = missing.get(bench, 0) + 1
            print(f"cpu_table: {folder} printed no cpu_s", file=sys.stderr)
            continue
        add(bench, figures["cpu_s"])
        for name, seconds in figures.items():
            if name.startswith("cpu_") and name != "cpu_s":
                run_name = name[4:-2]
                add(f"{bench}, {run_name.replace('_', ' ')} run", seconds, figures.get(f"{run_name}_iterations"))

    faults = run / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if (path / "run" / "spec").is_dir()):
            for bench, _, folder in bench_runs(fault / "run" / "spec"):
                figures = run_figures(folder)
                if "cpu_s" not in figures:
                    missing[f"fault {fault.name} ({bench})"] = missing.get(f"fault {fault.name} ({bench})", 0) + 1
                    continue
                add(f"fault {fault.name} ({bench})", figures["cpu_s"])

    if not groups:
        raise ValueError(f"{run}: no bench run printed its CPU time")
    rows = [(group, len(values), min(values), max(values), sum(values), iterations.get(group))
            for group, values in groups.items()]
    return rows + [(f"{group}, runs that printed no cpu_s", count, None, None, None, None)
                   for group, count in missing.items()]


def whole_run(path):
    """Wall seconds and CPU seconds (user and system) from the output of /usr/bin/time -v."""
    text = Path(path).read_text(errors="replace")
    user = re.search(r"User time \(seconds\): ([0-9.]+)", text)
    system = re.search(r"System time \(seconds\): ([0-9.]+)", text)
    wall = re.search(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): ([0-9:.]+)", text)
    if not (user and system and wall):
        raise ValueError(f"{path}: no user, system and wall time of /usr/bin/time -v")
    seconds = 0.0
    for part in wall.group(1).split(":"):
        seconds = seconds * 60 + float(part)
    return seconds, float(user.group(1)) + float(system.group(1))


def spread(least, greatest, form):
    return form.format(least) if form.format(least) == form.format(greatest) else f"{form.format(least)} to {form.format(greatest)}"


def table(runs):
    lines = ["| Configuration | Bench and run | Runs | CPU-s a run | CPU-s | Newton iterations a run |",
             "|---|---|---|---|---|---|"]
    grand = 0.0
    for run in runs:
        for group, count, least, greatest, total, counts in collect(run):
            if total is None:
                lines.append(f"| {run.name} | {group} | {count} | | | |")
                continue
            # Sub-runs of a bench are inside its own figure, so only whole runs are added up
            if not group.endswith(" run"):
                grand += total
            iterations = f" {spread(min(counts), max(counts), '{:,.0f}')} " if counts else " "
            lines.append(f"| {run.name} | {group} | {count} | {spread(least, greatest, '{:.0f}')} | {total:,.0f} |{iterations}|")
    lines.append(f"| | benches in all | | | {grand:,.0f} | |")
    return "\n".join(lines), grand


def write_readme(name, time_log, runs, readme="README.md"):
    wall, cpu = whole_run(time_log)
    body, benches = table(runs)
    text = Path(readme).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError(f"{readme}: one pair of CPU markers is expected")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    summary = (f"CPU time of {name}, {wall:,.0f} s wall and {cpu:,.0f} CPU-s by /usr/bin/time, "
               f"of which the benches printed {benches:,.0f} CPU-s.")
    Path(readme).write_text(f"{head}{BEGIN}\n{summary}\n\n{body}\n{END}{tail}")


def main(arguments):
    if len(arguments) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    name, time_log, runs = arguments[0], arguments[1], [Path(argument) for argument in arguments[2:]]
    try:
        write_readme(name, time_log, runs)
    except (OSError, ValueError) as problem:
        print(f"cpu_table: {problem}", file=sys.stderr)
        return 1
    print(f"cpu_table: wrote the CPU table of {len(runs)} configurations into README.md")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
