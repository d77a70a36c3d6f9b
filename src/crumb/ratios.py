"""Ladder tap ratios from the drawn layout"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from crumb import rppd, spice
from crumb import tech as kit
from crumb.layout import inspect

HEADS = ("GatPoly.drawing", "Cont.drawing", "Metal1.drawing")
TOLERANCE = 0.01


class RatioError(Exception):
    pass


@dataclass
class Drawn:
    """The rppd units of a drawn ladder as (w um, l um, net, net), and the units whose heads share a net."""

    units: list = field(default_factory=list)
    shorted: list = field(default_factory=list)


@dataclass
class Schematic:
    ports: list
    units: list
    bodies: set


@dataclass
class Ladder:
    """End-to-end resistance and the ratio of each inner tap, by its index among the taps."""

    r_kohm: float
    ratios: dict
    shorted: int = 0


def read_schematic(path):
    """Ports and rppd units (w um, l um, net, net) of the subcircuit in a ladder's netlist."""
    try:
        lines = spice.logical_lines(Path(path).read_text())
    except OSError as error:
        raise RatioError(f"{path}: {error.strerror}") from None
    except spice.SpiceError as error:
        raise RatioError(f"{path}: {error}") from None
    ports = None
    units = []
    bodies = set()
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise RatioError(f"{path}: more than one subcircuit")
            ports = [token for token in tokens[2:] if "=" not in token]
        elif keyword.startswith("x") and ports is not None:
            nodes = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
            if len(nodes) != 4 or nodes[3].lower() != "rppd" or "w" not in params or "l" not in params:
                raise RatioError(f"{path}: not an rppd unit with w and l: {line}")
            try:
                w, l = (spice.parse_value(params[key]) * 1e6 for key in ("w", "l"))
            except spice.SpiceError as error:
                raise RatioError(f"{path}: {error} on the line {line}") from None
            units.append((w, l, nodes[0], nodes[1]))
            bodies.add(nodes[2])
        elif keyword not in (".ends", ".end") and ports is not None:
            raise RatioError(f"{path}: element not understood: {line}")
    if ports is None or not units:
        raise RatioError(f"{path}: no subcircuit with rppd units")
    return Schematic(ports=ports, units=units, bodies=bodies)


