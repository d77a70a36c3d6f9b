"""Guard ring generator"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from crumb.layout import inspect
from crumb.layout.common import Drawing, snap_down, snap_up, to_nm
from crumb.layout.stack import ParamError

PTAP = "ptap"
NTAP = "ntap"
KINDS = (PTAP, NTAP)
DEFAULT_NET = {PTAP: "B", NTAP: "NW"}
OUTWARD = {"left": -1, "bottom": -1, "right": 1, "top": 1}
CLEARED = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
NET_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_!<>\[\]\.]*$")


@dataclass(frozen=True)
class RingParams:
    kind: str
    width: float | None = None
    net: str | None = None


@dataclass
class Core:
    path: Path
    layout: kdb.Layout
    cell: kdb.Cell
    spice: str


@dataclass
class Clearance:
    """The binding rule on one side of the ring and its value."""

    rule: str
    value_nm: int


@dataclass
class Geometry:
    inner: kdb.Box
    outer: kdb.Box
    width_nm: int
    binding: dict = field(default_factory=dict)
    widened_for: list = field(default_factory=list)
    contacts: int = 0


def minimum_width_nm(tech, kind):
    """Least tap width that holds a contact row and meets the implant or well width."""
    width = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    width = max(width, tech.rule("Act_a"))
    if kind == PTAP:
        width = max(width, tech.rule("pSD_a") - 2 * tech.rule("pSD_c1"))
    else:
        width = max(width, tech.rule("NW_a") - 2 * tech.rule("NW_e"))
    return snap_up(to_nm(width), to_nm(tech.rule("grid")))


def check_params(params, tech):
    """Return the tap width in nm and the ring net, or refuse."""
    if params.kind not in KINDS:
        raise ParamError("--kind", f"must be ptap or ntap, got {params.kind}")
    grid_nm = to_nm(tech.rule("grid"))
    least = minimum_width_nm(tech, params.kind)

    width_nm = least
    if params.width is not None:
        value = params.width * 1000
        most = tech.rule(f"{params.kind}_maxLW")
        if not math.isfinite(value):
            raise ParamError("--width", f"tap width must be a finite number, got {params.width}")
        if value < least - 1e-6:
            raise ParamError("--width", f"tap width {params.width} um is below the least {least / 1000:g} um")
        # Beyond the kit's largest tap the contact rows run to millions of shapes.
        if value > most * 1000 + 1e-6:
            raise ParamError(
                "--width", f"tap width {params.width} um is over the kit's {params.kind}_maxLW {most:g} um"
            )
        if abs(value - round(value)) > 1e-6 or round(value) % grid_nm:
            raise ParamError("--width", f"tap width {params.width} um is off the {grid_nm} nm grid")
        width_nm = round(value)

    net = DEFAULT_NET[params.kind] if params.net is None else params.net
    if not NET_NAME.match(net):
        raise ParamError("--net", f"net name {net!r} is not a plain SPICE node name")
    return width_nm, net


def read_core(path):
    """Read the cell to be ringed and the netlist beside it."""
    path = Path(path)
    if not path.is_file():
        raise ParamError("--around", f"{path} does not exist")
    try:
        layout, cell = inspect.read_layout(path)
    except inspect.LayoutError as error:
        raise ParamError("--around", str(error)) from None
    drawn = [index for index in layout.layer_indexes() if not kdb.Region(cell.begin_shapes_rec(index)).is_empty()]
    if not drawn:
        raise ParamError("--around", f"{path} holds no shapes")

    # read the netlist beside it
    spice_path = path.with_suffix(".spice")
    if not spice_path.is_file():
        raise ParamError(
            "--around", f"{spice_path.name} not found beside {path.name}; the ring's netlist is built from it"
        )
    try:
        spice = spice_path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParamError("--around", f"{spice_path.name} is not a readable netlist ({error})") from None
    return Core(path=path, layout=layout, cell=cell, spice=spice)


def check_core(core, tech):
    """Refuse a cell with nothing on the layers that the ring keeps its spacing from, such as a cap_cmim column."""
    for name in CLEARED:
        if not inspect.region(core.layout, core.cell, tech, f"{name}.drawing").is_empty():
            return
    raise ParamError(
        "--around", f"{core.path.name} holds nothing on {', '.join(CLEARED)}, the layers that set the ring's spacing"
    )


@dataclass
class Rules:
    grid: int
    cont: int
    cont_space: int
    activ_space: int
    poly_activ_space: int
    poly_cont_activ_space: int
    m1_space: int
    m1_space_wide: int
    m1_wide_width: int
    m1_wide_run: int
    psd_enclosure: int
    psd_space: int
    psd_nactiv_space: int
    psd_nwell_nactiv_space: int
    psd_gate_space: int
    extblock_psd_space: int
    psd_hole_area: float
    activ_hole_area: float
    nwell_enclosure: int
    nwell_nactiv_space: int
    nwell_ptie_space: int
    nwell_notch: int

    @classmethod
    def from_tech(cls, tech):
        return cls(
            grid=to_nm(tech.rule("grid")),
            cont=to_nm(tech.rule("Cnt_a")),
            cont_space=to_nm(tech.rule("Cnt_b")),
            activ_space=to_nm(tech.rule("Act_b")),
            poly_activ_space=to_nm(tech.rule("Gat_d")),
            poly_cont_activ_space=to_nm(tech.rule("Cnt_e")),
            m1_space=to_nm(tech.rule("M1_b")),
            m1_space_wide=to_nm(tech.rule("M1_e")),
            m1_wide_width=to_nm(tech.rule("M1_e_w")),
            m1_wide_run=to_nm(tech.rule("M1_e_cr")),
            psd_enclosure=to_nm(tech.rule("pSD_c1")),
            psd_space=to_nm(tech.rule("pSD_b")),
            psd_nactiv_space=to_nm(tech.rule("pSD_d")),
            psd_nwell_nactiv_space=to_nm(tech.rule("pSD_d1")),
            psd_gate_space=to_nm(tech.rule("pSD_j")),
            extblock_psd_space=to_nm(tech.rule("EXTB_c")),
            psd_hole_area=tech.rule("pSD_l") * 1e6,
            activ_hole_area=tech.rule("Act_e") * 1e6,
            nwell_enclosure=to_nm(tech.rule("NW_e")),
            nwell_nactiv_space=to_nm(tech.rule("NW_d")),
            nwell_ptie_space=to_nm(tech.rule("NW_f")),
            nwell_notch=to_nm(tech.rule("NW_b")),
        )


def contact_inset(width_nm, rules):
    """Distance from either edge of the tap to its centred contact row."""
    return snap_down((width_nm - rules.cont) // 2, rules.grid)


def region_reach(region):
    """Outermost coordinate of a region towards each side."""
    if region.is_empty():
        return {}
    box = region.bbox()
    return {"left": box.left, "bottom": box.bottom, "right": box.right, "top": box.top}


def facing_reach(region, min_length):
    """Outermost coordinate, per side, of the region's edges that face that side and run past min_length."""
    reach = {}
    for edge in region.merged().edges().each():
        if edge.length() <= min_length:
            continue
        # Merged hulls run clockwise, so the inside lies right of each edge.
        if edge.dx() == 0:
            side, value = ("left", edge.x1) if edge.dy() > 0 else ("right", edge.x1)
        elif edge.dy() == 0:
            side, value = ("top", edge.y1) if edge.dx() > 0 else ("bottom", edge.y1)
        else:
            continue
        if side not in reach or (value - reach[side]) * OUTWARD[side] > 0:
            reach[side] = value
    return reach


