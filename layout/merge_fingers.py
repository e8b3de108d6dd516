#!/usr/bin/env python3
"""Finger merge of an extracted netlist."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
KEPT_MODELS = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}
MOSFET_PARAMETERS = {"ad", "as", "pd", "ps", "w", "l"}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class NetlistError(Exception):
    pass


@dataclass
class Mosfet:
    line: str
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict
    position: int
    subcircuit: int

    def key(self):
        return (self.subcircuit, self.model, self.gate, self.bulk,
                float(self.parameters["w"]), float(self.parameters["l"]),
                frozenset((self.drain, self.source)))


def number(text, where):
    if not NUMBER.match(text):
        raise NetlistError(f"{where}: '{text}' is not a plain number")
    return float(text)


def parse_instance(line, fields, where, position, subcircuit):
    """Return a Mosfet for a kit MOSFET, or None for a device that is kept as written."""
    nodes = [field for field in fields[1:] if "=" not in field]
    assignments = [field for field in fields[1:] if "=" in field]
    if not nodes or fields[len(nodes)] != nodes[-1]:
        raise NetlistError(f"{where}: parameters before the model in '{' '.join(fields)}'")
    model = nodes.pop().lower()
    parameters = {}
    for assignment in assignments:
        name, _, value = assignment.partition("=")
        name = name.lower()
        if not value or name in parameters:
            raise NetlistError(f"{where}: bad or repeated parameter '{assignment}'")
        parameters[name] = value

    if model in KEPT_MODELS:
        if len(nodes) != 2:
            raise NetlistError(f"{where}: {model} with {len(nodes)} nodes")
        return None
    if not MOSFET.match(model):
        raise NetlistError(f"{where}: unknown device {model}")

    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"{where}: {fields[0]} already has m or mult set")
    if len(nodes) != 4:
        raise NetlistError(f"{where}: {model} with {len(nodes)} nodes")
    if set(parameters) != MOSFET_PARAMETERS:
        raise NetlistError(f"{where}: {fields[0]} has parameters {sorted(parameters)}, "
                           f"expected {sorted(MOSFET_PARAMETERS)}")
    for name, value in parameters.items():
        number(value, where)
    return Mosfet(line, fields[0], *nodes, model, parameters, position, subcircuit)


def parse(lines):
    """Split a flat netlist into kept lines and MOSFETs, keeping their order."""
    kept = []
    mosfets = []
    inside = False
    subcircuits = 0
    for index, line in enumerate(lines):
        where = f"line {index + 1}"
        text = line.strip()
        fields = text.split()
        if not text or text.startswith("*"):
            kept.append(line)
            continue
        if text.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not handled")

        head = fields[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError(f"{where}: .subckt inside a .subckt")
            inside = True
            subcircuits += 1
            kept.append(line)
        elif head == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends with no .subckt")
            inside = False
            kept.append(line)
        elif not inside:
            raise NetlistError(f"{where}: device outside a .subckt")
        elif head.startswith("c"):
            if len(fields) != 4:
                raise NetlistError(f"{where}: capacitor with {len(fields)} fields")
            number(fields[3], where)
            kept.append(line)
        elif head.startswith("x"):
            mosfet = parse_instance(line, fields, where, len(kept), subcircuits)
            if mosfet:
                mosfets.append(mosfet)
                kept.append(None)
            else:
                kept.append(line)
        else:
            raise NetlistError(f"{where}: unknown device '{fields[0]}'")
    if inside:
        raise NetlistError("no .ends after the last .subckt")
    if not mosfets:
        raise NetlistError("no MOSFET found")
    return kept, mosfets


def group(mosfets):
    groups = {}
    for mosfet in mosfets:
        groups.setdefault(mosfet.key(), []).append(mosfet)
    return list(groups.values())


def format_number(value):
    return f"{value:.12g}"


def merged_line(fingers):
    """One instance with m and mult at the finger count and the per-finger mean areas."""
    first = fingers[0]
    count = len(fingers)
    totals = {name: 0.0 for name in MOSFET_PARAMETERS - {"w", "l"}}
    for finger in fingers:
        parameters = finger.parameters
        # A finger drawn the other way round has its source on the first one's drain.
        flipped = finger.drain != first.drain
        drain_area, source_area = ("as", "ad") if flipped else ("ad", "as")
        drain_perimeter, source_perimeter = ("ps", "pd") if flipped else ("pd", "ps")
        totals["ad"] += float(parameters[drain_area])
        totals["as"] += float(parameters[source_area])
        totals["pd"] += float(parameters[drain_perimeter])
        totals["ps"] += float(parameters[source_perimeter])
    means = {name: format_number(total / count) for name, total in totals.items()}
    return (f"{first.name} {first.drain} {first.gate} {first.source} {first.bulk} {first.model} "
            f"ad={means['ad']} pd={means['pd']} as={means['as']} ps={means['ps']} "
            f"w={first.parameters['w']} l={first.parameters['l']} m={count} mult={count}\n")


def merge(lines, generator_line):
    """Return the merged netlist lines and the groups, largest first."""
    kept, mosfets = parse(lines)
    groups = group(mosfets)
    by_first_position = {fingers[0].position: fingers for fingers in groups}

    # Place each instance where its first finger stood, and keep a lone finger as written
    output = [generator_line]
    for position, line in enumerate(kept):
        if line is not None:
            output.append(line)
        elif position in by_first_position:
            fingers = by_first_position[position]
            output.append(fingers[0].line if len(fingers) == 1 else merged_line(fingers))
    return output, sorted(groups, key=lambda fingers: -len(fingers))


def read_lines(path):
    lines = path.read_text().splitlines(keepends=True)
    if lines and not lines[-1].endswith("\n"):
        lines[-1] += "\n"
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args()

    # Read and merge
    print(f"merge_fingers: reading {arguments.extracted}")
    lines = read_lines(arguments.extracted)
    generator_line = (f"* generated by layout/merge_fingers.py from {arguments.extracted}, "
                      "parallel fingers merged with m and mult\n")
    try:
        output, groups = merge(lines, generator_line)
    except NetlistError as error:
        sys.exit(f"merge_fingers: error: {arguments.extracted}: {error}")

    # Report the groups
    fingers_in = sum(len(fingers) for fingers in groups)
    for fingers in groups:
        if len(fingers) > 1:
            first = fingers[0]
            print(f"merge_fingers: {len(fingers):3d} fingers into {first.name}: {first.model} "
                  f"d={first.drain} g={first.gate} s={first.source} b={first.bulk} "
                  f"w={first.parameters['w']} l={first.parameters['l']}")
    print(f"merge_fingers: {fingers_in} MOSFETs into {len(groups)} instances, "
          f"{sum(len(fingers) > 1 for fingers in groups)} of them merged")

    # Write through a temporary file, so that a failed run leaves no netlist
    temporary = arguments.merged.with_name(arguments.merged.name + ".tmp")
    temporary.write_text("".join(output))
    os.replace(temporary, arguments.merged)
    print(f"merge_fingers: wrote {arguments.merged}")


if __name__ == "__main__":
    main()
