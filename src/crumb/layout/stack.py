"""Stacked NMOS generator"""

import math
from dataclasses import dataclass, field

from crumb.layout.common import Drawing, snap_down, snap_up, to_nm

MERGED = "merged"
CONTACTED = "contacted"

BUS_NM = 500
GATE_BUS_MIN_LENGTH_NM = 1000
TAP_OVERHANG_NM = 200
ABOVE = 1
BELOW = -1


class ParamError(Exception):
    def __init__(self, param, message):
        super().__init__(f"{param}: {message}")
        self.param = param


@dataclass(frozen=True)
class StackParams:
    n: int
    w: float
    fingers: int
    style: str
    l: float = 0.13
    tap: bool = True
    strap: float | None = None
    shield: bool = False


def check_params(params, tech):
    """Refuse parameters that the kit's devices or our rules cannot draw cleanly."""
    grid_nm = to_nm(tech.rule("grid"))
    min_w = tech.rule("nmos_minW")
    min_l = tech.rule("nmos_minL")
    narrow_nm = to_nm(tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"))

    if params.style not in (MERGED, CONTACTED):
        raise ParamError("--merged/--contacted", f"style must be merged or contacted, got {params.style}")
    if not 1 <= params.n <= 4:
        raise ParamError("--n", f"must be 1 to 4, got {params.n}")
    if params.fingers < 1:
        raise ParamError("--fingers", f"must be at least 1, got {params.fingers}")

    w_nm = params.w * 1000
    if not math.isfinite(w_nm) or w_nm < to_nm(min_w) - 1e-6:
        raise ParamError("--w", f"finger width {params.w} um is below the kit's minimum {min_w:g} um")
    if abs(w_nm - round(w_nm)) > 1e-6 or round(w_nm) % grid_nm:
        raise ParamError("--w", f"finger width {params.w} um is off the {grid_nm} nm grid")
    if round(w_nm) < narrow_nm and round(w_nm) % 10:
        raise ParamError(
            "--w",
            f"finger width {params.w} um is below {narrow_nm / 1000:g} um and not a multiple of 10 nm "
            "(the kit's devices are drawn without contacts there)",
        )

    l_nm = params.l * 1000
    if not math.isfinite(l_nm) or l_nm < to_nm(min_l) - 1e-6:
        raise ParamError("--l", f"gate length {params.l} um is below the kit's minimum {min_l:g} um")
    if abs(l_nm - round(l_nm)) > 1e-6 or round(l_nm) % grid_nm:
        raise ParamError("--l", f"gate length {params.l} um is off the {grid_nm} nm grid")
    if params.strap is not None:
        check_strap(params, tech)
    if params.shield and params.n < 2:
        raise ParamError("--shield", "a single device has no gate bus beside another bus to shield")


def check_strap(params, tech):
    """Refuse a source and drain strap that holds no via or crowds the next column."""
    least = tech.rule("V1_a") + 2 * tech.rule("V1_c1")
    pitch = (
        tech.rule("Cnt_a") + 2 * tech.rule("Cnt_f") + params.n * params.l + (params.n - 1) * tech.rule("Gat_b")
    )
    most = pitch - tech.rule("M1_e")
    if params.style != MERGED:
        raise ParamError("--strap", "straps are drawn on merged stacks only")
    if not math.isfinite(params.strap) or params.strap < least - 1e-9:
        raise ParamError("--strap", f"strap {params.strap} um is below {least:g} um, one via and its end caps")
    if params.strap > most + 1e-9:
        raise ParamError("--strap", f"strap {params.strap} um leaves less than M1.e to the next column (at most {most:g} um)")
    if to_nm(params.strap) % (2 * to_nm(tech.rule("grid"))):
        raise ParamError("--strap", f"strap {params.strap} um is not a multiple of twice the grid")


@dataclass
class Rules:
    gate_length: int
    gate_space: int
    gate_endcap: int
    poly_activ_space: int
    poly_contact_enclosure: int
    poly_contact_activ_space: int
    contact: int
    contact_space: int
    activ_contact_enclosure: int
    contact_gate_space: int
    m1_endcap: int
    m1_space_wide: int
    m1_min_area: float
    via: int
    via_space: int
    m1_via_enclosure: int
    m1_via_endcap: int
    m2_width: int
    m2_via_enclosure: int
    m2_via_endcap: int
    psd_activ_enclosure: int
    grid: int

    @classmethod
    def from_tech(cls, tech, gate_length_um, narrow):
        contact_gate = tech.rule("Cnt_f")
        # Move contacts away from the gate on narrow fingers, as the kit's PCell does,
        # because the widened diffusion round each contact must clear the gate by Gat.d.
        if narrow:
            contact_gate = tech.rule("Cnt_c") + tech.rule("Gat_d")
        return cls(
            gate_length=to_nm(gate_length_um),
            gate_space=to_nm(tech.rule("Gat_b")),
            gate_endcap=to_nm(tech.rule("Gat_c")),
            poly_activ_space=to_nm(tech.rule("Gat_d")),
            poly_contact_enclosure=to_nm(tech.rule("Cnt_d")),
            poly_contact_activ_space=to_nm(tech.rule("Cnt_e")),
            contact=to_nm(tech.rule("Cnt_a")),
            contact_space=to_nm(tech.rule("Cnt_b")),
            activ_contact_enclosure=to_nm(tech.rule("Cnt_c")),
            contact_gate_space=to_nm(contact_gate),
            m1_endcap=to_nm(tech.rule("M1_c1")),
            m1_space_wide=to_nm(tech.rule("M1_e")),
            m1_min_area=tech.rule("M1_d") * 1e6,
            via=to_nm(tech.rule("V1_a")),
            via_space=to_nm(tech.rule("V1_b")),
            m1_via_enclosure=to_nm(tech.rule("V1_c")),
            m1_via_endcap=to_nm(tech.rule("V1_c1")),
            # The kit's technology file gives the Metal2 to Metal5 rules once, as Mn.
            m2_width=to_nm(tech.rule("Mn_a")),
            m2_via_enclosure=to_nm(tech.rule("Mn_c")),
            m2_via_endcap=to_nm(tech.rule("Mn_c1")),
            psd_activ_enclosure=to_nm(tech.rule("pSD_c1")),
            grid=to_nm(tech.rule("grid")),
        )

    @property
    def contacted_gap(self):
        return self.contact + 2 * self.contact_gate_space


@dataclass
class Heads:
    """Sizes of a gate head's poly (as wide as the gate, at least a square round the contact), its Metal1 pad
    and the Metal2 straps."""

    poly: int
    pad: int
    strap: int
    height: int = 0

    @property
    def poly_height(self):
        return self.height or self.poly

    @classmethod
    def from_rules(cls, rules):
        poly = max(rules.contact + 2 * rules.poly_contact_enclosure, rules.gate_length)
        # Keep a lone pad clear above the Metal1 area rule rather than on it.
        pad = max(
            rules.contact + 2 * rules.m1_endcap,
            rules.via + 2 * rules.m1_via_endcap,
            math.isqrt(math.ceil(rules.m1_min_area)) + 1,
        )
        strap = max(rules.m2_width, rules.via + 2 * rules.m2_via_enclosure)
        double_grid = 2 * rules.grid
        height = snap_up(rules.contact + 2 * rules.poly_contact_enclosure, double_grid)
        return cls(
            poly=snap_up(poly, double_grid), pad=snap_up(pad, double_grid), strap=snap_up(strap, double_grid),
            height=height,
        )


@dataclass
class Side:
    """Gate heads and buses on one side of the row, the inner bus first."""

    outward: int
    positions: list
    head_centre: int = 0
    head_centres: dict = field(default_factory=dict)
    bus_centres: dict = field(default_factory=dict)
    source_lines: list = field(default_factory=list)
    far_edge: int = 0


def gate_order(n, finger):
    """Gate positions of one finger from left to right; odd fingers are mirrored."""
    order = list(range(1, n + 1))
    return order if finger % 2 == 0 else order[::-1]


def column_nets(fingers):
    """Net of each contacted S or D column along the row."""
    return ["S" if k % 2 == 0 else "D" for k in range(fingers + 1)]


def plan_row(params, rules):
    """Place columns and gates along x; return columns and gates with their nets."""
    columns = []
    gates = []
    contact = rules.contact
    contact_gate = rules.contact_gate_space
    end_column = rules.activ_contact_enclosure + contact + contact_gate
    sd_nets = column_nets(params.fingers)

    # place the first source column
    x = 0
    columns.append(
        dict(kind="sd", net=sd_nets[0], x0=x, x1=x + end_column, contact_x=x + rules.activ_contact_enclosure)
    )
    x += end_column

    # place gates and internal columns, then the closing S or D column of each finger
    for finger in range(params.fingers):
        order = gate_order(params.n, finger)
        for index, position in enumerate(order):
            gates.append(dict(position=position, finger=finger, x0=x, x1=x + rules.gate_length))
            x += rules.gate_length
            if index == len(order) - 1:
                break
            internal = min(position, order[index + 1])
            net = f"n{internal}_{finger}"
            if params.style == MERGED:
                columns.append(dict(kind="merged", net=net, x0=x, x1=x + rules.gate_space, contact_x=None))
                x += rules.gate_space
            else:
                columns.append(
                    dict(kind="internal", net=net, x0=x, x1=x + rules.contacted_gap, contact_x=x + contact_gate)
                )
                x += rules.contacted_gap
        last = finger == params.fingers - 1
        width = end_column if last else 2 * contact_gate + contact
        columns.append(dict(kind="sd", net=sd_nets[finger + 1], x0=x, x1=x + width, contact_x=x + contact_gate))
        x += width
    return columns, gates, x


def contact_rows(w_nm, rules):
    """Contact y positions across one finger; narrow fingers get one contact centred."""
    pitch = rules.contact + rules.contact_space
    count = (w_nm - 2 * rules.activ_contact_enclosure + rules.contact_space) // pitch
    if count < 1:
        y0 = snap_down(w_nm // 2 - rules.contact // 2, rules.grid)
        return [y0]
    span = count * rules.contact + (count - 1) * rules.contact_space
    y0 = snap_down((w_nm - span) // 2, rules.grid)
    return [y0 + i * pitch for i in range(count)]


def via_rows(bottom, top, rules):
    """Via y positions fitted between bottom and top, centred on the grid."""
    pitch = rules.via + rules.via_space
    count = max(1, (top - bottom + rules.via_space) // pitch)
    span = count * rules.via + (count - 1) * rules.via_space
    y0 = snap_down(bottom + (top - bottom - span) // 2, rules.grid)
    return [y0 + i * pitch for i in range(count)]


def gate_sides(n):
    """Split the positions between the two sides of the row, the inner bus first on each."""
    # Neighbouring positions go to opposite sides, because a head cannot sit beside the
    # rising poly of the next position at Gat.b. G1 goes below, on the source side.
    below = [position for position in range(1, n + 1) if position % 2]
    # Put the highest position above nearest the row, because its heads flank the drain
    # straps and leave no room there for a Metal2 jump.
    above = sorted((position for position in range(1, n + 1) if not position % 2), reverse=True)
    return Side(BELOW, below), Side(ABOVE, above)


def place_side(side, near_edge, heads, rules, lines=None):
    """Stack the head level and the gate buses of one side outward from near_edge.

    lines maps a bus's rank to the width of a source line drawn just outside that bus.
    """
    lines = lines or {}
    space = rules.m1_space_wide
    outward = side.outward
    side.head_centre = near_edge + outward * heads.pad // 2
    side.head_centres = dict.fromkeys(side.positions, side.head_centre)
    edge = side.head_centre + outward * heads.pad // 2
    for rank, position in enumerate(side.positions):
        if len(side.positions) == 1:
            # run a lone bus through its own heads
            side.bus_centres[position] = side.head_centre
        else:
            side.bus_centres[position] = edge + outward * (space + heads.pad // 2)
            edge += outward * (space + heads.pad)
        if rank in lines:
            near = edge + outward * space
            edge = near + outward * lines[rank]
            side.source_lines.append((min(near, edge), max(near, edge)))
    side.far_edge = edge
    return side


def place_apart(side, near_edge, heads, rules):
    """Place the outer position's heads next to the row, the inner bus through its own heads one level out,
    then the source bus and the outer bus.

    No Metal1 of the inner position lies beside an outer head, and the source bus separates the two buses.
    """
    inner, outer = side.positions
    space = rules.m1_space_wide
    outward = side.outward
    half = heads.pad // 2
    side.head_centre = near_edge + outward * half
    # Leave two spacings between the outer heads and the inner bus, because each head faces that bus.
    inner_centre = side.head_centre + outward * (heads.pad + 2 * space)
    side.head_centres = {outer: side.head_centre, inner: inner_centre}
    side.bus_centres[inner] = inner_centre
    near = inner_centre + outward * (half + space)
    edge = near + outward * heads.pad
    side.source_lines.append((min(near, edge), max(near, edge)))
    side.bus_centres[outer] = edge + outward * (space + half)
    side.far_edge = side.bus_centres[outer] + outward * half
    return side


def head_clearance(params, rules, heads):
    """Least distance from the row's diffusion to the centre of a gate head."""
    clearance = max(
        heads.poly_height // 2 + rules.poly_activ_space,
        rules.contact // 2 + rules.poly_contact_activ_space,
    )
    overhang = (heads.poly - rules.gate_length + 1) // 2
    gap = rules.gate_space if params.style == MERGED else rules.contacted_gap
    if gap - overhang < rules.gate_space:
        # Clear the neighbour's poly end cap by Gat.b, because the head is wider than the gate.
        clearance = max(clearance, heads.poly_height // 2 + rules.gate_endcap + rules.gate_space)
    return clearance


def draw_via(drawing, rules, x_centre, y_centre):
    half = rules.via // 2
    drawing.box("Via1.drawing", x_centre - half, y_centre - half, x_centre + half, y_centre + half)


def draw_strap(drawing, rules, heads, x_centre, y_from, y_to):
    """Metal2 strap between two via centres, with the via end caps."""
    reach = rules.via // 2 + rules.m2_via_endcap
    half = heads.strap // 2
    drawing.box(
        "Metal2.drawing", x_centre - half, min(y_from, y_to) - reach, x_centre + half, max(y_from, y_to) + reach
    )


def draw_stack(params, tech, cell_name):
    """Draw the stack and return (layout, cell, nets by column)."""
    w_nm = to_nm(params.w)
    narrow = w_nm < to_nm(tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"))
    rules = Rules.from_tech(tech, params.l, narrow)
    heads = Heads.from_rules(rules)
    drawing = Drawing(tech, cell_name)
    space = rules.m1_space_wide

    columns, gates, row_end = plan_row(params, rules)
    rows = contact_rows(w_nm, rules)
    contact_bottom = rows[0]
    contact_top = rows[-1] + rules.contact

    # draw the diffusion row
    drawing.box("Activ.drawing", 0, 0, row_end, w_nm)
    activ_bottom = 0
    activ_top = w_nm
    if narrow:
        activ_bottom = min(activ_bottom, contact_bottom - rules.activ_contact_enclosure)
        activ_top = max(activ_top, contact_top + rules.activ_contact_enclosure)
        for column in columns:
            if column["contact_x"] is None:
                continue
            drawing.box(
                "Activ.drawing",
                column["contact_x"] - rules.activ_contact_enclosure,
                activ_bottom,
                column["contact_x"] + rules.contact + rules.activ_contact_enclosure,
                activ_top,
            )

    # size the column metal
    metal_bottom = contact_bottom - rules.m1_endcap
    metal_top = contact_top + rules.m1_endcap
    min_height = snap_up(math.ceil(rules.m1_min_area / rules.contact), rules.grid)
    if metal_top - metal_bottom < min_height:
        grow = snap_up((min_height - (metal_top - metal_bottom) + 1) // 2, rules.grid)
        metal_bottom -= grow
        metal_top += grow

    # place the gate levels
    below, above = gate_sides(params.n)
    clearance = head_clearance(params, rules, heads)
    # A shielded stack runs its source bus between the two gate buses below the row, and a source line
    # outside each bus above it, so that no gate bus runs beside another gate bus or the drain bus.
    inside = params.shield and len(below.positions) > 1
    if inside:
        source_reach = metal_bottom
    else:
        source_bus = (metal_bottom - space - BUS_NM, metal_bottom - space)
        source_reach = source_bus[0]
    # Keep every gate level off the end caps of the other positions' poly.
    near_below = min(source_reach - space, activ_bottom - clearance + heads.pad // 2, -rules.gate_endcap)
    if inside:
        place_apart(below, snap_down(near_below, rules.grid), heads, rules)
        source_bus = below.source_lines[0]
    else:
        place_side(below, snap_down(near_below, rules.grid), heads, rules)
    if above.positions:
        near_above = max(metal_top + space, activ_top + clearance - heads.pad // 2, w_nm + rules.gate_endcap)
        lines = {rank: heads.pad for rank in range(len(above.positions))} if params.shield else None
        place_side(above, snap_up(near_above, rules.grid), heads, rules, lines)
        drain_bottom = above.far_edge + space
    else:
        drain_bottom = snap_up(max(metal_top + space, w_nm + rules.gate_endcap), rules.grid)
    drain_bus = (drain_bottom, drain_bottom + BUS_NM)
    drain_centre = drain_bottom + BUS_NM // 2

    # draw the contacted columns
    source_lines = (below.source_lines if inside else []) + above.source_lines
    column_half = rules.via // 2 + rules.m1_via_enclosure
    strap_half = None if params.strap is None else to_nm(params.strap) // 2
    drain_heads = heads
    if strap_half is not None:
        column_half = strap_half
        drain_heads = Heads(poly=heads.poly, pad=heads.pad, strap=2 * strap_half, height=heads.height)
    for column in columns:
        if column["contact_x"] is None:
            continue
        x0 = column["contact_x"]
        x1 = x0 + rules.contact
        for y in rows:
            drawing.box("Cont.drawing", x0, y, x1, y + rules.contact)
        if column["net"] == "S" and (strap_half is not None or params.shield):
            centre = x0 + rules.contact // 2
            drawing.box("Metal1.drawing", centre - column_half, source_reach, centre + column_half, metal_top)
            vias = via_rows(metal_bottom + rules.m1_via_endcap, metal_top - rules.m1_via_endcap, rules)
            for y in vias:
                drawing.box("Via1.drawing", centre - rules.via // 2, y, centre + rules.via // 2, y + rules.via)
            if strap_half is not None:
                # Double the source column in Metal2, because the column carries the current of two fingers.
                drawing.box("Metal2.drawing", centre - strap_half, metal_bottom, centre + strap_half, metal_top)
            else:
                draw_strap(drawing, rules, heads, centre, vias[0] + rules.via // 2, vias[-1] + rules.via // 2)

            # tie the source bus and lines across the gate levels
            for line in source_lines:
                middle = (line[0] + line[1]) // 2
                end = vias[0] if middle < 0 else vias[-1]
                draw_via(drawing, rules, centre, middle)
                draw_strap(drawing, rules, heads, centre, end + rules.via // 2, middle)
        elif column["net"] == "S":
            drawing.box("Metal1.drawing", x0, source_bus[0], x1, metal_top)
        elif column["net"] == "D" and not above.positions:
            half = (x1 - x0) // 2 if strap_half is None else strap_half
            centre = x0 + rules.contact // 2
            drawing.box("Metal1.drawing", centre - half, metal_bottom, centre + half, drain_bus[1])
        elif column["net"] == "D":
            # Take the drain up in Metal2, because the gate heads above the row leave no room in Metal1.
            centre = x0 + rules.contact // 2
            drawing.box("Metal1.drawing", centre - column_half, metal_bottom, centre + column_half, metal_top)
            vias = via_rows(metal_bottom + rules.m1_via_endcap, metal_top - rules.m1_via_endcap, rules)
            for y in vias:
                drawing.box("Via1.drawing", centre - rules.via // 2, y, centre + rules.via // 2, y + rules.via)
            draw_via(drawing, rules, centre, drain_centre)
            draw_strap(drawing, rules, drain_heads, centre, vias[0] + rules.via // 2, drain_centre)
        else:
            drawing.box("Metal1.drawing", x0, metal_bottom, x1, metal_top)

    # draw source and drain buses
    centres = [column["contact_x"] + rules.contact // 2 for column in columns if column["kind"] == "sd"]
    bus_x0 = min(centres) - column_half
    bus_x1 = max(centres) + column_half
    drawing.box("Metal1.drawing", bus_x0, source_bus[0], bus_x1, source_bus[1])
    drawing.box("Metal1.drawing", bus_x0, drain_bus[0], bus_x1, drain_bus[1])
    for line in above.source_lines:
        drawing.box("Metal1.drawing", bus_x0, line[0], bus_x1, line[1])
    drawing.pin("S", "Metal1", bus_x0, source_bus[0], bus_x1, source_bus[1])
    drawing.pin("D", "Metal1", bus_x0, drain_bus[0], bus_x1, drain_bus[1])

    # draw gates, heads and buses
    for side in (below, above):
        for rank, position in enumerate(side.positions):
            draw_gate(drawing, rules, heads, side, rank, position, gates, w_nm)

    # name the islands for extraction
    for column in columns:
        if column["kind"] in ("merged", "internal"):
            x = snap_down((column["x0"] + column["x1"]) // 2, rules.grid)
            drawing.text("Activ.drawing", column["net"], x, snap_down(w_nm // 2, rules.grid))

    if params.tap:
        lowest = min(below.far_edge, min(below.head_centres.values()) - heads.poly_height // 2)
        draw_tap(drawing, rules, tech, lowest, row_end)
    return drawing.layout, drawing.cell, columns


def draw_gate(drawing, rules, heads, side, rank, position, gates, w_nm):
    """Draw the poly of one position up to its heads, and join the heads to the position's bus."""
    head_centre = side.head_centres[position]
    bus_centre = side.bus_centres[position]
    poly_half = heads.poly // 2
    height_half = heads.poly_height // 2
    pad_half = heads.pad // 2
    contact_half = rules.contact // 2
    jumped = rank > 0
    heads_x = []
    for gate in gates:
        if gate["position"] != position:
            continue

        # Snap the head centre to the grid, because an odd gate length puts the gate middle between grid points.
        middle = snap_down((gate["x0"] + gate["x1"]) // 2, rules.grid)
        heads_x.append(middle)

        # draw poly up to the head
        if side.outward == ABOVE:
            drawing.box("GatPoly.drawing", gate["x0"], -rules.gate_endcap, gate["x1"], head_centre + height_half)
        else:
            drawing.box("GatPoly.drawing", gate["x0"], head_centre - height_half, gate["x1"], w_nm + rules.gate_endcap)
        drawing.box(
            "GatPoly.drawing", middle - poly_half, head_centre - height_half, middle + poly_half, head_centre + height_half
        )
        drawing.box(
            "Cont.drawing",
            middle - contact_half,
            head_centre - contact_half,
            middle + contact_half,
            head_centre + contact_half,
        )

        # join the head to its bus
        if jumped:
            drawing.box(
                "Metal1.drawing", middle - pad_half, head_centre - pad_half, middle + pad_half, head_centre + pad_half
            )
            draw_via(drawing, rules, middle, head_centre)
            draw_via(drawing, rules, middle, bus_centre)
            draw_strap(drawing, rules, heads, middle, head_centre, bus_centre)
        else:
            drawing.box(
                "Metal1.drawing",
                middle - pad_half,
                min(head_centre, bus_centre) - pad_half,
                middle + pad_half,
                max(head_centre, bus_centre) + pad_half,
            )

    # draw the bus and its pin
    bus_x0 = min(heads_x) - pad_half
    bus_x1 = max(heads_x) + pad_half
    if bus_x1 - bus_x0 < GATE_BUS_MIN_LENGTH_NM:
        extra = snap_up((GATE_BUS_MIN_LENGTH_NM - (bus_x1 - bus_x0) + 1) // 2, rules.grid)
        bus_x0 -= extra
        bus_x1 += extra
    y0 = bus_centre - pad_half
    y1 = bus_centre + pad_half
    drawing.box("Metal1.drawing", bus_x0, y0, bus_x1, y1)
    drawing.pin(f"G{position}", "Metal1", bus_x0, y0, bus_x1, y1)


def draw_tap(drawing, rules, tech, top_limit, row_end):
    """Draw a substrate tap strip under the cell, labelled B."""
    # place the contact row below the lowest shape
    psd_space = to_nm(tech.rule("pSD_j"))
    enclosure = rules.psd_activ_enclosure
    contact_top = top_limit - rules.m1_space_wide - rules.m1_endcap
    psd_top = contact_top + rules.activ_contact_enclosure + enclosure
    if psd_top > top_limit - psd_space:
        contact_top -= psd_top - (top_limit - psd_space)
    contact_top = snap_down(contact_top, rules.grid)
    contact_bottom = contact_top - rules.contact

    # draw diffusion and implant
    x0 = -TAP_OVERHANG_NM
    x1 = row_end + TAP_OVERHANG_NM
    activ_bottom = contact_bottom - rules.activ_contact_enclosure
    activ_top = contact_top + rules.activ_contact_enclosure
    drawing.box("Activ.drawing", x0, activ_bottom, x1, activ_top)
    drawing.box("pSD.drawing", x0 - enclosure, activ_bottom - enclosure, x1 + enclosure, activ_top + enclosure)

    # draw contacts and metal
    pitch = rules.contact + rules.contact_space
    inner = x1 - x0 - 2 * rules.activ_contact_enclosure
    count = max(1, (inner + rules.contact_space) // pitch)
    span = count * rules.contact + (count - 1) * rules.contact_space
    start_x = snap_down(x0 + (x1 - x0 - span) // 2, rules.grid)
    for i in range(count):
        x = start_x + i * pitch
        drawing.box("Cont.drawing", x, contact_bottom, x + rules.contact, contact_top)
    metal_bottom = contact_bottom - rules.m1_endcap
    metal_top = contact_top + rules.m1_endcap
    drawing.box("Metal1.drawing", x0, metal_bottom, x1, metal_top)
    drawing.pin("B", "Metal1", x0, metal_bottom, x1, metal_top)


def netlist(params, cell_name):
    """Return the subcircuit of the stack: one series chain per finger."""
    ports = ["D"] + [f"G{j}" for j in range(1, params.n + 1)] + ["S", "B"]
    lines = [
        f"* {cell_name}: {params.n}-device {params.style} stack, {params.fingers} finger(s) "
        f"of w={params.w:g}u l={params.l:g}u",
        "* written by crumb prim stack",
        f".subckt {cell_name} {' '.join(ports)}",
    ]
    # chain the devices of each finger
    for finger in range(params.fingers):
        for position in range(1, params.n + 1):
            drain = "D" if position == params.n else f"n{position}_{finger}"
            source = "S" if position == 1 else f"n{position - 1}_{finger}"
            lines.append(
                f"XM{position}_{finger} {drain} G{position} {source} B sg13_lv_nmos "
                f"w={params.w:g}u l={params.l:g}u ng=1"
            )
    lines.append(".ends")
    return "\n".join(lines) + "\n"