def clearances(core_layout, core_cell, tech, kind, rules, width_nm):
    """List each rule that applies as (rule, core's reach per side, rule value, ring layer's reach past the tap)."""

    def layer(name):
        return inspect.region(core_layout, core_cell, tech, name)

    activ = layer("Activ.drawing")
    psd = layer("pSD.drawing")
    nwell = layer("NWell.drawing")
    poly = layer("GatPoly.drawing")
    cont = layer("Cont.drawing")
    metal = layer("Metal1.drawing").merged()
    inset = contact_inset(width_nm, rules)

    # split diffusion by implant
    nactiv = (activ - psd) - nwell
    pactiv = (activ & psd) - nwell
    ngate = poly & (activ - psd)
    poly_cont = cont & poly

    found = [
        ("Act_b", region_reach(activ), rules.activ_space, 0),
        ("Gat_d", region_reach(poly), rules.poly_activ_space, 0),
        ("Cnt_e", region_reach(poly_cont), rules.poly_cont_activ_space, 0),
        ("Cnt_b", region_reach(cont), rules.cont_space, -inset),
        ("M1_b", region_reach(metal), rules.m1_space, 0),
    ]

    # find wide metal on long runs
    half = rules.m1_wide_width // 2
    wide = metal if width_nm > rules.m1_wide_width else metal.sized(-half).sized(half)
    found.append(("M1_e", facing_reach(wide, rules.m1_wide_run), rules.m1_space_wide, 0))

    if kind == PTAP:
        offset = rules.psd_enclosure
        found += [
            ("pSD_d", region_reach(nactiv), rules.psd_nactiv_space, offset),
            ("pSD_j", region_reach(ngate), rules.psd_gate_space, offset),
            ("pSD_b", region_reach(psd), rules.psd_space, offset),
            ("EXTB_c", region_reach(layer("EXTBlock.drawing")), rules.extblock_psd_space, offset),
            ("NW_f", region_reach(nwell), rules.nwell_ptie_space, 0),
        ]
    else:
        offset = rules.nwell_enclosure
        found += [
            ("NW_d", region_reach(nactiv), rules.nwell_nactiv_space, offset),
            ("NW_f", region_reach(pactiv), rules.nwell_ptie_space, offset),
            ("NW_b", region_reach(nwell), rules.nwell_notch, offset),
            ("pSD_d1", region_reach(psd), rules.psd_nwell_nactiv_space, 0),
        ]
    return found