def head_nets(layout, cell, tech):
    """Connect head poly, contacts and Metal1, named by the Metal1 labels; return the extractor and poly layer."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in HEADS:
        index = layout.find_layer(*tech.layer(name))
        layers[name] = extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)
        extractor.connect(layers[name])
    for lower, upper in zip(HEADS, HEADS[1:]):
        extractor.connect(layers[lower], layers[upper])
    index = layout.find_layer(*tech.layer("Metal1.text"))
    labels = extractor.make_text_layer(index, "labels") if index is not None else extractor.make_text_layer("labels")
    extractor.connect(layers["Metal1.drawing"], labels)
    extractor.extract_netlist()
    return extractor, layers["GatPoly.drawing"]


def drawn_string(path, tech):
    """Measure every rppd body of the layout and find the head net at each of its ends."""
    try:
        layout, cell = inspect.read_layout(path)
    except inspect.LayoutError as error:
        raise RatioError(str(error)) from None
    bodies = inspect.region(layout, cell, tech, "PolyRes.drawing").merged()
    if bodies.is_empty():
        raise RatioError(f"{path}: no rppd body (PolyRes)")
    extractor, poly = head_nets(layout, cell, tech)
    heads = inspect.region(layout, cell, tech, "GatPoly.drawing").merged()
    dbu = layout.dbu

    drawn = Drawn()
    for body in bodies.each():
        box = body.bbox()
        where = f"{box.left * dbu:g}, {box.bottom * dbu:g} um"
        if not body.is_box():
            raise RatioError(f"{path}: rppd body at {where} is not a rectangle")

        # find a head on each short edge
        ends = [piece.bbox() for piece in heads.interacting(kdb.Region(box.enlarged(1, 1))).each()]
        vertical = all(end.bottom >= box.top or end.top <= box.bottom for end in ends)
        horizontal = all(end.left >= box.right or end.right <= box.left for end in ends)
        if len(ends) != 2 or not (vertical or horizontal):
            raise RatioError(f"{path}: rppd body at {where} has {len(ends)} head(s), not one at each end")
        width, length = (box.width(), box.height()) if vertical else (box.height(), box.width())

        nets = []
        for end in ends:
            centre = end.center()
            net = extractor.probe_net(poly, kdb.DPoint(centre.x * dbu, centre.y * dbu))
            if net is None:
                raise RatioError(f"{path}: no net in the head at {centre.x * dbu:g}, {centre.y * dbu:g} um")
            nets.append(net.name or f"#{net.cluster_id}")
        unit = (width * dbu, length * dbu, nets[0], nets[1])
        (drawn.shorted if nets[0] == nets[1] else drawn.units).append(unit)
    return drawn


def walk(units, taps, model, where):
    """Resistance from the first tap to each net along a single string of units; return (ohm, ratios)."""
    left = list(units)
    node = taps[0]
    below = {node: 0.0}
    while left:
        touching = [unit for unit in left if node in unit[2:]]
        if len(touching) != 1:
            raise RatioError(f"{where}: net {node} joins {len(touching)} further units, not a single string")
        unit = touching[0]
        left.remove(unit)
        total = below[node] + model.resistance(unit[0], unit[1])
        node = unit[3] if unit[2] == node else unit[2]
        below[node] = total
    if node != taps[-1]:
        raise RatioError(f"{where}: the string runs from {taps[0]} to {node}, not to the last tap {taps[-1]}")
    missing = [tap for tap in taps if tap not in below]
    if missing:
        raise RatioError(f"{where}: tap {missing[0]} is not on the string")
    return below[node], {index: below[tap] / below[node] for index, tap in enumerate(taps[1:-1], start=1)}


def load_model(process):
    try:
        return kit.load(), rppd.read(process)
    except (kit.KitError, rppd.ModelError) as error:
        raise RatioError(str(error)) from None


def hand_figures(path, process="typ"):
    """End-to-end resistance and inner tap ratios of a drawn ladder from the kit's rppd model.

    Only the port order is read from the netlist beside the layout; the units, their sizes
    and their joints come from the drawing.
    """
    tech, model = load_model(process)
    drawn = drawn_string(path, tech)
    order = read_schematic(Path(path).with_suffix(".spice")).ports
    nets = {net for unit in drawn.units for net in unit[2:]}
    taps = [port for port in order if port in nets]
    if len(taps) < 2:
        raise RatioError(f"{path}: {len(taps)} of the ports {', '.join(order)} lie on the string")
    ohms, ratios = walk(drawn.units, taps, model, path)
    return Ladder(r_kohm=ohms / 1000, ratios=ratios, shorted=len(drawn.shorted))


def schematic_figures(path, process="typ"):
    """End-to-end resistance and inner tap ratios of a ladder's netlist from the kit's rppd model."""
    _, model = load_model(process)
    schematic = read_schematic(path)
    taps = [port for port in schematic.ports if port not in schematic.bodies]
    if len(taps) < 2:
        raise RatioError(f"{path}: {len(taps)} taps")
    ohms, ratios = walk(schematic.units, taps, model, path)
    return Ladder(r_kohm=ohms / 1000, ratios=ratios)


def named(cell, ladder):
    figures = {f"{cell}_r_kohm": ladder.r_kohm}
    figures.update({f"{cell}_ratio_{index}": ratio for index, ratio in ladder.ratios.items()})
    return figures


def compare(hand, bench, ratio_tolerance=0.005, r_tolerance=0.01):
    """List every figure where the hand figures and the bench's differ by more than the tolerance."""
    misses = []
    for name, expected in hand.items():
        tolerance = r_tolerance if name.endswith("_r_kohm") else ratio_tolerance
        if name not in bench:
            misses.append(f"{name}: missing from the bench")
            continue
        measured = bench[name]
        if expected <= 0 or measured <= 0:
            misses.append(f"{name}: hand {expected:.6g}, bench {measured:.6g}, not both positive")
        elif abs(measured - expected) > tolerance * expected:
            misses.append(f"{name}: hand {expected:.6g}, bench {measured:.6g}, {abs(measured / expected - 1):.2%} apart")
    return misses


def check(path, tolerance=TOLERANCE):
    """Hold the drawn ladder's tap ratios and resistance to its netlist; return (passed, lines)."""
    path = Path(path)
    if not path.is_file():
        raise RatioError(f"{path}: no such file")
    drawn = hand_figures(path)
    design = schematic_figures(path.with_suffix(".spice"))
    lines = []
    passed = True
    if drawn.shorted:
        lines.append(f"{drawn.shorted} unit(s) with both heads on one net")
    if sorted(drawn.ratios) != sorted(design.ratios):
        return False, lines + [f"ladder ratio off: {len(drawn.ratios)} inner taps drawn, {len(design.ratios)} in the netlist"]

    # each tap ratio, then the end-to-end resistance
    pairs = [(f"tap {index} ratio", drawn.ratios[index], design.ratios[index]) for index in sorted(design.ratios)]
    pairs.append(("resistance (kohm)", drawn.r_kohm, design.r_kohm))
    for what, value, expected in pairs:
        error = value / expected - 1
        line = f"{what}: drawn {value:.6g}, netlist {expected:.6g} ({error:+.3%})"
        if abs(error) > tolerance:
            passed = False
            line = f"ladder ratio off: {line}" if "ratio" in what else f"ladder resistance off: {line}"
        lines.append(line)
    return passed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m crumb.ratios",
        description="end-to-end resistance and tap ratios of drawn ladders from the kit's rppd model; "
        "the port order is read from the netlist beside each layout",
    )
    parser.add_argument("layouts", nargs="+", help="GDS of a ladder, with its .spice beside it")
    parser.add_argument("--process", default="typ", choices=rppd.PROCESSES, help="resistor corner (default typ)")
    args = parser.parse_args(argv)
    for path in args.layouts:
        try:
            hand = hand_figures(path, args.process)
        except RatioError as error:
            print(f"ratios: {error}", file=sys.stderr)
            return 1
        cell = Path(path).stem
        for name, value in named(cell, hand).items():
            print(f"{name} = {value:.6g}")
        if hand.shorted:
            print(f"{cell}_shorted_units = {hand.shorted}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
