"""Post-processing of the dc and testmode benches."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cactra import post
from test_bitstream import T, VDD, clocked_waveforms, with_flips, write_wrdata

ROOT = Path(__file__).parent.parent
WEIGHTS = [k + 1 if k < 128 else 255 - k for k in range(255)]
LSB_MV = 900 / 16384


def first_order(x, count=287):
    state, bits = 0.0, []
    for _ in range(count):
        bits.append(int(state >= 0))
        state += x - (2 * bits[-1] - 1)
    return np.array(bits)


def by_hand(bits):
    return sum(w * (1 if bits[32 + k] else -1) for k, w in enumerate(WEIGHTS))


def write_word(path, word, valid=True, undefined_bit=None):
    unsigned = word & 0xFFFF
    levels = [VDD * ((unsigned >> bit) & 1) for bit in range(16)] + [VDD * valid]
    if undefined_bit is not None:
        levels[undefined_bit] = VDD / 2
    time = np.array([0.0, 140e-6])
    write_wrdata(path, time, *[np.array([0.0, level]) for level in levels])


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def run(folder, entry, capsys, monkeypatch, vdd=VDD):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    code = post.main([entry])
    return code, figures(capsys.readouterr().out)


@pytest.fixture
def testmode_folder(tmp_path):
    test_bits = first_order(0.01)
    short_bits = test_bits.copy()
    short_bits[[200, 40]] ^= 1
    write_wrdata(tmp_path / "bits_test.txt", *clocked_waveforms(test_bits))
    write_wrdata(tmp_path / "bits_short.txt", *clocked_waveforms(short_bits))
    write_word(tmp_path / "word_test.txt", by_hand(test_bits))
    (tmp_path / "drift_test.txt").write_text("0.125\n")
    (tmp_path / "drift_short.txt").write_text("0.2\n")
    return tmp_path, test_bits, short_bits


def test_dc(tmp_path, capsys, monkeypatch):
    bits = first_order(1 / 3)
    write_wrdata(tmp_path / "bits.txt", *clocked_waveforms(bits))
    code, found = run(tmp_path, "dc", capsys, monkeypatch)
    volts = by_hand(bits) * 0.9 / 16384
    assert code == 0
    assert found["decimated_v"] == pytest.approx(volts, abs=1e-7)
    assert found["error_pct"] == pytest.approx(100 * abs(volts - 0.3) / 0.3, rel=1e-5)
    assert (found["first_clock"], found["last_clock"]) == (32, 286)
    assert found["d_changes_p2"] == 0


def test_dc_counts_changes_in_p2(tmp_path, capsys, monkeypatch):
    bits = first_order(1 / 3)
    time, clock, data = clocked_waveforms(bits)
    flipped_time, flipped = with_flips(time, data, [(20e-9 + 40.5 * T + 4e-9, 20e-9 + 41 * T + 10e-9)])
    write_wrdata(tmp_path / "bits.txt", flipped_time, np.interp(flipped_time, time, clock), flipped)
    code, found = run(tmp_path, "dc", capsys, monkeypatch)
    assert code == 0
    assert found["d_changes_p2"] == 1
    assert found["decimated_v"] == pytest.approx(by_hand(bits) * 0.9 / 16384, abs=1e-7)


def test_testmode(testmode_folder, capsys, monkeypatch):
    folder, test_bits, short_bits = testmode_folder
    code, found = run(folder, "testmode", capsys, monkeypatch)
    assert code == 0
    assert found["word_test_mv"] == pytest.approx(by_hand(test_bits) * LSB_MV, abs=1e-4)
    assert found["word_short_mv"] == pytest.approx(by_hand(short_bits) * LSB_MV, abs=1e-4)
    assert found["word_difference_mv"] == pytest.approx(abs(by_hand(test_bits) - by_hand(short_bits)) * LSB_MV,
                                                        abs=1e-4)
    assert found["word_check_mv"] == 0
    assert found["short_difference_mv"] == pytest.approx(-0.075)
    assert found["word_error_mv"] == pytest.approx(0.075 + 0.45)
    assert found["first_diff_clock"] == 40
    assert (found["d_changes_p2_test"], found["d_changes_p2_short"]) == (0, 0)


def test_testmode_negative_word_and_equal_runs(testmode_folder, capsys, monkeypatch):
    folder, test_bits, _ = testmode_folder
    write_wrdata(folder / "bits_short.txt", *clocked_waveforms(test_bits))
    write_word(folder / "word_test.txt", -1234)
    code, found = run(folder, "testmode", capsys, monkeypatch)
    assert code == 0
    assert found["word_test_mv"] == pytest.approx(-1234 * LSB_MV, abs=1e-4)
    assert found["word_check_mv"] == pytest.approx((-1234 - by_hand(test_bits)) * LSB_MV, abs=1e-4)
    assert found["word_error_mv"] == pytest.approx(abs(-1234 - by_hand(test_bits)) * LSB_MV + 0.075 + 0.45, abs=1e-4)
    assert found["first_diff_clock"] == 287


def test_testmode_drift_in_either_order(testmode_folder, capsys, monkeypatch):
    folder, _, _ = testmode_folder
    (folder / "drift_test.txt").write_text("0.3\n")
    (folder / "drift_short.txt").write_text("-0.1\n")
    assert run(folder, "testmode", capsys, monkeypatch)[1]["word_error_mv"] == pytest.approx(0.4 + 0.45)
    (folder / "drift_test.txt").write_text("-0.1\n")
    (folder / "drift_short.txt").write_text("0.3\n")
    assert run(folder, "testmode", capsys, monkeypatch)[1]["word_error_mv"] == pytest.approx(0.4 + 0.45)


def test_testmode_known_answer(testmode_folder, capsys, monkeypatch):
    folder, _, _ = testmode_folder
    code, found = run(folder, "testmode", capsys, monkeypatch)
    assert code == 0
    assert "known_answer_mv" not in found and "short_input_mv" not in found
    monkeypatch.setenv("SIGNOFF_SHORT_INPUT_MV", "0.3")
    (folder / "drift_test.txt").write_text("-1.25\n")
    (folder / "drift_short.txt").write_text("-0.97\n")
    code, found = run(folder, "testmode", capsys, monkeypatch)
    assert code == 0
    assert found["short_input_mv"] == pytest.approx(0.3)
    assert found["short_difference_mv"] == pytest.approx(-0.28)
    assert found["known_answer_mv"] == pytest.approx(0.28)
    assert found["known_answer_error_mv"] == pytest.approx(-0.02)
    monkeypatch.setenv("SIGNOFF_SHORT_INPUT_MV", "-0.3")
    (folder / "drift_short.txt").write_text("-1.57\n")
    found = run(folder, "testmode", capsys, monkeypatch)[1]
    assert found["known_answer_mv"] == pytest.approx(-0.32)
    assert found["known_answer_error_mv"] == pytest.approx(-0.02)


def test_testmode_garbled_known_answer_input_fails(testmode_folder, capsys, monkeypatch):
    folder, _, _ = testmode_folder
    for text in ("0.3 mV", "", "nan"):
        monkeypatch.setenv("SIGNOFF_SHORT_INPUT_MV", text)
        assert run(folder, "testmode", capsys, monkeypatch)[0] == 1


def test_testmode_missing_or_garbled_drift_fails(testmode_folder, capsys, monkeypatch):
    folder, _, _ = testmode_folder
    (folder / "drift_test.txt").write_text("")
    assert run(folder, "testmode", capsys, monkeypatch)[0] == 1
    (folder / "drift_test.txt").write_text("offset\n")
    assert run(folder, "testmode", capsys, monkeypatch)[0] == 1
    (folder / "drift_test.txt").unlink()
    assert run(folder, "testmode", capsys, monkeypatch)[0] == 1


def test_incomplete_or_garbled_word_fails(testmode_folder, capsys, monkeypatch):
    folder, test_bits, _ = testmode_folder
    write_word(folder / "word_test.txt", by_hand(test_bits), valid=False)
    assert run(folder, "testmode", capsys, monkeypatch)[0] == 1
    write_word(folder / "word_test.txt", by_hand(test_bits), undefined_bit=3)
    assert run(folder, "testmode", capsys, monkeypatch)[0] == 1
    (folder / "word_test.txt").write_text(" 0 1.8 0\n")
    assert run(folder, "testmode", capsys, monkeypatch)[0] == 1


def test_missing_or_short_runs_fail(testmode_folder, capsys, monkeypatch):
    folder, test_bits, _ = testmode_folder
    write_wrdata(folder / "bits_short.txt", *clocked_waveforms(test_bits[:286]))
    assert run(folder, "testmode", capsys, monkeypatch)[0] == 1
    (folder / "bits_short.txt").unlink()
    assert run(folder, "testmode", capsys, monkeypatch)[0] == 1
    assert run(folder, "dc", capsys, monkeypatch)[0] == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert post.main(["testmode"]) == 1
    assert post.main(["power"]) == 2


def test_runs_as_a_module(testmode_folder):
    folder, _, _ = testmode_folder
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    done = subprocess.run([sys.executable, "-m", "cactra.post", "testmode"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["word_check_mv"] == 0



