"""Bitstream sampling from ngspice waveforms."""

from pathlib import Path

import numpy as np

from .measure import first_crossing

CLOCK_HZ = 2.048e6


def read_wrdata(path):
    """The signals of an ngspice wrdata file, as a list of (time, value) pairs of arrays.

    Both layouts are read: a time column before every vector (the default) and
    one time column before all of them (wr_singlescale). A header line of
    names (wr_vecnames) is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if lines and not _numeric(lines[0]):
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: no data")
    width = len(lines[0])
    if width < 2 or any(len(line) != width for line in lines):
        raise ValueError(f"{path}: rows of unequal or too few columns")
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")

    # Tell the two layouts apart by repeated time columns
    paired = width % 2 == 0 and all(np.array_equal(table[:, 0], table[:, column]) for column in range(2, width, 2))
    if paired:
        signals = [(table[:, column], table[:, column + 1]) for column in range(0, width, 2)]
    else:
        signals = [(table[:, 0], table[:, column]) for column in range(1, width)]
    time = signals[0][0]
    if time.size > 1 and np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return signals


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


def first_rising_edge(time, clock, supply):
    """The first rising edge of clk, where clock 0 starts. clk must start low."""
    if clock[0] > supply / 2:
        raise ValueError("clk starts high, so its first clock has no rising edge to count from")
    return first_crossing(time, clock, supply / 2, rising=True)


def sample_instants(t0, count):
    """The falling edges of clk, t_k = t0 + (k + 0.5) / fs."""
    return t0 + (np.arange(count) + 0.5) / CLOCK_HZ


def sample(time, value, instants, supply):
    """The 0/1 values of a waveform at the given instants, thresholded at half the supply."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise ValueError(f"an instant lies outside the waveform, which runs from {time[0]:g} to {time[-1]:g} s")
    return (np.interp(instants, time, value) > supply / 2).astype(int)


def clock_and_bits(path):
    """clk and the bitstream of a wrdata file of v(clk) and v(bitstream)."""
    signals = read_wrdata(path)
    if len(signals) != 2:
        raise ValueError(f"{path}: {len(signals)} signals, and v(clk) and v(bitstream) are expected")
    return signals


def clocked_bits(path, supply):
    """The bitstream of a wrdata file of v(clk) and v(bitstream), one bit per clock from clock 0."""
    (time, clock), (bit_time, bits) = clock_and_bits(path)
    t0 = first_rising_edge(time, clock, supply)
    count = int(np.floor((min(time[-1], bit_time[-1]) - t0) * CLOCK_HZ - 0.5)) + 1
    if count < 1:
        raise ValueError(f"{path}: the run ends before the first falling edge of clk")
    return sample(bit_time, bits, sample_instants(t0, count), supply)


def changes_before_mid_p2(path, supply):
    """Clocks whose bitstream leaves its sampled level between the falling edge of clk and mid-p2.

    The DAC of p2 takes D from the latch, while the decimator takes the bit
    at the falling edge, so a clock listed here fed back a bit that the word
    never saw. Every time point inside the interval counts, so a glitch that
    returns before mid-p2 is listed too.
    """
    (time, clock), (bit_time, bits) = clock_and_bits(path)
    t0 = first_rising_edge(time, clock, supply)
    count = int(np.floor((min(time[-1], bit_time[-1]) - t0) * CLOCK_HZ - 0.75)) + 1
    if count < 1:
        raise ValueError(f"{path}: the run ends before mid-p2 of the first clock")
    starts = sample_instants(t0, count)
    ends = starts + 0.25 / CLOCK_HZ
    sampled = sample(bit_time, bits, starts, supply)
    held = sample(bit_time, bits, ends, supply)

    # Look at every time point between the two instants
    first = np.searchsorted(bit_time, starts, side="right")
    last = np.searchsorted(bit_time, ends, side="left")
    high = bits > supply / 2
    changed = []
    for clock_index in range(count):
        inside = high[first[clock_index]:last[clock_index]]
        if held[clock_index] != sampled[clock_index] or np.any(inside != bool(sampled[clock_index])):
            changed.append(clock_index)
    return np.array(changed, dtype=int)


def first_difference(first, second):
    """First clock at which two bitstreams differ, or their common length if they never do."""
    length = min(len(first), len(second))
    differ = np.flatnonzero(np.asarray(first[:length]) != np.asarray(second[:length]))
    return int(differ[0]) if differ.size else length
