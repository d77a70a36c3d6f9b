"""Guard ring continuity check"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from crumb.layout import inspect
from crumb.layout.common import to_nm
from crumb.layout.inspect import LayoutError

KINDS = ("ptap", "ntap")
DEVICE = {"ptap": "NMOS", "ntap": "PMOS"}


@dataclass
class Verdict:
    passed: bool
    lines: list = field(default_factory=list)


@dataclass
class Layers:
    activ: kdb.Region
    poly: kdb.Region
    cont: kdb.Region
    metal: kdb.Region
    nwell: kdb.Region
    taps: dict


def read_layers(layout, cell, tech):
    """Drawn layers, with the tap diffusion of each kind: under pSD outside NWell, or in NWell outside pSD."""

    def layer(name):
        return inspect.region(layout, cell, tech, name)

    activ = layer("Activ.drawing")
    psd = layer("pSD.drawing")
    nwell = layer("NWell.drawing")
    taps = {"ptap": (activ & psd) - nwell, "ntap": (activ & nwell) - psd}
    return Layers(
        activ=activ,
        poly=layer("GatPoly.drawing"),
        cont=layer("Cont.drawing"),
        metal=layer("Metal1.drawing"),
        nwell=nwell,
        taps=taps,
    )


def enclosed(polygon, gates):
    """Gates lying inside any hole of the polygon."""
    found = kdb.Region()
    for index in range(polygon.holes()):
        found += gates.inside(kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index)))))
    return found.merged()


def enclosed_by(region, gates):
    found = kdb.Region()
    for polygon in region.merged().each():
        found += enclosed(polygon, gates)
    return found.merged()


def place(box):
    return f"x {box.left / 1000:g} to {box.right / 1000:g} um"


def judge_metal(metal, gates):
    """Line on the Metal1 lying on a tap piece: closed round every one of the gates, or not."""
    total = gates.count()
    pieces = metal.merged().count()
    inside = enclosed_by(metal, gates).count()
    if inside == total:
        return f"ring: Metal1 closed round {total} gates"
    if inside == 0:
        return f"ring open: Metal1 makes no closed loop round the gates ({pieces} piece(s) found)"
    return f"ring open: Metal1 loop holds {inside} of {total} gates ({pieces} piece(s) found)"


def judge_contacts(diffusion, metal, cont, kind, reach_nm):
    ties = cont.inside(metal)
    if ties.is_empty():
        return f"ring open: Cont: no contact ties Metal1 to the {kind} diffusion"
    if not (diffusion - ties.sized(reach_nm)).is_empty():
        return (
            f"ring open: Cont: {kind} diffusion lies over {reach_nm / 1000:g} um from a contact "
            f"({ties.count()} contacts found)"
        )
    return f"ring: {ties.count()} contacts tie Metal1 to the {kind} diffusion"


def check_kind(kind, layers, gates, bulk_gates, reach_nm):
    """Lines on one kind of tap: each closed loop with its metal and contacts, and every gate it must enclose."""
    tap = layers.taps[kind] - layers.poly
    lines = []
    if tap.is_empty():
        return [f"ring open: no {kind} diffusion round the {bulk_gates.count()} {DEVICE[kind]} gates"]

    # The gates a ring kind must enclose: those whose bulk it ties, and those within its extent.
    extent = kdb.Region(tap.bbox())
    required = (bulk_gates + gates.overlapping(extent)).merged()
    pieces = sorted(tap.merged().each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    held = kdb.Region()
    loops = 0
    for polygon in pieces:
        piece = kdb.Region(polygon)
        inside = enclosed(polygon, gates)
        spanned = gates.overlapping(kdb.Region(polygon.bbox()))

        # A piece that spans gates it does not hold is a cut ring, even when another loop holds them.
        stray = spanned - inside
        if not stray.is_empty():
            lines.append(
                f"ring open: {kind} diffusion at {place(polygon.bbox())} spans {stray.count()} gates "
                "but is not closed round them"
            )
        if inside.is_empty():
            continue

        # judge the loop, its metal and its contacts
        loops += 1
        held += inside
        metal = layers.metal & piece
        lines.append(f"ring: {kind} diffusion closed round {inside.count()} gates at {place(polygon.bbox())}")
        lines.append(judge_metal(metal, inside))
        lines.append(judge_contacts(piece, metal, layers.cont, kind, reach_nm))

    # every required gate inside some loop
    missing = required - held.merged()
    total = required.count()
    if total == 0:
        lines.append(f"ring: {kind} diffusion spans no gate and ties none ({len(pieces)} piece(s) found)")
    elif loops == 0:
        metal = layers.metal & tap
        lines.append(f"ring open: {kind} diffusion makes no closed loop ({len(pieces)} piece(s) found)")
        lines.append(judge_metal(metal, required))
        lines.append(judge_contacts(tap, metal, layers.cont, kind, reach_nm))
    elif not missing.is_empty():
        held_count = total - missing.count()
        verb = "loop holds" if loops == 1 else f"{loops} loops hold"
        lines.append(f"ring open: {kind} diffusion {verb} {held_count} of {total} gates ({len(pieces)} piece(s) found)")
    return lines


def check(path, tech):
    """Return the verdict on a layout's guard rings; raise LayoutError when the check cannot run."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout, cell = inspect.read_layout(path)
    layers = read_layers(layout, cell, tech)

    # find gates off the taps
    tap_activ = layers.taps["ptap"] | layers.taps["ntap"]
    gates = (layers.poly & (layers.activ - tap_activ)).merged()
    if gates.is_empty():
        raise LayoutError(f"{path}: no transistor gate found (GatPoly over Activ)")
    if tap_activ.is_empty():
        raise LayoutError(f"{path}: no tap diffusion found (Activ under pSD, or in NWell outside pSD)")

    # split gates by the tap that ties their bulk
    pmos = gates.overlapping(layers.nwell)
    bulk = {"ptap": gates - pmos, "ntap": pmos}

    # judge every kind drawn or needed
    reach_nm = to_nm(tech.rule("LU_d"))
    lines = []
    for kind in KINDS:
        if not layers.taps[kind].is_empty() or not bulk[kind].is_empty():
            lines += check_kind(kind, layers, gates, bulk[kind], reach_nm)
    passed = not any(line.startswith("ring open") for line in lines)
    return Verdict(passed=passed, lines=lines)
