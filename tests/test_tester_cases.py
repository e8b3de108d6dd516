"""Expected words of the tester bench."""

from pathlib import Path

import numpy as np
import pytest

from cactra import decimate, tester_cases

CASES = sorted(Path(__file__).parent.joinpath("cases").glob("tester_*.txt"))


def write(path, bits, header="# test case"):
    path.write_text(header + "\n" + "".join(f"{bit}\n" for bit in bits))
    return path


def test_read_skips_the_header(tmp_path):
    bits = [1, 0] * 150
    assert tester_cases.read_case(write(tmp_path / "a.txt", bits)).tolist() == bits


def test_window_words_known_answer():
    # Ones at clocks 32 and 159 count +1 and +128 in the window from clock 32, and
    # the window from clock 33 leaves clock 32 out
    bits = np.zeros(300, dtype=np.int8)
    bits[[32, 159]] = 1
    words = tester_cases.window_words(bits)
    assert len(words) == 300 - 254
    assert words[32] == -16384 + 2 * (1 + 128)
    assert words[33] == -16384 + 2 * 127
    assert words[0] == -16384 + 2 * (33 + 96)
    assert tester_cases.window_words(np.ones(255, dtype=np.int8)) == [16384]


def test_memory_files_hold_twos_complement(tmp_path):
    bits = np.array([1, 0, 1], dtype=np.int8)
    tester_cases.write_case(bits, [16384, -16384, -2, 0], tmp_path, "probe")
    assert (tmp_path / "probe.bits").read_text() == "1\n0\n1\n"
    assert (tmp_path / "probe.words").read_text() == "4000\nc000\nfffe\n0000\n"


def test_command_writes_every_case(tmp_path):
    first = write(tmp_path / "first.txt", [1] * 290)
    second = write(tmp_path / "second.txt", [0] * 300)
    out = tmp_path / "out"
    assert tester_cases.main([str(out), str(first), str(second)]) == 0
    assert (out / "cases.txt").read_text() == "first 290\nsecond 300\n"
    assert (out / "first.words").read_text().split() == ["4000"] * 36
    assert (out / "second.words").read_text().split() == ["c000"] * 46


@pytest.mark.parametrize("body, message", [
    (["1"] * 200 + ["2"] + ["0"] * 100, "line 202: '2' is not a bit"),
    (["1"] * 150 + ["x"] + ["0"] * 150, "is not a bit"),
    (["1 0"] * 300, "is not a bit"),
    (["1"] * 286, "286 bits, and one word needs 287"),
    ([], "0 bits"),
])
def test_garbled_cases_fail(tmp_path, body, message):
    path = tmp_path / "bad.txt"
    path.write_text("# bad\n" + "".join(f"{line}\n" for line in body))
    with pytest.raises(ValueError, match=message):
        tester_cases.read_case(path)
    assert tester_cases.main([str(tmp_path / "out"), str(path)]) == 1


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tester_cases.read_case(tmp_path / "none.txt")
    assert tester_cases.main([str(tmp_path / "out"), str(tmp_path / "none.txt")]) == 1


def test_committed_cases_cover_both_signs():
    assert len(CASES) >= 9
    first_words = {path.stem: tester_cases.window_words(tester_cases.read_case(path))[32] for path in CASES}
    assert first_words["tester_zero"] in (-2, 0, 2)
    assert first_words["tester_pos_1mv"] > 0 > first_words["tester_neg_1mv"]
    assert decimate.word_to_volts(first_words["tester_pos_800mv"]) == pytest.approx(0.8, abs=2e-3)
    assert decimate.word_to_volts(first_words["tester_neg_800mv"]) == pytest.approx(-0.8, abs=2e-3)
