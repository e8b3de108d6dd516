"""Readers and spectrum of the datasheet plots."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "doc"))

import plots  # noqa: E402

from cactra import spectrum  # noqa: E402

N = spectrum.SAMPLES


def write_table(folder, text):
    path = folder / "loop_gain.txt"
    path.write_text(text)
    return path


# Data files of the benches
def test_columns_are_read_by_name(tmp_path):
    path = write_table(tmp_path, " frequency  mag_td_1  ph_td_1\n 1e3  71.8 -5.07\n 2e3  71.7 -10.1\n 4e3 71.0 -19.9\n")
    data = plots.read_columns(path, ["ph_td_1", "frequency"])
    assert data["frequency"].tolist() == [1e3, 2e3, 4e3]
    assert data["ph_td_1"].tolist() == [-5.07, -10.1, -19.9]


@pytest.mark.parametrize("text", [
    "frequency mag_td_1\n1e3 71.8\n",
    "frequency ph_td_1\n1e3 -5\n2e3 -10\n4e3 -20\n",
    "frequency ph_td_1\n1e3 -5\n2e3\n4e3 -20\n",
    "frequency ph_td_1\n1e3 -5\n2e3 nan\n4e3 -20\n",
    "frequency ph_td_1\n1e3 -5\n2e3 x\n4e3 -20\n",
    "frequency ph_td_1\n",
])
def test_garbled_columns_fail(tmp_path, text):
    with pytest.raises(ValueError):
        plots.read_columns(write_table(tmp_path, text), ["frequency", "mag_td_1"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_columns(tmp_path / "loop_gain.txt", ["frequency"])


# Spectrum in dBFS
def test_full_scale_and_half_scale_tones():
    n = np.arange(N)
    for amplitude, expected in ((1.0, 0.0), (0.5, -6.0206)):
        bits = (1 + amplitude * np.sin(2 * np.pi * spectrum.SIGNAL_BIN * n / N)) / 2
        frequencies, dbfs = plots.spectrum_dbfs(bits)
        assert frequencies[spectrum.SIGNAL_BIN] == pytest.approx(1000.0)
        assert np.argmax(dbfs) == spectrum.SIGNAL_BIN
        assert dbfs[spectrum.SIGNAL_BIN] == pytest.approx(expected, abs=1e-3)


def test_short_bitstream_fails():
    with pytest.raises(ValueError):
        plots.spectrum_dbfs(np.zeros(N - 1))
