"""rppd ladder generator"""

import math
import re
from dataclasses import dataclass, field

from crumb import tech as kit
from crumb import units
from crumb.layout.common import Drawing, snap_down, to_nm
from crumb.layout.stack import ParamError

BODY_NET = "B"
NET_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
INTERNAL_NET = re.compile(r"^n\d+_\d+$", re.IGNORECASE)


@dataclass(frozen=True)
class LadderParams:
    segments: tuple
    unit_r: float
    names: tuple = ()
    tap: bool = True

    @property
    def taps(self):
        return len(self.segments) + 1

    @property
    def units(self):
        return sum(self.segments)


@dataclass(frozen=True)
class Unit:
    """One drawn rppd: width and length in nm, and its resistance at the typical corner."""

    w: int
    l: int
    r: float


def parse_segments(text):
    counts = []
    for part in text.split(","):
        if not part.strip().isdigit():
            raise ParamError("--segments", f"{text!r} is not a list of whole unit counts such as 4,7,8")
        count = int(part)
        if count < 1:
            raise ParamError("--segments", f"every segment needs at least one unit, got {text}")
        counts.append(count)
    if not counts:
        raise ParamError("--segments", "no segment given")
    return tuple(counts)


def parse_names(text, taps):
    names = tuple(part.strip() for part in text.split(","))
    if len(names) != taps:
        raise ParamError("--names", f"{len(names)} name(s) given for {taps} taps")
    seen = set()
    for name in names:
        if not NET_NAME.match(name):
            raise ParamError("--names", f"{name!r} is not a plain SPICE node name")
        if name.lower() == BODY_NET.lower():
            raise ParamError("--names", f"{name} is the substrate port's name")
        if INTERNAL_NET.match(name):
            raise ParamError("--names", f"{name} has the form of an internal net (nJ_K)")
        if name.lower() in seen:
            raise ParamError("--names", f"{name} is given twice")
        seen.add(name.lower())
    return names


def max_units(tech):
    """Most units in one ladder: the stripes of the kit's largest bent rppd."""
    try:
        return int(str(tech.rules["rppd_maxB"])) + 1
    except (KeyError, ValueError):
        raise kit.KitError("rule rppd_maxB missing from the kit's technology file or not a count") from None


@dataclass(frozen=True)
class Request:
    """Ladder parameters with the segment resistance of equal segments and the option that gave the unit."""

    params: LadderParams
    segment_r: float | None
    unit_option: str


def from_options(taps, r, unit_r, segments, names, tap, most):
    """Read the command's options into ladder parameters; most is the largest unit count."""
    if segments is not None:
        if r is not None:
            raise ParamError("--r", "give --r for equal segments or --segments with --unit-r, not both")
        counts = parse_segments(segments)
        if unit_r is None:
            raise ParamError("--unit-r", "--segments counts units, so the unit resistance is needed")
        if taps is not None and taps != len(counts) + 1:
            raise ParamError("--taps", f"{taps} taps do not bound the {len(counts)} segments of --segments")
        if sum(counts) > most:
            raise ParamError("--segments", f"{sum(counts)} units is more than {most}, the stripes of the kit's largest rppd")
        unit = units.resistance(unit_r, "--unit-r")
        segment_r = None
        unit_option = "--unit-r"
    else:
        if taps is None:
            raise ParamError("--taps", "the number of taps is needed")
        if r is None:
            raise ParamError("--r", "the segment resistance is needed (or --segments with --unit-r)")
        if taps < 2:
            raise ParamError("--taps", f"must be at least 2, one at each end, got {taps}")
        if taps - 1 > most:
            raise ParamError("--taps", f"{taps - 1} segments is more than {most}, the stripes of the kit's largest rppd")
        segment_r = units.resistance(r, "--r")
        unit = segment_r if unit_r is None else units.resistance(unit_r, "--unit-r")
        share = segment_r / unit
        count = round(share)
        if count < 1 or abs(share - count) > 1e-6 * share:
            raise ParamError("--unit-r", f"--r {r} is not a whole number of {unit_r} units")
        if count * (taps - 1) > most:
            raise ParamError("--unit-r", f"{count * (taps - 1)} units is more than {most}, the stripes of the kit's largest rppd")
        counts = (count,) * (taps - 1)
        unit_option = "--r" if unit_r is None else "--unit-r"
    chosen = parse_names(names, len(counts) + 1) if names is not None else ()
    params = LadderParams(segments=counts, unit_r=unit, names=chosen, tap=tap)
    return Request(params=params, segment_r=segment_r, unit_option=unit_option)


