"""Metal and via drawing for assembled blocks"""

from dataclasses import dataclass

import klayout.db as kdb

from crumb.layout.common import snap_down, snap_up

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


@dataclass(frozen=True)
class Via:
    name: str
    size: int
    space: int
    below: int
    above: int


# Enclosures are taken on every side, so the end-cap rules hold in both directions.
VIAS = {
    ("Metal1", "Metal2"): Via("Via1", 190, 290, 50, 60),
    ("Metal2", "Metal3"): Via("Via2", 190, 290, 60, 60),
    ("Metal3", "Metal4"): Via("Via3", 190, 290, 60, 60),
    ("Metal4", "Metal5"): Via("Via4", 190, 290, 60, 60),
    ("Metal5", "TopMetal1"): Via("TopVia1", 420, 420, 100, 420),
    ("TopMetal1", "TopMetal2"): Via("TopVia2", 900, 1060, 500, 500),
}

# least width and area of a pad on each metal
WIDTH = {
    "Metal1": 300, "Metal2": 300, "Metal3": 300, "Metal4": 300, "Metal5": 300, "TopMetal1": 1640, "TopMetal2": 2000,
}
AREA = {"Metal1": 90_000, "Metal2": 144_000, "Metal3": 144_000, "Metal4": 144_000, "Metal5": 144_000}

# current a via carries and a metal carries per um of width, from the process specification's section 2.15
VIA_MA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
METAL_MA_PER_UM = {
    "Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0, "TopMetal2": 16.0,
}


def span(low, high):
    """Metals from low to high, both included."""
    first, last = METALS.index(low), METALS.index(high)
    if first > last:
        first, last = last, first
    return METALS[first:last + 1]


def fill(lo, hi, size, space, grid=5):
    """Starts of as many vias as fit between lo and hi, centred on the grid."""
    pitch = size + space
    count = (hi - lo + space) // pitch
    if count < 1:
        return []
    total = count * size + (count - 1) * space
    start = snap_down(lo + (hi - lo - total) // 2, grid)
    return [start + index * pitch for index in range(count)]


def grown(box, least, area=0):
    """The box grown about its centre to at least least on each side, then along its longer side to area."""
    grow_x = max(0, snap_up((least - box.width() + 1) // 2, 5))
    grow_y = max(0, snap_up((least - box.height() + 1) // 2, 5))
    box = kdb.Box(box.left - grow_x, box.bottom - grow_y, box.right + grow_x, box.top + grow_y)
    if box.width() * box.height() < area:
        if box.width() >= box.height():
            extra = snap_up((-(-area // box.height()) - box.width() + 1) // 2, 5)
            box = kdb.Box(box.left - extra, box.bottom, box.right + extra, box.top)
        else:
            extra = snap_up((-(-area // box.width()) - box.height() + 1) // 2, 5)
            box = kdb.Box(box.left, box.bottom - extra, box.right, box.top + extra)
    return box


class Wiring:
    """Draws metal, via blocks and labels into one cell, and counts the vias it draws."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.counts = {}

    def metal(self, name, x0, y0, x1, y1):
        box = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.drawing.box(f"{name}.drawing", box.left, box.bottom, box.right, box.top)
        return box

    def wire(self, name, points, width):
        """A path of horizontal and vertical segments with square ends half a width past each point."""
        half = width // 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{name} wire segment {xa},{ya} to {xb},{yb} is not straight")
            self.metal(name, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def vias(self, box, low, high):
        """Fill box with vias on every level from low to high, with pads on each metal; return the vias drawn."""
        metals = span(low, high)
        drawn = {}
        pads = {metal: box if box.area() > 0 else kdb.Box() for metal in metals}
        for lower, upper in zip(metals, metals[1:]):
            via = VIAS[(lower, upper)]
            enclosure = max(via.below, via.above)
            inner = box.enlarged(-enclosure, -enclosure)
            xs = fill(inner.left, inner.right, via.size, via.space)
            ys = fill(inner.bottom, inner.top, via.size, via.space)
            # centre one via where none fits, and grow the two pads round it
            xs = xs or [snap_down(box.center().x - via.size // 2, 5)]
            ys = ys or [snap_down(box.center().y - via.size // 2, 5)]
            cut = kdb.Box(min(xs), min(ys), max(xs) + via.size, max(ys) + via.size)
            pads[lower] = pads[lower] + cut.enlarged(via.below, via.below)
            pads[upper] = pads[upper] + cut.enlarged(via.above, via.above)
            for x in xs:
                for y in ys:
                    self.drawing.box(f"{via.name}.drawing", x, y, x + via.size, y + via.size)
            drawn[via.name] = len(xs) * len(ys)
            self.counts[via.name] = self.counts.get(via.name, 0) + len(xs) * len(ys)
        for metal, pad in pads.items():
            pad = grown(pad, WIDTH[metal], AREA.get(metal, 0))
            self.metal(metal, pad.left, pad.bottom, pad.right, pad.top)
        return drawn

    def joint(self, x, y, low, high, along="x"):
        """A via block of at least two cuts a level from low to high, in a row along x or y, centred on a point."""
        metals = span(low, high)
        levels = [VIAS[pair] for pair in zip(metals, metals[1:])]
        length = max(2 * via.size + via.space + 2 * max(via.below, via.above) for via in levels)
        across = max(via.size for via in levels)
        half_length, half_across = length // 2, across // 2
        if along == "x":
            box = kdb.Box(x - half_length, y - half_across, x + half_length, y + half_across)
        else:
            box = kdb.Box(x - half_across, y - half_length, x + half_across, y + half_length)
        drawn = self.vias(box, low, high)
        single = [name for name, count in drawn.items() if count < 2]
        if single:
            raise ValueError(f"joint at {x}, {y} holds one {', '.join(single)}")
        return drawn

    def via_at(self, x, y, low, high, width=None, height=None):
        """A via block centred on a point, one via wide unless width or height say more."""
        half_w = (width or 0) // 2
        half_h = (height or 0) // 2
        return self.vias(kdb.Box(x - half_w, y - half_h, x + half_w, y + half_h), low, high)

    def pin(self, label, name, box):
        self.metal(name, box.left, box.bottom, box.right, box.top)
        self.drawing.pin(label, name, box.left, box.bottom, box.right, box.top)

    def label(self, layer, text, x, y):
        self.drawing.text(layer, text, snap_down(x, 5), snap_down(y, 5))
