"""Via joints of the drawn driver"""

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from crumb import tech as kit
from crumb.layout import inspect

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
# nets that carry DC current or a bias voltage
GUARDED = (
    "VDD", "VS", "VSS", "DP", "DN", "VB1", "T2", "T3", "X2", "X3", "G1P", "G1N", "G2P", "G2N", "G3P", "G3N",
)
LEAST_CUTS = 2
# Each finger of a stack reaches its gate bus, each drain column its Metal1 drain bus and each source column the
# source bus and line that shield the gate buses through one Via1 of the stack primitive's own; the stack current
# takes the column risers, and a gate or a shield carries none.
FINGER_VIA = "Via1"
FINGER_REACH = (0, 2500)


class JointError(Exception):
    pass


@dataclass(frozen=True)
class Joint:
    """The cuts of one via level between one piece of metal below and one above."""

    via: str
    net: str
    cuts: int
    x: float
    y: float
    # index of the piece below and above among the merged pieces of their metals, each cut's centre in nm, and
    # whether it is a stack finger's own Via1
    below: int = field(default=-1, compare=False)
    above: int = field(default=-1, compare=False)
    centres: tuple = field(default=(), compare=False)
    finger: bool = field(default=False, compare=False)


@dataclass
class Extraction:
    """The metals of a layout joined through their vias, the merged pieces of each metal and every joint."""

    l2n: kdb.LayoutToNetlist
    metals: dict
    pieces: dict
    joints: list

    def net(self, metal, x, y):
        """Name of the net of a metal at a point in um, or None where there is no metal."""
        net = self.l2n.probe_net(self.metals[metal], kdb.DPoint(x, y))
        return net.expanded_name() if net is not None else None


def joints(path, tech=None):
    """Every joint of the layout, with the net its metal belongs to by the labels in the top cell."""
    tech = tech or kit.load()
    try:
        layout, cell = inspect.read_layout(path)
    except inspect.LayoutError as error:
        raise JointError(str(error)) from None
    return [joint for joint in extract(layout, cell, tech).joints if not joint.finger]


def extract(layout, cell, tech):
    """Connect the metals of a layout through its vias and find every joint, the stacks' finger Via1 included."""
    # connect the metals through the vias, named by the labels on each metal's text layer
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    metals = {}
    for name in METALS:
        metals[name] = l2n.make_layer(layout.layer(*tech.layer(f"{name}.drawing")), name)
        text = l2n.make_text_layer(layout.layer(*tech.layer(f"{name}.text")), f"{name}.text")
        l2n.connect(metals[name])
        l2n.connect(metals[name], text)
    for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
        cuts = l2n.make_layer(layout.layer(*tech.layer(f"{via}.drawing")), via)
        l2n.connect(cuts)
        l2n.connect(metals[lower], cuts)
        l2n.connect(cuts, metals[upper])
    l2n.extract_netlist()

    # group each level's cuts by the pieces of metal they join, and mark the stacks' finger terminals
    flat = {name: inspect.region(layout, cell, tech, f"{name}.drawing").merged() for name in METALS + VIAS}
    fingers = kdb.Region()
    for row in inspect.region(layout, cell, tech, "Activ.drawing").merged().each():
        box = row.bbox()
        if row.is_box() and box.width() > 20_000:
            fingers.insert(box.enlarged(*FINGER_REACH))
    in_fingers = flat[FINGER_VIA].inside(fingers)
    pieces = {name: list(flat[name].each()) for name in METALS}
    found = []
    for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
        uppers = {polygon: index for index, polygon in enumerate(pieces[upper])}
        for below, piece in enumerate(pieces[lower]):
            inside = flat[via].interacting(kdb.Region(piece))
            if inside.is_empty():
                continue
            joined = 0
            for top in flat[upper].interacting(inside).each():
                shared = inside.interacting(kdb.Region(top))
                joined += shared.count()
                first = next(iter(shared.each())).bbox().center()
                centre = shared.bbox().center()
                net = l2n.probe_net(metals[lower], kdb.DPoint(first.x / 1000, first.y / 1000))
                name = net.expanded_name() if net is not None else "?"
                centres = tuple((cut.bbox().center().x, cut.bbox().center().y) for cut in shared.each())
                finger = via == FINGER_VIA and (shared - in_fingers).is_empty()
                found.append(Joint(
                    via, name, shared.count(), centre.x / 1000, centre.y / 1000, below, uppers[top], centres, finger,
                ))
            if joined < inside.count():
                centre = next(iter(inside.each())).bbox().center()
                raise JointError(f"{via} at {centre.x / 1000:g}, {centre.y / 1000:g} um has no {upper} above")
    return Extraction(l2n, metals, pieces, found)


def single(found, nets=GUARDED, least=LEAST_CUTS):
    """Joints on the guarded nets with fewer cuts than least."""
    return [joint for joint in found if joint.net in nets and joint.cuts < least]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crumb.layout.joints", description="cuts a level at every joint")
    parser.add_argument("gds", help="the driver's layout")
    args = parser.parse_args(argv)
    try:
        found = joints(args.gds)
    except (JointError, kit.KitError) as error:
        print(f"joints: {error}", file=sys.stderr)
        return 2
    guarded = [joint for joint in found if joint.net in GUARDED]
    if not guarded:
        print(f"joints: no joint on {', '.join(GUARDED)}; the labels are missing", file=sys.stderr)
        return 2
    short = single(found)
    for joint in short:
        print(f"joints: {joint.net} {joint.via} at {joint.x:g}, {joint.y:g} um holds {joint.cuts} cut(s)")
    print(f"joints: {len(guarded)} joints on supply and bias nets, {len(short)} with fewer than {LEAST_CUTS} cuts")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