def unit_limits(tech, model):
    """Least and greatest unit resistance at the kit's minimum width, from its length limits."""
    w = tech.rule("rppd_minW")
    return model.resistance(w, tech.rule("rppd_minL")), model.resistance(w, tech.rule("rppd_maxL"))


def size_unit(request, tech, model):
    """Refuse a unit that the kit cannot draw, and return it at the kit's minimum width."""
    unit_r = request.params.unit_r
    least, most = unit_limits(tech, model)
    if not least <= unit_r <= most:
        raise ParamError(
            request.unit_option,
            f"unit of {unit_r:g} ohm is outside {least:.0f} to {most:.0f} ohm, the rppd of the kit's "
            f"minimum width {tech.rule('rppd_minW'):g} um between its length limits "
            f"{tech.rule('rppd_minL'):g} and {tech.rule('rppd_maxL'):g} um",
        )

    # Round the length to the grid, then keep it inside the kit's limits.
    grid = to_nm(tech.rule("grid"))
    w_um = tech.rule("rppd_minW")
    l_nm = grid * round(model.length(unit_r, w_um) * 1000 / grid)
    l_nm = min(max(l_nm, to_nm(tech.rule("rppd_minL"))), to_nm(tech.rule("rppd_maxL")))
    return Unit(w=to_nm(w_um), l=l_nm, r=model.resistance(w_um, l_nm / 1000))


@dataclass
class Rules:
    grid: int
    contact: int
    bar_least: int
    bar_space: int
    bar_poly_enclosure: int
    poly_contact_enclosure: int
    salblock_poly_enclosure: int
    salblock_contact_space: int
    psd_poly_enclosure: int
    metal_contact_enclosure: int
    metal_endcap: int
    metal_space: int
    poly_space: int
    extblock_psd_space: int
    psd_space: int
    activ_contact_enclosure: int
    psd_activ_enclosure: int
    contact_space: int

    @classmethod
    def from_tech(cls, tech):
        return cls(
            grid=to_nm(tech.rule("grid")),
            contact=to_nm(tech.rule("Cnt_a")),
            bar_least=to_nm(tech.rule("CntB_a1")),
            bar_space=to_nm(tech.rule("CntB_b")),
            bar_poly_enclosure=to_nm(tech.rule("CntB_d")),
            poly_contact_enclosure=to_nm(tech.rule("Cnt_d")),
            salblock_poly_enclosure=to_nm(tech.rule("Sal_c")),
            salblock_contact_space=to_nm(tech.rule("Sal_e")),
            psd_poly_enclosure=to_nm(tech.rule("Rppd_b")),
            metal_contact_enclosure=to_nm(tech.rule("rppd_met_over_cont")),
            metal_endcap=to_nm(tech.rule("M1_c1")),
            metal_space=to_nm(tech.rule("M1_b")),
            poly_space=to_nm(max(tech.rule("Gat_b"), tech.rule("rppd_minPS"))),
            extblock_psd_space=to_nm(tech.rule("EXTB_c")),
            psd_space=to_nm(tech.rule("pSD_b")),
            activ_contact_enclosure=to_nm(tech.rule("Cnt_c")),
            psd_activ_enclosure=to_nm(tech.rule("pSD_c1")),
            contact_space=to_nm(tech.rule("Cnt_b")),
        )

    @property
    def head_poly(self):
        """Poly of a head beyond the body: SalBlock to contact, the contact bar and its enclosure."""
        return self.salblock_contact_space + self.contact + self.poly_contact_enclosure

    @property
    def head_implant(self):
        return self.head_poly + self.psd_poly_enclosure


@dataclass
class Geometry:
    """Head pads as (bottom, top) by unit, the tap pins by name, and the unit pitch."""

    pads: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    pitch: int = 0


