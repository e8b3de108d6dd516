"""Model parameters from block simulations."""

import math
import re
from pathlib import Path

import numpy as np

from .model import GainCurve

NOISE_LOW = 94.0
NOISE_HIGH = 8000.0
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][\w.#\[\]]*)\s*=\s*([-+0-9.eE]+)\s*$")


def assignments(path):
    """Every 'name = number' line of an ngspice log or print file."""
    values = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = ASSIGNMENT.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def figure(values, name, source):
    if name not in values:
        raise ValueError(f"{source}: no value of {name}")
    value = values[name]
    if not math.isfinite(value):
        raise ValueError(f"{source}: {name} is not finite")
    return value


def print_table(path, columns):
    """Rows of an ngspice 'print' table: an index, then one number a column."""
    rows = []
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == columns + 1 and words[0].isdigit():
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise ValueError(f"{path}: unreadable row '{line.strip()}'") from None
    if not rows:
        raise ValueError(f"{path}: no table rows")
    indices = [int(line.split()[0]) for line in Path(path).read_text(errors="replace").splitlines()
               if len(line.split()) == columns + 1 and line.split()[0].isdigit()]
    if indices != list(range(len(rows))):
        raise ValueError(f"{path}: rows are missing or repeated")
    return np.array(rows)


def gain_curve(path, least_points=20):
    """An OTA's gain against its differential output from the sweep, with its reach.

    The sweep is driven well past the output's range, so the largest output
    reached on each side is where the stage clips. The smaller side is taken.
    """
    table = print_table(path, 2)
    if len(table) < least_points:
        raise ValueError(f"{path}: {len(table)} points, at least {least_points} are needed")
    order = np.argsort(table[:, 0])
    vod, gain = table[order, 0], table[order, 1]
    keep = np.concatenate([[True], np.diff(vod) > 1e-6])
    vod, gain = vod[keep], gain[keep]
    swing = min(vod[-1], -vod[0])
    if swing <= 0:
        raise ValueError(f"{path}: the output does not reach both sides of zero")
    return GainCurve(vod, gain, float(swing))


def gain_over(curve, reach):
    """The lowest gain inside +-reach of differential output."""
    inside = np.abs(curve.vod) <= reach
    if not inside.any() or curve.vod[0] > -reach or curve.vod[-1] < reach:
        raise ValueError(f"the gain sweep does not cover +-{reach} V")
    return float(curve.gain[inside].min())


def noise_split(path):
    """Input-referred noise of one .noise run over 94 Hz to 8 kHz.

    Returns the total in V rms, the share of its power that is flicker, and
    each device's input-referred V rms, largest first. ngspice gives every
    integrated term in V rms, so powers add.
    """
    values = assignments(path)
    total_in = figure(values, "inoise_total", path)
    total_out = figure(values, "onoise_total", path)
    if total_in <= 0 or total_out <= 0:
        raise ValueError(f"{path}: the total noise is not positive")
    devices = {}
    flicker = 0.0
    for name, value in values.items():
        if not name.startswith("onoise_total."):
            continue
        device = name[len("onoise_total."):]
        if device.endswith(".1overf"):
            flicker += value ** 2
        elif re.search(r"\.(id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$", device) is None:
            devices[device] = value
    if not devices:
        raise ValueError(f"{path}: no device terms")
    listed = sum(value ** 2 for value in devices.values())
    if abs(listed - total_out ** 2) > 0.01 * total_out ** 2:
        raise ValueError(f"{path}: the device terms add to {math.sqrt(listed):.4g} V, not {total_out:.4g} V")
    scale = total_in / total_out
    by_device = sorted(((name, value * scale) for name, value in devices.items()), key=lambda item: -item[1])
    return total_in, flicker / total_out ** 2, by_device


def noise_densities(total_v, flicker_share):
    """White density (V^2/Hz) and flicker coefficient K (S = K / f) that give the in-band power."""
    power = total_v ** 2
    white = (1 - flicker_share) * power / (NOISE_HIGH - NOISE_LOW)
    flicker = flicker_share * power / math.log(NOISE_HIGH / NOISE_LOW)
    return white, flicker


def noise_bandwidth(unity_gain_hz, beta):
    """Noise bandwidth of a one-pole closed loop, pi/2 times beta times the unity-gain frequency."""
    return math.pi / 2 * beta * unity_gain_hz


def capacitor_units(netlist, subcircuit, plates):
    """Count the unit capacitors of a subcircuit between each pair of plate nodes."""
    counts = {pair: 0 for pair in plates}
    inside = False
    for line in Path(netlist).read_text(errors="replace").splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) >= 4 and "cap_mim" in words[3]:
            pair = (words[1], words[2])
            if pair in counts:
                counts[pair] += 1
    if not any(counts.values()):
        raise ValueError(f"{netlist}: no unit capacitors of {subcircuit}")
    return counts