def place_inner(found, rules):
    """Return the inner box of the tap and the binding rule on each side."""
    edges = {}
    binding = {}
    for rule, reach, value_nm, offset in found:
        for side, value in reach.items():
            edge = value + OUTWARD[side] * (value_nm + offset)
            if side not in edges or (edge - edges[side]) * OUTWARD[side] > 0:
                edges[side] = edge
                binding[side] = Clearance(rule, value_nm)
    edges["left"] = snap_down(edges["left"], rules.grid)
    edges["bottom"] = snap_down(edges["bottom"], rules.grid)
    edges["right"] = snap_up(edges["right"], rules.grid)
    edges["top"] = snap_up(edges["top"], rules.grid)
    return kdb.Box(edges["left"], edges["bottom"], edges["right"], edges["top"]), binding


def widen_hole(inner, kind, rules):
    """Grow a small hole evenly to the notch and enclosed-area rules; return the box and the rules that grew it."""
    if kind == PTAP:
        shrink = rules.psd_enclosure
        least_sides = [("Act_b", rules.activ_space), ("M1_b", rules.m1_space), ("pSD_b", rules.psd_space + 2 * shrink)]
        least_areas = [("Act_e", 0, rules.activ_hole_area), ("pSD_l", shrink, rules.psd_hole_area)]
    else:
        shrink = rules.nwell_enclosure
        least_sides = [("Act_b", rules.activ_space), ("M1_b", rules.m1_space), ("NW_b", rules.nwell_notch + 2 * shrink)]
        least_areas = [("Act_e", 0, rules.activ_hole_area)]

    width = inner.width()
    height = inner.height()
    grown = []
    for rule, least in least_sides:
        if min(width, height) < least:
            width = max(width, least)
            height = max(height, least)
            grown.append(rule)
    for rule, inset, least in least_areas:
        while (width - 2 * inset) * (height - 2 * inset) < least:
            width += 2 * rules.grid
            height += 2 * rules.grid
            if rule not in grown:
                grown.append(rule)

    grow_x = snap_up((width - inner.width() + 1) // 2, rules.grid)
    grow_y = snap_up((height - inner.height() + 1) // 2, rules.grid)
    return kdb.Box(inner.left - grow_x, inner.bottom - grow_y, inner.right + grow_x, inner.top + grow_y), grown


def frame(inner, outer):
    """Four boxes between an inner and an outer box; the vertical sides hold the corners."""
    return [
        ("left", kdb.Box(outer.left, outer.bottom, inner.left, outer.top)),
        ("bottom", kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom)),
        ("right", kdb.Box(inner.right, outer.bottom, outer.right, outer.top)),
        ("top", kdb.Box(inner.left, inner.top, inner.right, outer.top)),
    ]


def contact_row(lo, hi, rules):
    """Start of each contact fitted between lo and hi, centred on the grid."""
    pitch = rules.cont + rules.cont_space
    count = (hi - lo + rules.cont_space) // pitch
    if count < 1:
        return []
    span = count * rules.cont + (count - 1) * rules.cont_space
    start = snap_down(lo + (hi - lo - span) // 2, rules.grid)
    return [start + i * pitch for i in range(count)]


def side_contacts(side, box, inset, rules):
    """Contacts along one side, each row inset from the ring's inner edge."""
    if side == "left":
        return [(box.right - inset - rules.cont, y) for y in contact_row(box.bottom + inset, box.top - inset, rules)]
    if side == "right":
        return [(box.left + inset, y) for y in contact_row(box.bottom + inset, box.top - inset, rules)]

    # clear the vertical rows by Cnt_b
    lo = box.left - inset + rules.cont_space
    hi = box.right + inset - rules.cont_space
    y = box.top - inset - rules.cont if side == "bottom" else box.bottom + inset
    return [(x, y) for x in contact_row(lo, hi, rules)]


def relabel(cell, old, new):
    """Rename every text of the cell that names net old."""
    layout = cell.layout()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string.lower() == old.lower():
                shape.text_string = new


def draw_ring(core, tech, kind, width_nm, net, cell_name, renamed=None):
    """Flatten the core into a new cell and draw the ring round it; return (layout, geometry).

    renamed is the core's bulk net that the ring takes over, and its labels are renamed to the ring net.
    """
    rules = Rules.from_tech(tech)
    drawing = Drawing(tech, cell_name)
    drawing.cell.copy_tree(core.cell)
    drawing.cell.flatten(True)
    if renamed is not None:
        relabel(drawing.cell, renamed, net)

    # place at the binding clearance
    found = clearances(drawing.layout, drawing.cell, tech, kind, rules, width_nm)
    inner, binding = place_inner(found, rules)
    inner, widened_for = widen_hole(inner, kind, rules)
    outer = inner.enlarged(width_nm, width_nm)
    sides = frame(inner, outer)

    # draw tap, implant and metal
    if kind == PTAP:
        implant, grow = "pSD.drawing", rules.psd_enclosure
    else:
        implant, grow = "NWell.drawing", rules.nwell_enclosure
    implant_sides = frame(inner.enlarged(-grow, -grow), outer.enlarged(grow, grow))
    for (_, box), (_, implant_box) in zip(sides, implant_sides):
        drawing.box("Activ.drawing", box.left, box.bottom, box.right, box.top)
        drawing.box(implant, implant_box.left, implant_box.bottom, implant_box.right, implant_box.top)
        drawing.box("Metal1.drawing", box.left, box.bottom, box.right, box.top)

    # draw the contact rows
    inset = contact_inset(width_nm, rules)
    count = 0
    for side, box in sides:
        for x, y in side_contacts(side, box, inset, rules):
            drawing.box("Cont.drawing", x, y, x + rules.cont, y + rules.cont)
            count += 1

    # label the lower side
    bottom = dict(sides)["bottom"]
    drawing.pin(net, "Metal1", bottom.left, bottom.bottom, bottom.right, bottom.top)

    geometry = Geometry(
        inner=inner, outer=outer, width_nm=width_nm, binding=binding, widened_for=widened_for, contacts=count
    )
    return drawing.layout, geometry


def element_nodes(tokens):
    """Positions of the nodes on an X or M element line, and of its model; None for other lines."""
    if tokens[0][0].lower() not in "xm":
        return None
    end = len(tokens)
    for index, token in enumerate(tokens[1:], start=1):
        if "=" in token or token.lower() == "params:":
            end = index
            break
    return list(range(1, end - 1)), end - 1


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line)
    return joined


def nmos_bulks(body):
    """Bulk nets of the NMOS devices and rppd bodies on the element lines, lower case to first spelling."""
    bulks = {}
    for line in body:
        tokens = line.split()
        found = element_nodes(tokens) if tokens else None
        if found is None:
            continue
        nodes, model = found
        if "nmos" in tokens[model].lower() and len(nodes) == 4:
            bulks.setdefault(tokens[nodes[3]].lower(), tokens[nodes[3]])
        # an rppd's third terminal is the substrate under it
        if tokens[model].lower() == "rppd" and len(nodes) == 3:
            bulks.setdefault(tokens[nodes[2]].lower(), tokens[nodes[2]])
    return bulks


def rename_net(body, old, new, subckt_name):
    """Rename net old to new on every X and M line; refuse where another element names it."""
    renamed = []
    for line in body:
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.":
            renamed.append(line)
            continue
        named = [token.lower() == old.lower() for token in tokens]
        found = element_nodes(tokens)
        if found is None:
            if any(named[1:]):
                raise ParamError("--net", f"cannot rename {old} on the line '{line.strip()}' of {subckt_name}")
            renamed.append(line)
            continue
        nodes, _ = found
        if any(named[index] for index in nodes):
            for index in nodes:
                if named[index]:
                    tokens[index] = new
            line = " ".join(tokens)
        renamed.append(line)
    return renamed


def take_over_bulk(body, ports, net, subckt_name):
    """Rename the NMOS bulk port to the ring net; return the body, the ports and the old name or None."""
    bulks = nmos_bulks(body)
    if not bulks:
        return body, ports, None
    if len(bulks) > 1:
        names = ", ".join(sorted(bulks.values()))
        message = f"the NMOS bulks of {subckt_name} are on {len(bulks)} nets ({names}), which a ptap ring would short"
        raise ParamError("--around", message)
    bulk = next(iter(bulks.values()))
    lowered = [port.lower() for port in ports]
    if bulk.lower() not in lowered:
        raise ParamError("--around", f"NMOS bulk net {bulk} of {subckt_name} is not one of its ports")
    if bulk.lower() == net.lower():
        return body, ports, None
    if net.lower() in lowered:
        raise ParamError(
            "--net", f"{net} is a port of {subckt_name} other than its bulk {bulk}, and a ptap ring would short them"
        )
    ports = [net if port.lower() == bulk.lower() else port for port in ports]
    return rename_net(body, bulk, net, subckt_name), ports, bulk


def ring_netlist(core, cell_name, kind, net):
    """Return the core's subcircuit renamed to the ring cell, with the ring net as a port, and the bulk port renamed.

    A ptap ring ties the substrate, which is the bulk of every NMOS device, so the ring net replaces
    the core's bulk port. The bulk port's old name is returned too, or None when nothing was renamed.
    """
    header = [
        f"* {cell_name}: {kind} guard ring, net {net}, round {core.path.name}",
        "* written by crumb prim ring",
    ]
    spice_name = core.path.with_suffix(".spice").name
    lines = core.spice.splitlines()
    while lines and (not lines[0].strip() or lines[0].lstrip().startswith("*")):
        lines.pop(0)

    # find the core's subcircuit
    starts = [(index, SUBCKT.match(line).group(1)) for index, line in enumerate(lines) if SUBCKT.match(line)]
    wanted = {core.cell.name.lower(), core.path.stem.lower()}
    chosen = [index for index, name in starts if name.lower() in wanted]
    if not chosen and len(starts) == 1:
        chosen = [starts[0][0]]
    if len(chosen) != 1:
        raise ParamError("--around", f"{spice_name} holds no single subcircuit named {core.cell.name}")
    first = chosen[0]
    core_name = SUBCKT.match(lines[first]).group(1)

    # split ports from parameters
    last = first
    while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
        last += 1
    tokens = " ".join([lines[first]] + [line.lstrip()[1:] for line in lines[first + 1 : last + 1]]).split()
    ports = []
    params = []
    for token in tokens[2:]:
        if params or "=" in token or token.lower() == "params:":
            params.append(token)
        else:
            ports.append(token)

    # cut out the body up to its .ends
    rest = lines[last + 1 :]
    end = None
    for index, line in enumerate(rest):
        if SUBCKT.match(line):
            break
        if ENDS.match(line):
            end = index
            break
    if end is None:
        raise ParamError("--around", f"{spice_name}: subcircuit {core_name} has no .ends")
    body = join_continuations(rest[:end])
    ends = f".ends {cell_name}" if len(rest[end].split()) > 1 else ".ends"

    # hand the NMOS bulk port to a ptap ring
    renamed = None
    if kind == PTAP:
        body, ports, renamed = take_over_bulk(body, ports, net, core_name)
    if net.lower() not in (port.lower() for port in ports):
        ports.append(net)

    subckt = " ".join([".subckt", cell_name] + ports + params)
    text = "\n".join(header + lines[:first] + [subckt] + body + [ends] + rest[end + 1 :]) + "\n"
    return text, renamed