def tap_names(params):
    return params.names or tuple(f"T{index}" for index in range(params.taps))


def chain(params):
    """Each unit as (segment, index in segment), in drawing order."""
    return [(segment, index) for segment, count in enumerate(params.segments) for index in range(count)]


def unit_nets(params):
    """The two nets of every unit, from the lower tap side to the upper."""
    names = tap_names(params)
    nets = []
    for segment, count in enumerate(params.segments):
        nodes = [names[segment]] + [f"n{segment}_{index}" for index in range(1, count)] + [names[segment + 1]]
        nets += [(nodes[index], nodes[index + 1]) for index in range(count)]
    return nets


def band(edge, outward, near, far):
    """The span from near to far beyond a body end at edge, going outward (+1 up, -1 down)."""
    return tuple(sorted((edge + outward * near, edge + outward * far)))


def draw_unit(drawing, rules, unit, x):
    """Draw one rppd with its body from y 0 to l and a head beyond each end; return the two pads."""
    w, l = unit.w, unit.l
    if w - 2 * rules.bar_poly_enclosure < rules.bar_least:
        raise kit.KitError(f"a {w / 1000:g} um rppd head holds no contact bar of CntB.a1 {rules.bar_least / 1000:g} um")
    drawing.box("PolyRes.drawing", x, 0, x + w, l)

    # draw both heads as the kit's PCell does: poly, implant, a contact bar at Sal.e from the SalBlock, and a pad
    pads = []
    implant = rules.psd_poly_enclosure
    for outward, edge in ((-1, 0), (1, l)):
        y0, y1 = band(edge, outward, 0, rules.head_poly)
        drawing.box("GatPoly.drawing", x, y0, x + w, y1)
        y0, y1 = band(edge, outward, 0, rules.head_implant)
        drawing.box("pSD.drawing", x - implant, y0, x + w + implant, y1)
        drawing.box("EXTBlock.drawing", x - implant, y0, x + w + implant, y1)
        # Place the bar exactly Sal.e from the SalBlock, because the deck's Rppd.c is a greatest space too.
        near = rules.salblock_contact_space
        y0, y1 = band(edge, outward, near, near + rules.contact)
        drawing.box("Cont.drawing", x + rules.bar_poly_enclosure, y0, x + w - rules.bar_poly_enclosure, y1)
        enclosure = rules.metal_contact_enclosure
        y0, y1 = band(edge, outward, near - enclosure, near + rules.contact + enclosure)
        inset = rules.bar_poly_enclosure - rules.metal_endcap
        pad = (x + inset, y0, x + w - inset, y1)
        drawing.box("Metal1.drawing", *pad)
        pads.append(pad)
    return pads


def joint(geometry, number):
    """Metal1 from unit number to the next, at the top after an even unit and at the bottom after an odd one."""
    end = 1 if number % 2 == 0 else 0
    first, second = geometry.pads[number][end], geometry.pads[number + 1][end]
    return (first[0], first[1], second[2], second[3])


def draw_ladder(params, unit, tech, cell_name):
    """Draw the units side by side, joined head to head in Metal1; return (layout, geometry)."""
    rules = Rules.from_tech(tech)
    drawing = Drawing(tech, cell_name)
    geometry = Geometry()

    # space the units by the poly, contact bar and pad Metal1 rules
    inset = rules.bar_poly_enclosure - rules.metal_endcap
    gap = max(rules.poly_space, rules.bar_space - 2 * rules.bar_poly_enclosure, rules.metal_space - 2 * inset)
    geometry.pitch = unit.w + gap

    # draw every unit
    units = chain(params)
    for number in range(len(units)):
        geometry.pads.append(draw_unit(drawing, rules, unit, number * geometry.pitch))

    # cover all bodies with one SalBlock, EXTBlock and pSD
    right = (len(units) - 1) * geometry.pitch + unit.w
    over = rules.salblock_poly_enclosure
    drawing.box("SalBlock.drawing", -over, 0, right + over, unit.l)
    drawing.box("EXTBlock.drawing", -over, 0, right + over, unit.l)
    implant = rules.psd_poly_enclosure
    drawing.box("pSD.drawing", -implant, 0, right + implant, unit.l)

    # join neighbours at alternate ends, so the current snakes along the row
    for number in range(len(units) - 1):
        drawing.box("Metal1.drawing", *joint(geometry, number))

    # label both ends of the row and every joint between segments
    names = tap_names(params)
    last = len(units) - 1
    geometry.pins[names[0]] = geometry.pads[0][0]
    geometry.pins[names[-1]] = geometry.pads[last][1 if last % 2 == 0 else 0]
    number = -1
    for segment, count in enumerate(params.segments[:-1]):
        number += count
        geometry.pins[names[segment + 1]] = joint(geometry, number)
    for name in names:
        drawing.pin(name, "Metal1", *geometry.pins[name])

    if params.tap:
        psd_top = -rules.head_implant - max(rules.extblock_psd_space, rules.psd_space)
        draw_tap(drawing, rules, psd_top, -implant, right + implant)
    return drawing.layout, geometry


