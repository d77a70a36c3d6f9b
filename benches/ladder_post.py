#!/usr/bin/env python3
"""ladder bench figures"""

import os
import re
import sys
from pathlib import Path

from crumb.spice import number

SCHEMATICS = "build/gds"
FIGURE = re.compile(r"^(\w+?)_(ratio_(\d+)|r_kohm)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_figures(text):
    """Collect {cell: {tap: ratio}} and {cell: span kohm} from the deck's output."""
    ratios = {}
    spans = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        cell, kind, tap, value = match.groups()
        value = number(value, line_number, BenchError)
        if kind == "r_kohm":
            if cell in spans:
                raise BenchError(f"line {line_number}: {cell}_r_kohm printed twice")
            if value <= 0:
                raise BenchError(f"line {line_number}: {cell}_r_kohm = {value:g} is not positive")
            spans[cell] = value
            continue
        taps = ratios.setdefault(cell, {})
        if int(tap) in taps:
            raise BenchError(f"line {line_number}: {cell}_ratio_{tap} printed twice")
        taps[int(tap)] = value
    if not ratios:
        raise BenchError("no tap ratio printed")
    for cell in ratios:
        if cell not in spans:
            raise BenchError(f"{cell}_r_kohm missing")
    return ratios, spans


def design_ratios(path):
    """Inner tap ratios of a ladder's schematic netlist: units below each tap over all units."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None

    # read ports and rppd units, joining continuation lines
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    ports = None
    units = []
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
        elif tokens[0][0].lower() == "x" and ports is not None:
            nodes = [token for token in tokens[1:] if "=" not in token]
            if len(nodes) != 4 or nodes[3].lower() != "rppd":
                raise BenchError(f"{path}: not an rppd unit: {line.strip()}")
            sizes = sorted(token.lower() for token in tokens if token.lower().startswith(("w=", "l=")))
            units.append((nodes[0], nodes[1], nodes[2], tuple(sizes)))
    if ports is None or not units:
        raise BenchError(f"{path}: no subcircuit with rppd units")
    if len({unit[3] for unit in units}) != 1:
        raise BenchError(f"{path}: the units differ in w or l, so unit counts do not give the ratios")
    bodies = {unit[2] for unit in units}
    if len(bodies) != 1:
        raise BenchError(f"{path}: the units' bodies are on {len(bodies)} nets")
    taps = [port for port in ports if port not in bodies]
    if len(taps) < 3:
        raise BenchError(f"{path}: {len(taps)} taps, so no inner tap to judge")

    # walk the string from the first tap
    left = list(units)
    node = taps[0]
    below = {node: 0}
    count = 0
    while left:
        touching = [unit for unit in left if node in unit[:2]]
        if len(touching) != 1:
            raise BenchError(f"{path}: node {node} joins {len(touching)} further units, not a single string")
        unit = touching[0]
        left.remove(unit)
        node = unit[1] if unit[0] == node else unit[0]
        count += 1
        below[node] = count
    if node != taps[-1] or any(tap not in below for tap in taps):
        raise BenchError(f"{path}: the string from {taps[0]} does not pass every tap in order to {taps[-1]}")
    counts = [below[tap] for tap in taps]
    if counts != sorted(counts):
        raise BenchError(f"{path}: the taps are not in order along the string")
    return {index: counts[index] / count for index in range(1, len(taps) - 1)}


def report(text, folder=SCHEMATICS):
    ratios, spans = read_figures(text)
    lines = []
    for cell in sorted(ratios):
        design = design_ratios(Path(folder) / f"{cell}.spice")
        printed = ratios[cell]
        if sorted(printed) != sorted(design):
            raise BenchError(f"{cell}: taps {sorted(printed)} printed, the schematic has inner taps {sorted(design)}")

        # signed error of each tap, then the largest in size
        errors = {}
        for tap, expected in sorted(design.items()):
            errors[tap] = (printed[tap] / expected - 1) * 100
            lines.append(f"{cell}_design_{tap} = {expected:.6g}")
            lines.append(f"{cell}_error_{tap}_pct = {errors[tap]:.6g}")
        worst = max(errors, key=lambda tap: abs(errors[tap]))
        lines.append(f"{cell}_worst_tap = {worst}")
        lines.append(f"{cell}_ratio_error_pct = {abs(errors[worst]):.6g}")
    return lines


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ladder_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    schematics = argv[1] if len(argv) > 1 else SCHEMATICS
    log = Path(folder) / "run.log"
    try:
        lines = report(log.read_text(), schematics)
    except (OSError, BenchError) as error:
        print(f"ladder_post: {log}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
