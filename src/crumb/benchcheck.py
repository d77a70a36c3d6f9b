"""Bench deck checks"""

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
