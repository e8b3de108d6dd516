"""Sinc2 decimation of the bitstream."""

import numpy as np

DECIMATION = 128
TAPS = 2 * DECIMATION - 1
SETTLING_CLOCKS = 32
FULL_SCALE_V = 0.9
WORD_SCALE = DECIMATION**2


def sinc2_weights():
    """The triangular weights 1, 2, ..., 128, ..., 2, 1, which sum to 16384."""
    rising = np.arange(1, DECIMATION + 1)
    return np.concatenate([rising, rising[-2::-1]])


def window(start=SETTLING_CLOCKS):
    """First and last clock of the word that starts at clock start."""
    return start, start + TAPS - 1


def sinc2_word(bits, start=SETTLING_CLOCKS):
    """One sinc2 word of a 0/1 bitstream, D = 1 counting +1 and D = 0 counting -1."""
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError(f"the bitstream must be one-dimensional, not of shape {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("the bitstream holds values other than 0 and 1")
    first, last = window(start)
    if start < 0 or last >= bits.size:
        raise ValueError(f"clocks {first} to {last} are needed, and the bitstream has {bits.size}")
    signs = 2 * bits[first:last + 1].astype(np.int64) - 1
    return int(np.dot(sinc2_weights(), signs))


def word_to_volts(word):
    return word * FULL_SCALE_V / WORD_SCALE


def decimated_volts(bits, start=SETTLING_CLOCKS):
    return word_to_volts(sinc2_word(bits, start))
