"""Stacked NMOS generator"""

import math
from dataclasses import dataclass

from crumb.layout.common import Drawing, snap_down, snap_up, to_nm

MERGED = "merged"
CONTACTED = "contacted"

BUS_NM = 500
GATE_BUS_MIN_LENGTH_NM = 1000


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


@dataclass
class Rules:
    gate_length: int
    gate_space: int
    gate_endcap: int
    poly_cont_enclosure: int
    cont: int
    cont_space: int
    activ_cont_enclosure: int
    cont_gate_space: int
    m1_endcap: int
    m1_space_wide: int
    m1_min_area: float
    psd_activ_enclosure: int
    grid: int

    @classmethod
    def from_tech(cls, tech, gate_length_um, narrow):
        cont_gate = tech.rule("Cnt_f")
        # Move contacts away from the gate on narrow fingers, as the kit's PCell does,
        # because the widened diffusion round each contact must clear the gate by Gat.d.
        if narrow:
            cont_gate = tech.rule("Cnt_c") + tech.rule("Gat_d")
        return cls(
            gate_length=to_nm(gate_length_um),
            gate_space=to_nm(tech.rule("Gat_b")),
            gate_endcap=to_nm(tech.rule("Gat_c")),
            poly_cont_enclosure=to_nm(tech.rule("Cnt_d")),
            cont=to_nm(tech.rule("Cnt_a")),
            cont_space=to_nm(tech.rule("Cnt_b")),
            activ_cont_enclosure=to_nm(tech.rule("Cnt_c")),
            cont_gate_space=to_nm(cont_gate),
            m1_endcap=to_nm(tech.rule("M1_c1")),
            m1_space_wide=to_nm(tech.rule("M1_e")),
            m1_min_area=tech.rule("M1_d") * 1e6,
            psd_activ_enclosure=to_nm(tech.rule("pSD_c1")),
            grid=to_nm(tech.rule("grid")),
        )

    @property
    def contacted_gap(self):
        return self.cont + 2 * self.cont_gate_space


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
    cont = rules.cont
    cg = rules.cont_gate_space
    end_column = rules.activ_cont_enclosure + cont + cg
    sd_nets = column_nets(params.fingers)

    x = 0
    columns.append(dict(kind="sd", net=sd_nets[0], x0=x, x1=x + end_column, cont_x=x + rules.activ_cont_enclosure))
    x += end_column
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
                columns.append(dict(kind="merged", net=net, x0=x, x1=x + rules.gate_space, cont_x=None))
                x += rules.gate_space
            else:
                columns.append(dict(kind="internal", net=net, x0=x, x1=x + rules.contacted_gap, cont_x=x + cg))
                x += rules.contacted_gap
        last = finger == params.fingers - 1
        width = end_column if last else 2 * cg + cont
        columns.append(dict(kind="sd", net=sd_nets[finger + 1], x0=x, x1=x + width, cont_x=x + cg))
        x += width
    return columns, gates, x