def draw_tap(drawing, rules, psd_top, x0, x1):
    """Draw a substrate tap strip with its implant top at psd_top, labelled B."""
    enclosure = rules.psd_activ_enclosure
    activ_top = snap_down(psd_top - enclosure, rules.grid)
    contact_top = activ_top - rules.activ_contact_enclosure
    contact_bottom = contact_top - rules.contact
    activ_bottom = contact_bottom - rules.activ_contact_enclosure
    activ_x0, activ_x1 = x0 + enclosure, x1 - enclosure
    drawing.box("Activ.drawing", activ_x0, activ_bottom, activ_x1, activ_top)
    drawing.box("pSD.drawing", x0, activ_bottom - enclosure, x1, activ_top + enclosure)

    # draw contacts and metal
    pitch = rules.contact + rules.contact_space
    inner = activ_x1 - activ_x0 - 2 * rules.activ_contact_enclosure
    count = max(1, (inner + rules.contact_space) // pitch)
    span = count * rules.contact + (count - 1) * rules.contact_space
    start = snap_down(activ_x0 + (activ_x1 - activ_x0 - span) // 2, rules.grid)
    for index in range(count):
        x = start + index * pitch
        drawing.box("Cont.drawing", x, contact_bottom, x + rules.contact, contact_top)
    metal = (activ_x0, contact_bottom - rules.metal_endcap, activ_x1, contact_top + rules.metal_endcap)
    drawing.box("Metal1.drawing", *metal)
    drawing.pin(BODY_NET, "Metal1", *metal)


def netlist(params, unit, cell_name):
    """Return the subcircuit: one rppd per unit, in series from the first tap to the last."""
    names = tap_names(params)
    w = f"{unit.w / 1000:g}u"
    l = f"{unit.l / 1000:g}u"
    segments = ",".join(str(count) for count in params.segments)
    lines = [
        f"* {cell_name}: rppd ladder, {params.taps} taps, segments of {segments} unit(s), "
        f"unit w={w} l={l} ({unit.r:.1f} ohm at typical)",
        "* written by crumb prim ladder",
        f".subckt {cell_name} {' '.join(names)} {BODY_NET}",
    ]
    for (segment, index), (lower, upper) in zip(chain(params), unit_nets(params)):
        lines.append(f"XR{segment}_{index} {lower} {upper} {BODY_NET} rppd w={w} l={l} m=1 b=0")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def format_ohms(value):
    """A resistance for a file name: 2000 as 2k, 2500 as 2p5k, 637 as 637."""
    suffix, scale = next((suffix, scale) for suffix, scale in (("meg", 1e6), ("k", 1e3), ("", 1.0)) if value >= scale or not suffix)
    return f"{value / scale:.6g}{suffix}".replace(".", "p")


def default_name(request):
    params, segment_r = request.params, request.segment_r
    if segment_r is not None:
        name = f"ladder_{params.taps}x{format_ohms(segment_r)}"
        if not math.isclose(segment_r, params.unit_r):
            name += f"_u{format_ohms(params.unit_r)}"
        return name
    segments = "_".join(str(count) for count in params.segments)
    return f"ladder_s{segments}x{format_ohms(params.unit_r)}"
