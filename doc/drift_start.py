"""Write doc/drift_start_table.rst from the runs of make start-records.

The tables compare, at each corner and mismatch sample, the drifts over
clocks 100 to 120 from the operating point (bench old of start/cactra.toml)
with those of the defined start (benches drift and substrate).

    python3 doc/drift_start.py "the runs of <date> on <commit>" build/records/start [CORNER ...]

Every corner is read unless some are named.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cactra import fit  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SAMPLES = [1, 2]
TOLERANCE_MV = 0.01
TARGET = Path("doc/drift_start_table.rst")


def figures(runs, bench, corner, sample):
    """The figures that one run of a bench printed in its log."""
    log = runs / f"{bench}-{corner}" / "spec" / bench / f"{corner}_sample_{sample}" / "run.log"
    values = fit.assignments(log)
    print(f"drift_start: read {log}")
    return values, log


def main(arguments):
    if len(arguments) < 2 or any(corner not in CORNERS for corner in arguments[2:]):
        print(__doc__, file=sys.stderr)
        return 2
    name, runs = arguments[0], Path(arguments[1])
    corners = arguments[2:] or CORNERS

    # Read every run first, so that a missing figure writes nothing
    rows = []
    for corner in corners:
        for sample in SAMPLES:
            old, old_log = figures(runs, "old", corner, sample)
            new, new_log = figures(runs, "drift", corner, sample)
            kicked, kicked_log = figures(runs, "substrate", corner, sample)
            row = {
                "corner": corner, "sample": sample,
                "old_test": fit.figure(old, "test_mv", old_log),
                "old_short": fit.figure(old, "short_mv", old_log),
                "old_shift": fit.figure(old, "shift_mv", old_log),
                "old_test_y1": fit.figure(old, "test_y1_mv", old_log),
                "old_short_y1": fit.figure(old, "short_y1_mv", old_log),
                "new_test": fit.figure(new, "test_mv", new_log),
                "new_short": fit.figure(new, "short_mv", new_log),
                "new_test_y1": fit.figure(new, "test_y1_mv", new_log),
                "new_short_y1": fit.figure(new, "short_y1_mv", new_log),
                "new_shift": fit.figure(kicked, "shift_mv", kicked_log),
                "old_cpu": fit.figure(old, "cpu_s", old_log),
                "drift_cpu": fit.figure(new, "cpu_s", new_log),
                "substrate_cpu": fit.figure(kicked, "cpu_s", kicked_log),
            }
            row["old_pair"] = row["old_test"] - row["old_short"]
            row["new_pair"] = row["new_test"] - row["new_short"]
            for figure in ("test", "short", "shift", "pair"):
                row[f"{figure}_difference"] = row[f"new_{figure}"] - row[f"old_{figure}"]
            rows.append(row)

    # Print the differences
    missed = 0
    for row in rows:
        line = " ".join(f"{figure} {row[f'{figure}_difference']:+.4f}" for figure in ("test", "short", "shift", "pair"))
        worst = max(abs(row[f"{figure}_difference"]) for figure in ("test", "short", "shift"))
        verdict = "agrees" if worst <= TOLERANCE_MV else "differs"
        missed += verdict == "differs"
        print(f"drift_start: {row['corner']} sample {row['sample']}: new less old (mV): {line}, {verdict}")

    lines = [
        f".. Written by doc/drift_start.py from {name}.",
        "",
        ".. list-table:: Drift with the test short and with the outside short, and substrate shift (mV)",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Sample",
        "     - Test short, old",
        "     - Test short, new",
        "     - Difference",
        "     - Outside short, old",
        "     - Outside short, new",
        "     - Difference",
        "     - Shift, old",
        "     - Shift, new",
        "     - Difference",
    ]
    for row in rows:
        lines += [f"   * - {row['corner']}", f"     - {row['sample']}"]
        for figure in ("test", "short", "shift"):
            lines += [f"     - {row[f'old_{figure}']:.4f}", f"     - {row[f'new_{figure}']:.4f}",
                      f"     - {row[f'{figure}_difference']:+.4f}"]
    lines += [
        "",
        ".. list-table:: Drift with the test short less that with the outside short (mV)",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Sample",
        "     - Old",
        "     - New",
        "     - Difference",
    ]
    for row in rows:
        lines += [f"   * - {row['corner']}", f"     - {row['sample']}", f"     - {row['old_pair']:.4f}",
                  f"     - {row['new_pair']:.4f}", f"     - {row['pair_difference']:+.4f}"]
    lines += [
        "",
        ".. list-table:: Differential y1 at the start of each drift window (mV)",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Sample",
        "     - Test short, old",
        "     - Test short, new",
        "     - Outside short, old",
        "     - Outside short, new",
    ]
    for row in rows:
        lines += [f"   * - {row['corner']}", f"     - {row['sample']}",
                  f"     - {row['old_test_y1']:.1f}", f"     - {row['new_test_y1']:.1f}",
                  f"     - {row['old_short_y1']:.1f}", f"     - {row['new_short_y1']:.1f}"]
    lines += [
        "",
        ".. list-table:: cpu_s of each run (s)",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Sample",
        "     - Old, three transients",
        "     - Drift, both shorts",
        "     - Substrate, both windows",
    ]
    for row in rows:
        lines += [f"   * - {row['corner']}", f"     - {row['sample']}", f"     - {row['old_cpu']:.0f}",
                  f"     - {row['drift_cpu']:.0f}", f"     - {row['substrate_cpu']:.0f}"]
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"drift_start: wrote {TARGET}")

    if missed:
        print(f"drift_start: {missed} of {len(rows)} runs differ from the old windows by more than {TOLERANCE_MV} mV")
        return 1
    print(f"drift_start: every run agrees with the old windows to {TOLERANCE_MV} mV")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (KeyError, OSError, ValueError) as problem:
        print(f"drift_start: {problem}", file=sys.stderr)
        sys.exit(1)
