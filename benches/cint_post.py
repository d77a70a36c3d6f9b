#!/usr/bin/env python3
"""cint bench figures"""

import os
import re
import sys
from pathlib import Path

from crumb.spice import number

STACKS = ("merged", "contacted")
POSITIONS = (1, 2)
BIASES = ("off", "on")

# A probe on a net that does not exist reads 0 A in ngspice without an error, so a finger whose
# island lost its name would drop out of the sum. Every finger must read above this floor.
FINGER_FLOOR_FF = 0.01
SUM_TOLERANCE = 1e-4
SUPPLY_TOLERANCE = 1e-4

LINE = re.compile(r"^(merged|contacted)_n(\d+)(_on)?(?:_f(\d+))?_ff\s*=\s*(\S+)\s*$")
PREFIX = re.compile(r"^(merged|contacted)_")
SUPPLY = re.compile(r"^vdd_v\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_figures(text):
    """Collect the supply, the sums {(stack, position, bias): fF} and the fingers {(stack, position, bias): {finger: fF}}."""
    supply = None
    sums = {}
    fingers = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        match = SUPPLY.match(line)
        if match:
            if supply is not None:
                raise BenchError(f"line {line_number}: vdd_v printed twice")
            supply = number(match.group(1), line_number, BenchError)
            continue
        if not PREFIX.match(line):
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"line {line_number} not understood: {line}")
        stack, position, on, finger, value = match.groups()
        farads = number(value, line_number, BenchError)
        key = (stack, int(position), "on" if on else "off")
        if finger is None:
            if farads <= 0:
                raise BenchError(f"line {line_number}: capacitance {value} fF is not positive")
            if key in sums:
                raise BenchError(f"line {line_number}: {stack} position {position} printed twice")
            sums[key] = farads
        else:
            per_finger = fingers.setdefault(key, {})
            if int(finger) in per_finger:
                raise BenchError(f"line {line_number}: {stack} position {position} finger {finger} printed twice")
            per_finger[int(finger)] = farads
    return supply, sums, fingers


def name(key, finger=None):
    stack, position, bias = key
    on = "_on" if bias == "on" else ""
    return f"{stack}_n{position}{on}" + (f"_f{finger}" if finger is not None else "") + "_ff"


def check(sums, fingers):
    """Require every stack, position and bias, each with the same full set of fingers that add up to its sum."""
    expected = {(stack, position, bias) for stack in STACKS for position in POSITIONS for bias in BIASES}
    for key in sorted(set(sums) | set(fingers)):
        if key not in expected:
            raise BenchError(f"{name(key)}: position {key[1]} is not one of the bench's {POSITIONS}")

    # every finger that any figure has, on every stack, position and bias
    every = set()
    for key in expected:
        every |= set(fingers.get(key, {}))
    if every and every != set(range(max(every) + 1)):
        missing = min(set(range(max(every) + 1)) - every)
        raise BenchError(f"finger {missing} missing everywhere")
    for key in sorted(expected):
        if key not in sums:
            raise BenchError(f"{name(key)} missing: no {key[0]} figure for position {key[1]} ({key[2]} bias)")
        per_finger = fingers.get(key, {})
        if not per_finger:
            raise BenchError(f"{name(key)} has no finger figures")
        missing = sorted(every - set(per_finger))
        if missing:
            raise BenchError(f"{name(key, missing[0])} missing")

        for finger, value in sorted(per_finger.items()):
            if value <= FINGER_FLOOR_FF:
                raise BenchError(f"{name(key, finger)} = {value:g} fF, below the {FINGER_FLOOR_FF:g} fF floor of a real island")
        total = sum(per_finger.values())
        if abs(total - sums[key]) > SUM_TOLERANCE * sums[key]:
            raise BenchError(f"{name(key)} = {sums[key]:g} fF, but its fingers add up to {total:g} fF")


def worst(sums, bias):
    """Return (position, merged, contacted) of the position with the largest merged/contacted ratio."""
    ratios = {position: sums[("merged", position, bias)] / sums[("contacted", position, bias)] for position in POSITIONS}
    position = max(ratios, key=ratios.get)
    return position, sums[("merged", position, bias)], sums[("contacted", position, bias)]


def report(text, vdd):
    supply, sums, fingers = read_figures(text)
    if supply is None:
        raise BenchError("vdd_v missing, so the supply that the deck ran at is unknown")
    # The deck carries a vdd of its own for running alone, so check the supply it ran at.
    if abs(supply - vdd) > SUPPLY_TOLERANCE * vdd:
        raise BenchError(f"the deck ran at vdd_v = {supply:g} V, not the corner's {vdd:g} V")
    check(sums, fingers)

    position, merged, contacted = worst(sums, "off")
    _, merged_on, contacted_on = worst(sums, "on")
    return [
        f"worst_position = {position}",
        f"merged_ff = {merged:.6g}",
        f"contacted_ff = {contacted:.6g}",
        f"ratio = {merged / contacted:.6g}",
        f"ratio_on = {merged_on / contacted_on:.6g}",
    ]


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
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("cint_post: SIGNOFF_VDD is not set to the corner's supply", file=sys.stderr)
        return 1
    try:
        text = log.read_text()
        lines = report(text, vdd)
    except (OSError, BenchError) as error:
        print(f"cint_post: {log}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
