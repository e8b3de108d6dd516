"""SNDR with the architecture's bins."""

import numpy as np
import pytest

from cactra import spectrum

N = spectrum.SAMPLES
n = np.arange(N)


def tone(bin_number, amplitude):
    return amplitude * np.sin(2 * np.pi * bin_number * n / N + 0.3)


def test_two_tones_give_their_ratio():
    assert spectrum.sndr_db(tone(32, 1.0) + tone(100, 0.1)) == pytest.approx(20.0, abs=1e-6)
    assert spectrum.sndr_db(tone(32, 0.1) + tone(100, 1.0)) == pytest.approx(-20.0, abs=1e-6)


def test_bins_outside_band_are_left_out():
    # Bin 1 leaks into bins 0 to 2 and bin 300 into 299 to 301, all outside the band
    samples = tone(32, 1.0) + tone(100, 0.1) + tone(1, 5.0) + tone(300, 5.0) + 0.7
    assert spectrum.sndr_db(samples) == pytest.approx(20.0, abs=1e-6)


def test_signal_bins_are_29_to_35():
    assert spectrum.sndr_db(tone(30, 1.0) + tone(34, 1.0) + tone(100, 0.1)) == pytest.approx(20 + 10 * np.log10(2), abs=1e-6)
    assert spectrum.sndr_db(tone(32, 1.0) + tone(27, 0.1) + tone(100, 0.1)) == pytest.approx(20 - 10 * np.log10(2), abs=1e-6)


def test_ideal_second_order_bitstream():
    # Boser-Wooley loop with a1 = a2 = 1/4, a2 b = 1/8 and a -6 dBFS tone in bin 32
    x = 0.5 * np.sin(2 * np.pi * 32 * n / N)
    y1 = y2 = 0.0
    bits = np.empty(N, dtype=int)
    for k in range(N):
        bits[k] = y2 >= 0
        d = 2 * bits[k] - 1
        y1, y2 = y1 + 0.25 * (x[k] - d), y2 + 0.25 * y1 - 0.125 * d
    assert 84 < spectrum.sndr_db(bits) < 86


def test_bad_records_fail():
    with pytest.raises(ValueError, match="65536 samples"):
        spectrum.sndr_db(np.ones(N - 1))
    samples = tone(32, 1.0)
    samples[7] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        spectrum.sndr_db(samples)
    with pytest.raises(ValueError, match="not defined"):
        spectrum.sndr_db(np.zeros(N))
