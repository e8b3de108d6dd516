"""Solver settings and counts of the whole-modulator runs."""

import subprocess
import sys
from pathlib import Path

import pytest

from cactra import solver

ROOT = Path(__file__).parent.parent

RUSAGE = """Total elapsed time (seconds) = 17.952
Total iterations = 29801
Transient iterations = 28697
Circuit Equations = 1481
Transient timepoints = 7066
Accepted timepoints = 5960
Rejected timepoints = 1106
Transient iterations for the last time point = 0
"""


# Counts
def test_counts_read_each_figure(tmp_path):
    path = tmp_path / "rusage.txt"
    path.write_text(RUSAGE)
    assert solver.counts(path) == {"points": 5960, "rejected_points": 1106, "iterations": 28697}


@pytest.mark.parametrize("label", ["Accepted timepoints", "Rejected timepoints", "Transient iterations"])
def test_counts_need_every_figure_once(tmp_path, label):
    missing = tmp_path / "missing.txt"
    missing.write_text("".join(line + "\n" for line in RUSAGE.splitlines() if not line.startswith(f"{label} =")))
    with pytest.raises(ValueError, match=label):
        solver.counts(missing)
    twice = tmp_path / "twice.txt"
    twice.write_text(RUSAGE + f"{label} = 12\n")
    with pytest.raises(ValueError, match="2 lines"):
        solver.counts(twice)


def test_garbled_count_fails(tmp_path):
    path = tmp_path / "rusage.txt"
    path.write_text(RUSAGE.replace("= 5960", "= 59x0"))
    with pytest.raises(ValueError, match="Accepted timepoints"):
        solver.counts(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        solver.counts(tmp_path / "none.txt")


# Choices
def test_sign_off_corners_take_bypass():
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        assert solver.deck_lines(corner) == [".option bypass=1"]


def test_unlisted_corner_runs_without_bypass():
    assert solver.deck_lines("x_ss_cold") == []


def test_every_corner_of_the_limits_is_listed():
    text = (ROOT / "signoff/cactra.limits.toml").read_text()
    corners = [line.split('"')[1] for line in text.splitlines() if line.startswith("name = ")]
    assert [corner for corner in corners if corner in solver.BYPASS_CORNERS] == ["tt", "ss_hot", "ss_cold", "ff_cold"]


# Command line
def test_command_line(tmp_path):
    path = tmp_path / "rusage.txt"
    path.write_text(RUSAGE)
    done = subprocess.run([sys.executable, "-m", "cactra.solver", "counts", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:3] == ["points = 5960", "rejected_points = 1106", "iterations = 28697"]
    done = subprocess.run([sys.executable, "-m", "cactra.solver", "options", "ff_cold"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.stdout.strip() == ".option bypass=1"
    done = subprocess.run([sys.executable, "-m", "cactra.solver", "options", "x_ff_hot_low"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == ""
    assert solver.main(["counts", str(tmp_path / "none.txt")]) == 1
    assert solver.main(["options"]) == 2
