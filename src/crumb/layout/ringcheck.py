"""Guard ring continuity check"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from crumb.layout import inspect
from crumb.layout.common import to_nm
from crumb.layout.inspect import LayoutError


@dataclass
class Loop:
    """The loop of one layer that holds the most gates."""

    layer: str
    pieces: int
    polygon: kdb.Polygon | None = None
    enclosed: int = 0


@dataclass
class Verdict:
    kind: str
    gates: int
    passed: bool
    looped: bool
    lines: list = field(default_factory=list)


@dataclass
class Layers:
    activ: kdb.Region
    poly: kdb.Region
    cont: kdb.Region
    metal: kdb.Region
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
        taps=taps,
    )


def hole_region(polygon, index):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))


def best_loop(region, gates, layer):
    pieces = region.merged()
    loop = Loop(layer=layer, pieces=pieces.count())
    for polygon in pieces.each():
        for index in range(polygon.holes()):
            inside = gates.inside(hole_region(polygon, index)).count()
            if loop.polygon is None or inside > loop.enclosed:
                loop.polygon = polygon
                loop.enclosed = inside
    return loop


def describe(loop, total):
    if loop.polygon is not None and loop.enclosed == total:
        return True, f"ring: {loop.layer} closed round {total} gates"
    if loop.polygon is None:
        return False, f"ring open: {loop.layer} makes no closed loop ({loop.pieces} piece(s) found)"
    return False, f"ring open: {loop.layer} loop holds {loop.enclosed} of {total} gates ({loop.pieces} piece(s) found)"


def describe_contacts(ties, uncovered, kind, reach_nm):
    if ties == 0:
        return False, f"ring open: Cont: no contact ties Metal1 to the {kind} diffusion"
    if uncovered:
        return False, (
            f"ring open: Cont: {kind} diffusion lies over {reach_nm / 1000:g} um from a contact "
            f"({ties} contacts found)"
        )
    return True, f"ring: {ties} contacts tie Metal1 to the {kind} diffusion"


def check_kind(kind, layers, gates, reach_nm):
    """Check one kind of tap: its diffusion loop, the Metal1 loop lying on it, and the contacts between."""
    total = gates.count()
    tap = layers.taps[kind] - layers.poly
    diffusion = best_loop(tap, gates, f"{kind} diffusion")
    diffusion_ok, diffusion_line = describe(diffusion, total)

    # Judge the metal on the closed diffusion piece only, so that metal lying on other
    # taps cannot close the loop; with no closed piece, judge it on all tap diffusion.
    base = kdb.Region(diffusion.polygon) if diffusion_ok else tap
    on_ring = layers.metal & base
    metal_ok, metal_line = describe(best_loop(on_ring, gates, "Metal1"), total)

    # find contacts under the ring metal
    ties = layers.cont.inside(on_ring)
    uncovered = not (base - ties.sized(reach_nm)).is_empty()
    contacts_ok, contacts_line = describe_contacts(ties.count(), uncovered, kind, reach_nm)

    return Verdict(
        kind=kind,
        gates=total,
        passed=diffusion_ok and metal_ok and contacts_ok,
        looped=diffusion.polygon is not None,
        lines=[diffusion_line, metal_line, contacts_line],
    )


def check(path, tech):
    """Return the verdict on a layout's guard ring; raise LayoutError when the check cannot run."""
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
    present = [kind for kind, tap in layers.taps.items() if not tap.is_empty()]
    if not present:
        raise LayoutError(f"{path}: no tap diffusion found (Activ under pSD, or in NWell outside pSD)")

    # pass on the first kind that closes
    reach_nm = to_nm(tech.rule("LU_d"))
    verdicts = [check_kind(kind, layers, gates, reach_nm) for kind in present]
    for verdict in verdicts:
        if verdict.passed:
            return verdict

    # report the kinds that came nearest
    nearest = [verdict for verdict in verdicts if verdict.looped] or verdicts
    lines = [line for verdict in nearest for line in verdict.lines]
    return Verdict(kind=nearest[0].kind, gates=nearest[0].gates, passed=False, looped=False, lines=lines)
