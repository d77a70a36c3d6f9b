#!/usr/bin/env python3
"""cint bench figures"""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(merged|contacted)_n(\d+)(_on)?_ff\s*=\s*(\S+)\s*$")
PREFIX = re.compile(r"^(merged|contacted)_")


class BenchError(Exception):
    pass


def read_figures(text):
    """Collect {(bias, position): {stack: fF}} from the deck's output."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not PREFIX.match(line):
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"line {number} not understood: {line}")
        stack, position, on, value = match.groups()
        try:
            farads = float(value)
        except ValueError:
            raise BenchError(f"line {number}: {value} is not a number") from None
        if not math.isfinite(farads) or farads <= 0:
            raise BenchError(f"line {number}: capacitance {value} fF is not positive")
        key = ("on" if on else "off", int(position))
        if stack in figures.setdefault(key, {}):
            raise BenchError(f"line {number}: {stack} position {position} printed twice")
        figures[key][stack] = farads
    return figures


def worst(figures, bias):
    """Return (position, merged, contacted) of the position with the largest merged/contacted ratio."""
    rows = {position: pair for (b, position), pair in figures.items() if b == bias}
    if not rows:
        raise BenchError(f"no internal position printed for the {bias} bias")
    for position, pair in sorted(rows.items()):
        missing = {"merged", "contacted"} - set(pair)
        if missing:
            raise BenchError(f"position {position} ({bias}) has no {' or '.join(sorted(missing))} figure")
    position = max(rows, key=lambda p: rows[p]["merged"] / rows[p]["contacted"])
    return position, rows[position]["merged"], rows[position]["contacted"]


def report(text):
    figures = read_figures(text)
    position, merged, contacted = worst(figures, "off")
    lines = [
        f"worst_position = {position}",
        f"merged_ff = {merged:.6g}",
        f"contacted_ff = {contacted:.6g}",
        f"ratio = {merged / contacted:.6g}",
    ]
    if any(bias == "on" for bias, _ in figures):
        _, merged_on, contacted_on = worst(figures, "on")
        lines.append(f"ratio_on = {merged_on / contacted_on:.6g}")
    return lines


def main(argv):
    if len(argv) > 1:
        log = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("cint_post: no run log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        log = Path(folder) / "run.log"
    try:
        text = log.read_text()
        lines = report(text)
    except (OSError, BenchError) as error:
        print(f"cint_post: {log}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
