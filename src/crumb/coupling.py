"""Stack coupling check"""

import argparse
import math
import sys
from collections import defaultdict
from itertools import combinations
from pathlib import Path

from crumb import spice, textfile

LIMIT_FF = 5.0
SHOWN_FF = 1.0
SIDES = ("P", "N")
# the stack's gate, drain and source nets of one side, without the side letter
ROLES = ("D", "G1", "G2", "G3", "VSS")
LIMITED = (("G1", "G3"), ("D", "G2"))


class CouplingError(Exception):
    pass


def net(role, side):
    return role if role == "VSS" else f"{role}{side}"


def label(pair):
    return "-".join(pair)


def base(node):
    """The net of a node, without the piece number that an "rc" extraction appends."""
    return node.split("__")[0].upper()


def capacitance(text, path, line_number):
    """A capacitor's value in fF; anything but a finite value of zero or more is refused."""
    try:
        value = spice.parse_value(text) * 1e15
    except spice.SpiceError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise CouplingError(f"{path} line {line_number}: capacitor value {text!r} is not a capacitance")
    return value


def read(path):
    """Capacitance in fF between each pair of nets, keyed by the two names in sorted order."""
    path = Path(path)
    text = textfile.read(path, CouplingError)

    # sum every capacitor between two different nets, pieces of a net taken as the net
    pairs = defaultdict(float)
    seen = set()
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "Cc":
            continue
        if len(tokens) < 4:
            raise CouplingError(f"{path} line {number}: capacitor {tokens[0]} has no value")
        first, second = base(tokens[1]), base(tokens[2])
        value = capacitance(tokens[3], path, number)
        seen.update((first, second))
        if first != second:
            pairs[tuple(sorted((first, second)))] += value

    # refuse a netlist that lacks one of the stack's nets
    for side in SIDES:
        for role in ROLES:
            if net(role, side) not in seen:
                raise CouplingError(f"{path}: no capacitor on {net(role, side)}, so the net is missing")
    return pairs


def sides(pairs):
    """Coupling of each pair of roles on each side, in fF."""
    found = {}
    for first, second in combinations(ROLES, 2):
        found[(first, second)] = {
            side: pairs.get(tuple(sorted((net(first, side), net(second, side)))), 0.0) for side in SIDES
        }
    return found


def limited(found, pair):
    """The limited pair's (larger side, its value, the other side, its value)."""
    values = found[pair]
    larger = max(SIDES, key=lambda side: values[side])
    other = next(side for side in SIDES if side != larger)
    return larger, values[larger], other, values[other]


def table(found):
    header = ("pair", *(f"{side} fF" for side in SIDES), "limit fF")
    rows = []
    for pair, values in found.items():
        if max(values.values()) <= SHOWN_FF:
            continue
        limit = f"{LIMIT_FF:g}" if pair in LIMITED else ""
        rows.append((label(pair), *(f"{values[side]:.2f}" for side in SIDES), limit))
    return textfile.columns(header, rows, left=1)


def verdict(found):
    """Return the exit status and the verdict line, naming the larger side of each limited pair."""
    parts = []
    missed = []
    for pair in LIMITED:
        larger, value, other, other_value = limited(found, pair)
        text = f"{label(pair)} {value:.2f} fF on {larger} ({other} {other_value:.2f} fF)"
        parts.append(text)
        if value > LIMIT_FF:
            missed.append(text)
    if missed:
        return 1, f"coupling: FAIL {'; '.join(missed)}, limit {LIMIT_FF:g} fF a side"
    return 0, f"coupling: pass, {' and '.join(parts)}, limit {LIMIT_FF:g} fF a side"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m crumb.coupling",
        description="capacitance between the driver stack's gate, drain and source nets on each side of an "
        "extracted netlist, held at G1 to G3 and drain to G2",
    )
    parser.add_argument("netlist", help="extracted driver (build/extracted/driver.spice from signoff extract)")
    args = parser.parse_args(argv)
    try:
        found = sides(read(args.netlist))
    except CouplingError as error:
        print(f"coupling: cannot judge: {error}", file=sys.stderr)
        return 2
    status, line = verdict(found)
    print(table(found))
    print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
