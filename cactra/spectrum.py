"""SNDR of a bitstream."""

import numpy as np
from scipy.signal import get_window

SAMPLES = 65536
SIGNAL_BIN = 32
SIGNAL_BINS = range(29, 36)
BAND_BINS = range(3, 257)


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (SAMPLES,):
        raise ValueError(f"{SAMPLES} samples are needed, not an array of shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a sample is not finite")
    window = get_window("hann", SAMPLES)
    return np.abs(np.fft.rfft(samples * window)) ** 2


def sndr_db(samples):
    """SNDR in dB of 65,536 samples (a 0/1 bitstream or any real sequence) with its tone in bin 32."""
    power = power_spectrum(samples)
    signal = power[list(SIGNAL_BINS)].sum()
    noise = power[[k for k in BAND_BINS if k not in SIGNAL_BINS]].sum()
    if signal <= 0 or noise <= 0:
        raise ValueError("the signal or the noise in band is zero, so the SNDR is not defined")
    return 10 * np.log10(signal / noise)
