"""Cactra loop model."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import decimate, spectrum

FS = 2.048e6
VREF = 0.9
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Loop coefficients of the plan
A1 = 0.25
A2 = 0.25
A2B = 0.125

# Clocks run before a spectrum is taken
WARMUP = 1024


@dataclass(frozen=True)
class GainCurve:
    """An OTA's small-signal DC gain against its differential output, with the output's reach."""

    vod: np.ndarray
    gain: np.ndarray
    swing: float

    def __post_init__(self):
        if self.vod.ndim != 1 or self.vod.shape != self.gain.shape or self.vod.size < 2:
            raise ValueError("a gain curve needs two equal one-dimensional arrays of two points or more")
        if not np.all(np.diff(self.vod) > 0):
            raise ValueError("the output voltages of a gain curve must rise")
        if not (np.all(np.isfinite(self.gain)) and np.all(self.gain > 0)):
            raise ValueError("a gain curve holds a gain that is not finite and positive")
        if not (math.isfinite(self.swing) and self.swing > 0):
            raise ValueError("the swing of a gain curve must be finite and positive")

    @classmethod
    def infinite(cls):
        return cls(np.array([-1.0, 1.0]), np.array([1e30, 1e30]), 1e30)

    def __call__(self, y):
        return np.interp(y, self.vod, self.gain)


@dataclass(frozen=True)
class Parameters:
    """Fitted parameters of one corner. Noise densities are input-referred and differential."""

    corner: str
    temp_c: float
    a1: float
    p1: float
    a2: float
    a2b: float
    p2: float
    cs1_f: float
    cs2_f: float
    gain1: GainCurve
    gain2: GainCurve
    offset_v: float
    substrate_v_per_v: float
    white1_v2_hz: float
    flicker1_v2: float
    enbw1_hz: float
    white2_v2_hz: float
    flicker2_v2: float
    enbw2_hz: float

    @classmethod
    def ideal(cls, corner="ideal", temp_c=27.0):
        """The loop of the plan with every impairment off."""
        return cls(corner, temp_c, A1, 0.0, A2, A2B, 0.0, 2e-12, 250e-15,
                   GainCurve.infinite(), GainCurve.infinite(), 0.0, 0.0,
                   0.0, 0.0, 1.0, 0.0, 0.0, 1.0)

    def to_json(self):
        record = {}
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, GainCurve):
                value = {"vod": value.vod.tolist(), "gain": value.gain.tolist(), "swing": value.swing}
            record[field.name] = value
        return json.dumps(record, indent=1)

    @classmethod
    def from_json(cls, text, source="parameters"):
        try:
            record = json.loads(text)
        except json.JSONDecodeError as problem:
            raise ValueError(f"{source}: not JSON ({problem})") from None
        if not isinstance(record, dict):
            raise ValueError(f"{source}: a JSON object is expected")
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in record]
        unknown = [name for name in record if name not in names]
        if missing or unknown:
            raise ValueError(f"{source}: missing {missing}, unknown {unknown}")
        values = {}
        for name in names:
            value = record[name]
            if name == "corner":
                if not isinstance(value, str):
                    raise ValueError(f"{source}: corner must be a string")
            elif name.startswith("gain"):
                try:
                    value = GainCurve(np.array(value["vod"], dtype=float),
                                      np.array(value["gain"], dtype=float), float(value["swing"]))
                except (KeyError, TypeError, ValueError) as problem:
                    raise ValueError(f"{source}: {name} is not a gain curve ({problem})") from None
            else:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ValueError(f"{source}: {name} must be a finite number, not {value!r}")
                value = float(value)
            values[name] = value
        parameters = cls(**values)
        parameters.check(source)
        return parameters

    @classmethod
    def load(cls, path):
        path = Path(path)
        return cls.from_json(path.read_text(), str(path))

    def check(self, source="parameters"):
        positive = ["a1", "a2", "a2b", "cs1_f", "cs2_f", "enbw1_hz", "enbw2_hz"]
        at_least_zero = ["p1", "p2", "white1_v2_hz", "flicker1_v2", "white2_v2_hz", "flicker2_v2"]
        for name in positive:
            if not getattr(self, name) > 0:
                raise ValueError(f"{source}: {name} must be positive")
        for name in at_least_zero:
            if getattr(self, name) < 0:
                raise ValueError(f"{source}: {name} must not be negative")
        if not -KELVIN < self.temp_c < 300:
            raise ValueError(f"{source}: temperature {self.temp_c} C is out of range")


def flicker_sequence(k_v2, clocks, rng):
    """A sequence whose one-sided density is k_v2 / f, sampled at FS, with no DC."""
    frequencies = np.fft.rfftfreq(clocks, 1 / FS)
    density = np.zeros_like(frequencies)
    density[1:] = k_v2 / frequencies[1:]
    magnitude = np.sqrt(density * FS * clocks / 2)
    spectrum_ = magnitude * (rng.standard_normal(frequencies.size)
                             + 1j * rng.standard_normal(frequencies.size)) / math.sqrt(2)
    if clocks % 2 == 0:
        spectrum_[-1] = magnitude[-1] * rng.standard_normal()
    return np.fft.irfft(spectrum_, n=clocks)


def chopper_sign(clocks):
    """The sign of chopped OTA1 in every clock, +1 and -1 in turn."""
    return 1.0 - 2.0 * (np.arange(clocks) % 2)


def noise_sequences(parameters, clocks, seed, flicker=True, chop=False):
    """Input-referred noise of integrators 1 and 2 in every clock.

    kT/C of both phases adds 2kT/Cs per side, 4kT/Cs differential. The OTA's
    white noise is sampled at the end of p2 through the closed loop, so its
    variance is its density times the closed-loop noise bandwidth; flicker
    lies in band and is taken as it is. Chopping turns OTA1's flicker noise
    over every other clock, which moves it to fs/2.
    """
    rng = np.random.default_rng(seed)
    temperature = parameters.temp_c + KELVIN
    sequences = []
    for stage, (cs, white, k, enbw) in enumerate(
            ((parameters.cs1_f, parameters.white1_v2_hz, parameters.flicker1_v2, parameters.enbw1_hz),
             (parameters.cs2_f, parameters.white2_v2_hz, parameters.flicker2_v2, parameters.enbw2_hz)), start=1):
        sigma = math.sqrt(4 * BOLTZMANN * temperature / cs + white * enbw)
        sequence = sigma * rng.standard_normal(clocks)
        if flicker and k > 0:
            wander = flicker_sequence(k, clocks, rng)
            if chop and stage == 1:
                wander = wander * chopper_sign(clocks)
            sequence = sequence + wander
        sequences.append(sequence)
    return sequences


def integrate(y, q, load, gain):
    """One charge transfer of an integrator with finite gain, clipped at its swing.

    Charge at the summing node gives y' (1 + load / A(y')) = y (1 + 1 / A(y)) + q,
    where q is the transferred charge over Ci and load is 1 plus the other
    capacitors at the summing node over Ci. A(y') is taken from two passes.
    """
    held = y * (1 + 1 / gain(y)) + q
    y_next = held / (1 + load / gain(y))
    for _ in range(2):
        y_next = held / (1 + load / gain(y_next))
    return min(max(y_next, -gain.swing), gain.swing)


def run(parameters, u, seed=1, noise=True, flicker=True, substrate_vpp=0.0, residual_v=None):
    """Bitstream (0/1) of the loop for an input u in volts, one value a clock.

    Both integrators delay: in clock n, v = sgn(y2), and
    y1' from y1 with q1 = a1 (u + vos + ksub vsub + e1 - v Vref),
    y2' from y2 with q2 = a2 (y1 + e2) - a2b v Vref.
    With residual_v given, OTA1 is chopped: its offset vos alternates in sign
    every clock, and residual_v, the part that no chopper encloses, stays.
    """
    u = np.asarray(u, dtype=float)
    clocks = u.size
    chop = residual_v is not None
    if noise:
        e1, e2 = noise_sequences(parameters, clocks, seed, flicker, chop)
    else:
        e1 = e2 = np.zeros(clocks)
    if chop:
        offset = parameters.offset_v * chopper_sign(clocks) + residual_v
    else:
        offset = parameters.offset_v
    x1 = u + offset + parameters.substrate_v_per_v * substrate_vpp + e1
    load1 = 1 + parameters.a1 + parameters.p1
    load2 = 1 + parameters.a2 + parameters.a2b + parameters.p2
    gain1, gain2 = parameters.gain1, parameters.gain2
    a1, a2, a2b = parameters.a1, parameters.a2, parameters.a2b

    bits = np.empty(clocks, dtype=np.int8)
    y1 = y2 = 0.0
    for n in range(clocks):
        v = 1.0 if y2 >= 0 else -1.0
        bits[n] = v > 0
        q1 = a1 * (x1[n] - v * VREF)
        q2 = a2 * (y1 + e2[n]) - a2b * v * VREF
        y1, y2 = integrate(y1, q1, load1, gain1), integrate(y2, q2, load2, gain2)
    return bits


def sine(level_dbfs, clocks=spectrum.SAMPLES):
    """A coherent sine in bin 32 at a level against the full scale, preceded by the warm-up."""
    amplitude = VREF * 10 ** (level_dbfs / 20)
    n = np.arange(-WARMUP, clocks)
    return amplitude * np.sin(2 * np.pi * spectrum.SIGNAL_BIN * n / clocks)


def sndr_db(parameters, level_dbfs=-6.0, seed=1, noise=True, flicker=True, substrate_vpp=0.0, residual_v=None):
    bits = run(parameters, sine(level_dbfs), seed, noise, flicker, substrate_vpp, residual_v)
    return spectrum.sndr_db(bits[WARMUP:])


def decimated_dc(parameters, volts, clocks=287):
    """The sinc2 reading of a DC input from a loop at rest, without noise, as in a transient run."""
    bits = run(parameters, np.full(clocks, volts), noise=False)
    return decimate.decimated_volts(bits)


# Command line
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cactra.model")
    parser.add_argument("--parameters", help="fitted parameters (JSON); the ideal loop without it")
    parser.add_argument("--seed", type=int, default=1)
    commands = parser.add_subparsers(dest="command", required=True)
    bits_command = commands.add_parser("bits", help="write the bitstream of a DC input, one bit a line")
    bits_command.add_argument("--input-mv", type=float, required=True)
    bits_command.add_argument("--clocks", type=int, required=True)
    bits_command.add_argument("--noise", action="store_true")
    sndr_command = commands.add_parser("sndr", help="print SNDR at a level")
    sndr_command.add_argument("--level-dbfs", type=float, default=-6.0)
    options = parser.parse_args(arguments)

    try:
        parameters = Parameters.load(options.parameters) if options.parameters else Parameters.ideal()
    except (OSError, ValueError) as problem:
        print(f"cactra.model: {problem}", file=sys.stderr)
        return 1
    if options.command == "bits":
        if options.clocks < 1:
            parser.error("--clocks must be at least 1")
        bits = run(parameters, np.full(options.clocks, options.input_mv * 1e-3), options.seed, options.noise)
        sys.stdout.write("".join(f"{bit}\n" for bit in bits))
    else:
        print(f"sndr_db = {sndr_db(parameters, options.level_dbfs, options.seed):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
