"""Bench deck checks"""

import math

from crumb import spice

# a return stiffer than this ties the centre tap to ground
RETURN_OHMS = 1.0


class BenchCheckError(Exception):
    pass


def elements(text):
    """Element lines of a deck as (name, nodes, value), control blocks left out."""
    found = []
    inside_control = False
    for line in spice.logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".control":
            inside_control = True
        elif keyword == ".endc":
            inside_control = False
        elif not inside_control and not keyword.startswith("."):
            # SPICE node names are not case-sensitive
            tokens = line.split()
            found.append((tokens[0], [node.lower() for node in tokens[1:3]], tokens[3] if len(tokens) > 3 else ""))
    return found


def centre_tap(text, halves=("LO1", "LO2"), ground="GND"):
    """Return the centre-tap node of the output balun and the resistance of its return to ground."""
    lines = {name.upper(): (nodes, value) for name, nodes, value in elements(text)}
    missing = [half for half in halves if half.upper() not in lines]
    if missing:
        raise BenchCheckError(f"output balun half {', '.join(missing)} not in the deck")
    shared = set(lines[halves[0].upper()][0]) & set(lines[halves[1].upper()][0])
    if len(shared) != 1:
        raise BenchCheckError(f"{halves[0]} and {halves[1]} share {len(shared)} nodes, not one centre tap")
    tap = shared.pop()
    grounds = {ground.lower(), "0"}
    if tap.lower() in grounds:
        return tap, 0.0
    returns = []
    for name, (nodes, value) in lines.items():
        if name.startswith("R") and tap in nodes and ({node.lower() for node in nodes} & grounds):
            try:
                returns.append(spice.parse_value(value))
            except spice.SpiceError:
                raise BenchCheckError(f"{name}: value {value!r} is not a number") from None
    if not returns:
        raise BenchCheckError(f"centre tap {tap} has no return to {ground}")
    least = min(returns)
    if least > RETURN_OHMS:
        raise BenchCheckError(f"centre tap {tap} returns to {ground} through {least:g} ohm, not an AC ground")
    return tap, least


def value(name, text):
    try:
        return spice.parse_value(text)
    except spice.SpiceError:
        raise BenchCheckError(f"{name}: value {text!r} is not a number") from None


def input_match(text, halves=("LI1", "LI2"), pins=("INP", "INN"), frequency=2.4e9, quality=10.0,
                most_henries=10e-9, tolerance=0.01):
    """Return (inductor, henries, resistor, ohms) of the series inductor and its loss on each input side.

    Each side must run from the input balun's outer end through one inductor of at most 10 nH and
    one resistor, in either order, to its pin, and the resistor must be the inductor's loss at Q.
    """
    lines = {name.upper(): (name, nodes, text_value) for name, nodes, text_value in elements(text)}
    missing = [half for half in halves if half.upper() not in lines]
    if missing:
        raise BenchCheckError(f"input balun half {', '.join(missing)} not in the deck")
    shared = set(lines[halves[0].upper()][1]) & set(lines[halves[1].upper()][1])
    if len(shared) != 1:
        raise BenchCheckError(f"{halves[0]} and {halves[1]} share {len(shared)} nodes, not one centre tap")

    # count the elements on each node
    touching = {}
    for name, nodes, _ in lines.values():
        for node in nodes:
            touching.setdefault(node, []).append(name)

    found = []
    for half, pin in zip(halves, pins):
        pin = pin.lower()
        end = next(node for node in lines[half.upper()][1] if node not in shared)
        if end == pin:
            raise BenchCheckError(f"{half} ends on {pin.upper()}: no series input inductor")

        # walk from the balun's end to the pin through two elements in series
        path = []
        node = end
        previous = half
        while node != pin and len(path) < 2:
            others = [name for name in touching.get(node, []) if name != previous]
            if len(others) != 1:
                raise BenchCheckError(f"node {node} between {half} and {pin.upper()} joins {len(others)} elements, not one in series")
            previous = others[0]
            path.append(previous)
            nodes = lines[previous.upper()][1]
            node = nodes[1] if nodes[0] == node else nodes[0]
        if node != pin:
            raise BenchCheckError(f"{half} does not reach {pin.upper()} through one inductor and one resistor")

        inductors = [name for name in path if name.upper().startswith("L")]
        resistors = [name for name in path if name.upper().startswith("R")]
        if len(inductors) != 1:
            raise BenchCheckError(f"{half} reaches {pin.upper()} through {', '.join(path)}, with no series input inductor")
        if len(resistors) != 1:
            raise BenchCheckError(f"{inductors[0]} reaches {pin.upper()} with no series resistor for its loss")
        inductor, resistor = inductors[0], resistors[0]
        henries = value(inductor, lines[inductor.upper()][2])
        ohms = value(resistor, lines[resistor.upper()][2])
        if not 0 < henries <= most_henries * (1 + 1e-9):
            raise BenchCheckError(f"{inductor} is {henries * 1e9:g} nH, not above 0 and at most {most_henries * 1e9:g} nH")
        loss = 2 * math.pi * frequency * henries / quality
        if abs(ohms - loss) > tolerance * loss:
            raise BenchCheckError(
                f"{resistor} is {ohms:g} ohm, but {inductor} at Q = {quality:g} and {frequency / 1e9:g} GHz needs {loss:.4g} ohm"
            )
        found.append((inductor, henries, resistor, ohms))
    return found
