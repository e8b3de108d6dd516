"""Reading wrdata files and sampling the bitstream."""

from pathlib import Path

import numpy as np
import pytest

from cactra import bitstream

CASES = Path(__file__).parent / "cases"
T = 1 / 2.048e6
VDD = 1.8


def write_wrdata(path, time, *values):
    """Write signals as ngspice's wrdata does by default, a time column before each."""
    columns = [column for value in values for column in (time, value)]
    np.savetxt(path, np.column_stack(columns), fmt=" %.8e")


def clocked_waveforms(bits, t0=20e-9, high=VDD, low=0.0):
    """clk and a bitstream that changes 10 ns after each rising edge, both with 1 ns edges."""
    clock, data = [(0.0, 0.0)], [(0.0, low + (high - low) * bits[0])]
    for k, bit in enumerate(bits):
        rise = t0 + k * T
        clock += [(rise, 0.0), (rise + 1e-9, VDD), (rise + T / 2, VDD), (rise + T / 2 + 1e-9, 0.0)]
        if k and bit != bits[k - 1]:
            data += [(rise + 10e-9, low + (high - low) * bits[k - 1]), (rise + 11e-9, low + (high - low) * bit)]
    end = t0 + len(bits) * T
    clock.append((end, 0.0))
    data.append((end, data[-1][1]))
    time = np.unique([t for t, _ in clock + data])
    return time, np.interp(time, *zip(*clock)), np.interp(time, *zip(*data))


def test_reads_both_layouts(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_wrdata(tmp_path / "paired.txt", time, time * 1e6, 2 - time * 1e6)
    (clock_time, clock), (_, data) = bitstream.read_wrdata(tmp_path / "paired.txt")
    assert np.allclose(clock_time, time) and np.allclose(clock, time * 1e6) and np.allclose(data, 2 - time * 1e6)

    # One time column and a header of names
    signals = bitstream.read_wrdata(CASES / "bits_singlescale.txt")
    assert len(signals) == 2
    assert list(signals[1][1]) == [1.8, 1.8, 0.0, 0.0]


def test_bad_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        bitstream.read_wrdata(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError, match="no data"):
        bitstream.read_wrdata(tmp_path / "empty.txt")
    (tmp_path / "word.txt").write_text(" 0 0 0 1.8\n 1e-9 0 1e-9 1.8\n 2e-9 0 2e-9 garbage\n")
    with pytest.raises(ValueError, match="not a number"):
        bitstream.read_wrdata(tmp_path / "word.txt")
    (tmp_path / "ragged.txt").write_text(" 0 0 0 1.8\n 1e-9 0 1e-9\n")
    with pytest.raises(ValueError, match="unequal"):
        bitstream.read_wrdata(tmp_path / "ragged.txt")
    (tmp_path / "backwards.txt").write_text(" 0 0\n 2e-9 0\n 1e-9 0\n")
    with pytest.raises(ValueError, match="backwards"):
        bitstream.read_wrdata(tmp_path / "backwards.txt")


def test_first_rising_edge():
    time = np.array([0, 100e-9, 101e-9, 300e-9, 301e-9, 500e-9])
    clock = np.array([0, 0, 1.8, 1.8, 0, 0])
    assert bitstream.first_rising_edge(time, clock, VDD) == pytest.approx(100.5e-9)
    with pytest.raises(ValueError, match="starts high"):
        bitstream.first_rising_edge(time, VDD - clock, VDD)


def test_samples_each_bit_at_the_falling_edge(tmp_path):
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 287)
    write_wrdata(tmp_path / "bits.txt", *clocked_waveforms(bits))
    sampled = bitstream.clocked_bits(tmp_path / "bits.txt", VDD)
    assert sampled.size == 287
    assert np.array_equal(sampled, bits)

    # Sampling at the rising edge would read the bit of the clock before
    assert not np.array_equal(sampled[1:], bits[:-1])