def contact_rows(w_nm, rules):
    """Contact y positions across one finger; narrow fingers get one contact centred."""
    pitch = rules.cont + rules.cont_space
    count = (w_nm - 2 * rules.activ_cont_enclosure + rules.cont_space) // pitch
    if count < 1:
        y0 = snap_down(w_nm // 2 - rules.cont // 2, rules.grid)
        return [y0]
    span = count * rules.cont + (count - 1) * rules.cont_space
    y0 = snap_down((w_nm - span) // 2, rules.grid)
    return [y0 + i * pitch for i in range(count)]


def draw_stack(params, tech, cell_name):
    """Draw the stack and return (layout, cell, nets by column)."""
    w_nm = to_nm(params.w)
    narrow = w_nm < to_nm(tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"))
    rules = Rules.from_tech(tech, params.l, narrow)
    drawing = Drawing(tech, cell_name)

    columns, gates, row_end = plan_row(params, rules)
    rows = contact_rows(w_nm, rules)
    cont_lo = rows[0]
    cont_hi = rows[-1] + rules.cont

    # diffusion row, widened round the contacts of narrow fingers
    drawing.box("Activ.drawing", 0, 0, row_end, w_nm)
    if narrow:
        for column in columns:
            if column["cont_x"] is None:
                continue
            drawing.box(
                "Activ.drawing",
                column["cont_x"] - rules.activ_cont_enclosure,
                cont_lo - rules.activ_cont_enclosure,
                column["cont_x"] + rules.cont + rules.activ_cont_enclosure,
                cont_hi + rules.activ_cont_enclosure,
            )

    # column metal spans the contacts and meets the Metal1 area rule
    m1_lo = cont_lo - rules.m1_endcap
    m1_hi = cont_hi + rules.m1_endcap
    min_height = snap_up(math.ceil(rules.m1_min_area / rules.cont), rules.grid)
    if m1_hi - m1_lo < min_height:
        grow = snap_up((min_height - (m1_hi - m1_lo) + 1) // 2, rules.grid)
        m1_lo -= grow
        m1_hi += grow

    space = rules.m1_space_wide
    source_bus = (m1_lo - space - BUS_NM, m1_lo - space)
    drain_bus = (m1_hi + space, m1_hi + space + BUS_NM)

    # contacts and metal of every contacted column
    for column in columns:
        if column["cont_x"] is None:
            continue
        x0 = column["cont_x"]
        x1 = x0 + rules.cont
        for y in rows:
            drawing.box("Cont.drawing", x0, y, x1, y + rules.cont)
        if column["net"] == "S":
            drawing.box("Metal1.drawing", x0, source_bus[0], x1, m1_hi)
        elif column["net"] == "D":
            drawing.box("Metal1.drawing", x0, m1_lo, x1, drain_bus[1])
        else:
            drawing.box("Metal1.drawing", x0, m1_lo, x1, m1_hi)

    # source and drain buses
    sd_x0 = columns[0]["cont_x"]
    sd_x1 = columns[-1]["cont_x"] + rules.cont
    drawing.box("Metal1.drawing", sd_x0, source_bus[0], sd_x1, source_bus[1])
    drawing.box("Metal1.drawing", sd_x0, drain_bus[0], sd_x1, drain_bus[1])
    drawing.pin("S", "Metal1", sd_x0, source_bus[0], sd_x1, source_bus[1])
    drawing.pin("D", "Metal1", sd_x0, drain_bus[0], sd_x1, drain_bus[1])

    # gate heads: odd positions above the drain bus, even ones below the source bus
    head = max(rules.cont + 2 * rules.poly_cont_enclosure, rules.gate_length)
    head = snap_up(head, 2 * rules.grid)
    bus_height = rules.cont + 2 * rules.m1_endcap
    level_pitch = bus_height + space
    lowest = source_bus[0]
    for position in range(1, params.n + 1):
        level = (position - 1) // 2
        if position % 2:
            centre = drain_bus[1] + space + bus_height // 2 + level * level_pitch
        else:
            centre = source_bus[0] - space - bus_height // 2 - level * level_pitch
        centre = snap_down(centre, rules.grid)
        heads_x = []
        for gate in gates:
            if gate["position"] != position:
                continue
            middle = (gate["x0"] + gate["x1"]) // 2
            if position % 2:
                drawing.box("GatPoly.drawing", gate["x0"], -rules.gate_endcap, gate["x1"], centre + head // 2)
            else:
                drawing.box("GatPoly.drawing", gate["x0"], centre - head // 2, gate["x1"], w_nm + rules.gate_endcap)
            drawing.box("GatPoly.drawing", middle - head // 2, centre - head // 2, middle + head // 2, centre + head // 2)
            half = rules.cont // 2
            drawing.box("Cont.drawing", middle - half, centre - half, middle + half, centre + half)
            heads_x.append(middle)
        bus_x0 = min(heads_x) - rules.cont // 2 - rules.m1_endcap
        bus_x1 = max(heads_x) + rules.cont // 2 + rules.m1_endcap
        if bus_x1 - bus_x0 < GATE_BUS_MIN_LENGTH_NM:
            extra = snap_up((GATE_BUS_MIN_LENGTH_NM - (bus_x1 - bus_x0) + 1) // 2, rules.grid)
            bus_x0 -= extra
            bus_x1 += extra
        y0 = centre - bus_height // 2
        y1 = y0 + bus_height
        drawing.box("Metal1.drawing", bus_x0, y0, bus_x1, y1)
        drawing.pin(f"G{position}", "Metal1", bus_x0, y0, bus_x1, y1)
        lowest = min(lowest, y0, centre - head // 2)

    # island names on the diffusion, so extraction and probes keep them
    for column in columns:
        if column["kind"] in ("merged", "internal"):
            drawing.text("Activ.drawing", column["net"], (column["x0"] + column["x1"]) // 2, w_nm // 2)

    if params.tap:
        draw_tap(drawing, rules, tech, lowest, row_end)
    return drawing.layout, drawing.cell, columns


def draw_tap(drawing, rules, tech, top_limit, row_end):
    """Draw a substrate tap strip under the cell, labelled B."""
    psd_space = to_nm(tech.rule("pSD_j"))
    enclosure = rules.psd_activ_enclosure
    cont_y1 = top_limit - rules.m1_space_wide - rules.m1_endcap
    psd_top = cont_y1 + rules.activ_cont_enclosure + enclosure
    if psd_top > top_limit - psd_space:
        cont_y1 -= psd_top - (top_limit - psd_space)
    cont_y1 = snap_down(cont_y1, rules.grid)
    cont_y0 = cont_y1 - rules.cont

    x0 = -to_nm(0.2)
    x1 = row_end + to_nm(0.2)
    activ_y0 = cont_y0 - rules.activ_cont_enclosure
    activ_y1 = cont_y1 + rules.activ_cont_enclosure
    drawing.box("Activ.drawing", x0, activ_y0, x1, activ_y1)
    drawing.box("pSD.drawing", x0 - enclosure, activ_y0 - enclosure, x1 + enclosure, activ_y1 + enclosure)

    pitch = rules.cont + rules.cont_space
    inner = x1 - x0 - 2 * rules.activ_cont_enclosure
    count = max(1, (inner + rules.cont_space) // pitch)
    span = count * rules.cont + (count - 1) * rules.cont_space
    cx = snap_down(x0 + (x1 - x0 - span) // 2, rules.grid)
    for i in range(count):
        drawing.box("Cont.drawing", cx + i * pitch, cont_y0, cx + i * pitch + rules.cont, cont_y1)
    m1_y0 = cont_y0 - rules.m1_endcap
    m1_y1 = cont_y1 + rules.m1_endcap
    drawing.box("Metal1.drawing", x0, m1_y0, x1, m1_y1)
    drawing.pin("B", "Metal1", x0, m1_y0, x1, m1_y1)


def netlist(params, cell_name):
    """Return the subcircuit of the stack: one series chain per finger."""
    ports = ["D"] + [f"G{j}" for j in range(1, params.n + 1)] + ["S", "B"]
    lines = [
        f"* {cell_name}: {params.n}-device {params.style} stack, {params.fingers} finger(s) "
        f"of w={params.w:g}u l={params.l:g}u",
        "* written by crumb prim stack",
        f".subckt {cell_name} {' '.join(ports)}",
    ]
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
