"""Crossings, settling and worst cases of bench waveforms."""

import numpy as np


def first_crossing(time, value, threshold, rising=True, after=None):
    """Time of the first crossing of threshold in one direction (after a given time), interpolated linearly."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value > threshold
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    crossings = time[edges] + (threshold - value[edges]) * (time[edges + 1] - time[edges]) / (value[edges + 1] - value[edges])
    if after is not None:
        crossings = crossings[crossings > after]
    if crossings.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {threshold:g}")
    return crossings[0]


def settling_time(time, value, target, band):
    """Time after which the waveform stays within target +- band, interpolated at the last exit."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if band <= 0:
        raise ValueError("the band must be positive")
    outside = np.abs(value - target) > band
    if outside[-1]:
        raise ValueError(f"the waveform ends {value[-1] - target:+.3g} from its target, outside the band of {band:g}")
    if not outside.any():
        return time[0]

    # Interpolate where it last enters the band
    i = np.flatnonzero(outside)[-1]
    edge = target + band if value[i] > target else target - band
    return time[i] + (edge - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])


def margin(value, low=None, high=None):
    """Distance of a figure inside its limits, negative when it is outside; the nearer limit counts."""
    if low is None and high is None:
        raise ValueError("a limit is needed")
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def worst_high(figures):
    """The (name, value) of the largest figure, for a row with a max."""
    return _pick(figures, max)


def worst_low(figures):
    """The (name, value) of the smallest figure, for a row with a min."""
    return _pick(figures, min)


def _pick(figures, choose):
    figures = dict(figures)
    if not figures:
        raise ValueError("no figures to choose from")
    if any(not np.isfinite(value) for value in figures.values()):
        raise ValueError("a figure is not finite, so no worst case can be picked")
    name = choose(figures, key=figures.get)
    return name, figures[name]