def test_threshold_is_half_the_supply(tmp_path):
    bits = np.array([1, 0] * 10)
    write_wrdata(tmp_path / "near.txt", *clocked_waveforms(bits, high=0.95, low=0.85))
    assert np.array_equal(bitstream.clocked_bits(tmp_path / "near.txt", VDD), bits)


def test_instants_outside_the_run_fail():
    time = np.array([0.0, 1e-6])
    with pytest.raises(ValueError, match="outside"):
        bitstream.sample(time, time, bitstream.sample_instants(0.0, 3), VDD)


def test_first_difference():
    first = np.zeros(287, dtype=int)
    second = first.copy()
    assert bitstream.first_difference(first, second) == 287
    second[[9, 5]] = 1
    assert bitstream.first_difference(first, second) == 5
    assert bitstream.first_difference(second, first) == 5
    assert bitstream.first_difference(first[:100], second[:4]) == 4


def with_flips(time, data, flips):
    """Invert a bitstream over the given (start, stop) intervals, with 0.5 ns edges."""
    points = sorted({*time, *[t for start, stop in flips for t in (start, start + 0.5e-9, stop, stop + 0.5e-9)]})
    points = np.array(points)
    value = np.interp(points, time, data)
    for start, stop in flips:
        inverted = VDD - value
        inside = (points >= start + 0.5e-9) & (points <= stop)
        value = np.where(inside, inverted, value)
    return points, value


def test_changes_before_mid_p2(tmp_path):
    rng = np.random.default_rng(11)
    bits = rng.integers(0, 2, 287)
    t0 = 20e-9
    time, clock, data = clocked_waveforms(bits, t0=t0)
    write_wrdata(tmp_path / "clean.txt", time, clock, data)
    assert bitstream.changes_before_mid_p2(tmp_path / "clean.txt", VDD).size == 0

    # Flip D just after the bit sample of clock 7, briefly in p2 of clock 100,
    # in p1 of clock 200 and after mid-p2 of clock 250
    flips = [(t0 + 7.5 * T + 5e-9, t0 + 8 * T + 10e-9),
             (t0 + 100.6 * T, t0 + 100.62 * T),
             (t0 + 200.2 * T, t0 + 200.3 * T),
             (t0 + 250.8 * T, t0 + 250.9 * T)]
    flipped_time, flipped = with_flips(time, data, flips)
    clock = np.interp(flipped_time, time, clock)
    write_wrdata(tmp_path / "flipped.txt", flipped_time, clock, flipped)
    assert list(bitstream.changes_before_mid_p2(tmp_path / "flipped.txt", VDD)) == [7, 100]

    # The decimator still reads the bits sampled at the falling edge
    assert np.array_equal(bitstream.clocked_bits(tmp_path / "flipped.txt", VDD), bits)


def test_changes_need_both_signals(tmp_path):
    with pytest.raises(FileNotFoundError):
        bitstream.changes_before_mid_p2(tmp_path / "absent.txt", VDD)
    time, clock, data = clocked_waveforms(np.array([1, 0, 1]))
    write_wrdata(tmp_path / "one.txt", time, clock)
    with pytest.raises(ValueError, match="1 signals"):
        bitstream.changes_before_mid_p2(tmp_path / "one.txt", VDD)
    (tmp_path / "garbled.txt").write_text(" 0 0 0 1.8\n 1e-9 0 1e-9 1.8\n 2e-9 0 2e-9 high\n")
    with pytest.raises(ValueError, match="not a number"):
        bitstream.changes_before_mid_p2(tmp_path / "garbled.txt", VDD)
    short = time < 20e-9 + 0.7 * T
    write_wrdata(tmp_path / "short.txt", time[short], clock[short], data[short])
    with pytest.raises(ValueError, match="mid-p2"):
        bitstream.changes_before_mid_p2(tmp_path / "short.txt", VDD)
