"""CPU table of a sign-off run."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "doc"))

import cpu_table  # noqa: E402

TIME_LOG = """\tCommand being timed: "bash .ci/run"
\tUser time (seconds): 9000.50
\tSystem time (seconds): 99.50
\tElapsed (wall clock) time (h:mm:ss or m:ss): 0:24:10.5
"""


def write_run(folder, log, lines):
    folder.mkdir(parents=True)
    (folder / log).write_text("".join(line + "\n" for line in lines))


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "cactra" / "spec"
    write_run(spec / "dc" / "tt", "post.log", ["decimated_v = 0.3", "cpu_s = 180.5"])
    write_run(spec / "dc" / "ff_cold", "post.log", ["cpu_s = 240"])
    write_run(spec / "testmode" / "tt_sample_1", "command.log",
              ["cpu_test_s = 190", "test_iterations = 300000", "cpu_short_s = 170", "cpu_s = 400"])
    write_run(spec / "testmode" / "ff_cold_sample_2", "command.log",
              ["cpu_test_s = 250", "test_iterations = 450000", "cpu_short_s = 230", "cpu_s = 520"])
    write_run(tmp_path / "cactra" / "faults" / "slip" / "run" / "spec" / "startup" / "tt", "post.log", ["cpu_s = 3"])
    return tmp_path / "cactra"


# Reading the runs
def test_groups_and_totals(run):
    rows = {group: rest for group, *rest in cpu_table.collect(run)}
    assert rows["dc"] == [2, 180.5, 240, 420.5, None]
    assert rows["testmode"] == [2, 400, 520, 920, None]
    assert rows["testmode, test run"][:4] == [2, 190, 250, 440]
    assert sorted(rows["testmode, test run"][4]) == [300000, 450000]
    assert rows["testmode, short run"] == [2, 170, 230, 400, None]
    assert rows["fault slip (startup)"] == [1, 3, 3, 3, None]


def test_sub_runs_are_not_added_twice(run):
    text, total = cpu_table.table([run])
    assert total == pytest.approx(420.5 + 920 + 3)
    assert "| cactra | testmode, short run | 2 | 170 to 230 | 400 | |" in text
    assert "| cactra | testmode, test run | 2 | 190 to 250 | 440 | 300,000 to 450,000 |" in text
    assert "| cactra | dc | 2 | 180 to 240 | 420 | |" in text


def test_a_run_without_cpu_time_is_listed(run):
    (run / "spec" / "dc" / "tt" / "post.log").write_text("decimated_v = 0.3\ncpu_s = fast\n")
    rows = {group: rest for group, *rest in cpu_table.collect(run)}
    assert rows["dc"] == [1, 240, 240, 240, None]
    assert rows["dc, runs that printed no cpu_s"] == [1, None, None, None, None]
    text, total = cpu_table.table([run])
    assert "| cactra | dc, runs that printed no cpu_s | 1 | | | |" in text


def test_a_folder_without_runs_fails(tmp_path):
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    with pytest.raises(ValueError, match="no bench run"):
        cpu_table.collect(tmp_path / "empty")


# Reading /usr/bin/time
def test_whole_run(tmp_path):
    path = tmp_path / "time.log"
    path.write_text(TIME_LOG)
    assert cpu_table.whole_run(path) == pytest.approx((1450.5, 9100.0))


def test_garbled_time_log_fails(tmp_path):
    path = tmp_path / "time.log"
    path.write_text(TIME_LOG.replace("User time", "Usr time"))
    with pytest.raises(ValueError, match="no user"):
        cpu_table.whole_run(path)


def test_readme_region_is_replaced(run, tmp_path):
    time_log = tmp_path / "time.log"
    time_log.write_text(TIME_LOG)
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{cpu_table.BEGIN}\nold\n{cpu_table.END}\ntail\n")
    cpu_table.write_readme("a test run", time_log, [run], readme)
    text = readme.read_text()
    assert "old" not in text and text.startswith("head\n") and text.endswith("tail\n")
    assert "1,450 s wall and 9,100 CPU-s" in text
