"""Sinc2 decimation."""

import numpy as np
import pytest

from cactra import decimate


def probe(length, ones):
    bits = np.zeros(length, dtype=int)
    bits[list(ones)] = 1
    return bits


def test_weights_are_triangular():
    weights = decimate.sinc2_weights()
    assert weights.size == 255
    assert weights.sum() == 16384
    assert weights[0] == weights[-1] == 1
    assert weights[127] == 128 and weights[126] == weights[128] == 127


def test_full_scale_words():
    assert decimate.sinc2_word(np.ones(287, dtype=int)) == 16384
    assert decimate.sinc2_word(np.zeros(287, dtype=int)) == -16384
    assert decimate.decimated_volts(np.ones(287, dtype=int)) == pytest.approx(0.9)
    assert decimate.decimated_volts(np.zeros(287, dtype=int)) == pytest.approx(-0.9)


def test_window_is_clocks_32_to_286():
    assert decimate.window() == (32, 286)

    # Ones at both ends, at the peak and just outside
    assert decimate.sinc2_word(probe(287, [31, 32, 159, 286])) == -16384 + 2 * (1 + 128 + 1)
    assert decimate.sinc2_word(probe(300, [31, 287, 288])) == -16384
    assert decimate.sinc2_word(probe(287, [33])) == -16384 + 2 * 2


def test_start_moves_the_window():
    bits = probe(300, [40, 41, 100])
    shifted = np.concatenate([np.zeros(5, dtype=int), bits])[:300]
    assert decimate.sinc2_word(shifted, start=37) == decimate.sinc2_word(bits)
    assert decimate.window(37) == (37, 291)


def test_word_to_volts():
    assert decimate.word_to_volts(1) == pytest.approx(54.931640625e-6)
    assert decimate.word_to_volts(-8192) == pytest.approx(-0.45)
    assert decimate.word_to_volts(5461) == pytest.approx(0.299981689)


def test_bad_bitstreams_fail():
    with pytest.raises(ValueError, match="clocks 32 to 286"):
        decimate.sinc2_word(np.ones(286, dtype=int))
    with pytest.raises(ValueError, match="other than 0 and 1"):
        decimate.sinc2_word(np.full(287, 2))
    with pytest.raises(ValueError):
        decimate.sinc2_word(np.full(287, np.nan))
    with pytest.raises(ValueError):
        decimate.sinc2_word(np.ones((2, 287), dtype=int))
