"""Matched devices on a shared diffusion row"""

import math
import re
from dataclasses import dataclass, field

import klayout.db as kdb

from crumb import tech as kit
from crumb.layout import inspect, ring
from crumb.layout.common import Drawing, snap_down, snap_up, to_nm
from crumb.layout.stack import Heads, ParamError, Rules, contact_rows, draw_strap, draw_via, via_rows

NMOS = "nmos"
PMOS = "pmos"
TYPES = (NMOS, PMOS)
MODELS = {NMOS: "sg13_lv_nmos", PMOS: "sg13_lv_pmos"}
BULKS = {NMOS: "B", PMOS: "NW"}
TAPS = {NMOS: ring.PTAP, PMOS: ring.NTAP}

SOURCE = "S"
DUMMY = "dummy"
UP = 1
DOWN = -1
BUS_NM = 500



@dataclass(frozen=True)
class Device:
    """One side of the cell: its drain and gate nets and where their heads and straps go."""

    drain: str
    gate: str
    gate_side: int
    drain_side: int


@dataclass(frozen=True)
class Size:
    kind: str
    w_nm: int
    l_nm: int


def parse_count(text, option):
    """A whole number of fingers or units."""
    text = str(text).strip()
    if not re.fullmatch(r"[-+]?\d+", text):
        raise ParamError(option, f"not a whole number: {text!r}")
    return int(text)


def kit_count(tech, name):
    """A plain count from the kit's technology file."""
    try:
        return int(str(tech.rules[name]))
    except (KeyError, ValueError):
        raise kit.KitError(f"rule {name} missing from the kit's technology file or not a count") from None


def check_size(kind, w_um, l_um, tech):
    """Refuse a device type, finger width or gate length that the kit cannot draw cleanly; return the size in nm."""
    if kind not in TYPES:
        raise ParamError("--type", f"must be nmos or pmos, got {kind}")
    grid_nm = to_nm(tech.rule("grid"))
    narrow_nm = to_nm(tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"))
    for option, value, least, most, name in (
        ("--w", w_um, tech.rule(f"{kind}_minW"), tech.rule(f"{kind}_maxW"), "finger width"),
        ("--l", l_um, tech.rule(f"{kind}_minL"), tech.rule(f"{kind}_maxL"), "gate length"),
    ):
        nm = value * 1000
        letter = option[-1].upper()
        if nm < least * 1000 - 1e-6:
            raise ParamError(option, f"{name} {value:g} um is below the kit's {kind}_min{letter} {least:g} um")
        if nm > most * 1000 + 1e-6:
            raise ParamError(option, f"{name} {value:g} um is over the kit's {kind}_max{letter} {most:g} um")
        if abs(nm - round(nm)) > 1e-6 or round(nm) % grid_nm:
            raise ParamError(option, f"{name} {value:g} um is off the {grid_nm} nm grid")
    w_nm = round(w_um * 1000)
    if w_nm < narrow_nm and w_nm % 10:
        raise ParamError(
            "--w",
            f"finger width {w_um:g} um is below {narrow_nm / 1000:g} um and not a multiple of 10 nm "
            "(the kit's devices are drawn without contacts there)",
        )
    return Size(kind=kind, w_nm=w_nm, l_nm=round(l_um * 1000))


def check_fingers(fingers, kind, tech, option="--fingers"):
    most = kit_count(tech, f"{kind}_maxNG")
    if fingers > most:
        raise ParamError(option, f"{fingers} fingers is more than the kit's {kind}_maxNG {most}")


@dataclass
class Column:
    net: str
    x0: int
    x1: int
    contact_x: int


@dataclass
class Gate:
    x0: int
    x1: int
    key: str
    slot: int | None = None
    end: int = 0

    @property
    def middle(self):
        return (self.x0 + self.x1) // 2


@dataclass
class Plan:
    """Columns and gates of one row along x, and the drain column of every slot."""

    columns: list
    gates: list
    drains: list
    end: int


def plan_row(slots, devices, rules, outer_net):
    """Place an outer column and a dummy at each end, and two fingers round a shared drain for every slot."""
    inner = rules.contacted_gap
    end_column = rules.activ_contact_enclosure + rules.contact + rules.contact_gate_space
    length = rules.gate_length
    columns = []
    gates = []
    drains = []

    # place the left dummy
    columns.append(Column(outer_net, 0, end_column, rules.activ_contact_enclosure))
    x = end_column
    gates.append(Gate(x, x + length, DUMMY, end=-1))
    x += length
    columns.append(Column(SOURCE, x, x + inner, x + rules.contact_gate_space))
    x += inner

    # place the slots, sources between them
    for index, key in enumerate(slots):
        gates.append(Gate(x, x + length, key, index))
        x += length
        drain = Column(devices[key].drain, x, x + inner, x + rules.contact_gate_space)
        columns.append(drain)
        drains.append(drain)
        x += inner
        gates.append(Gate(x, x + length, key, index))
        x += length
        columns.append(Column(SOURCE, x, x + inner, x + rules.contact_gate_space))
        x += inner

    # place the right dummy
    gates.append(Gate(x, x + length, DUMMY, end=1))
    x += length
    columns.append(Column(outer_net, x, x + end_column, x + rules.contact_gate_space))
    x += end_column
    return Plan(columns=columns, gates=gates, drains=drains, end=x)


def outward(side, *values):
    """The value farthest out towards side."""
    return max(values) if side == UP else min(values)


def snap_out(value, side, grid):
    return snap_up(value, grid) if side == UP else snap_down(value, grid)


@dataclass
class Level:
    """Gate heads and drain bus on one side of a row, in the row's own y."""

    head_centre: int = 0
    gate: str | None = None
    drain: str | None = None
    drain_bus: tuple = ()
    far: int = 0


@dataclass
class Frame:
    """Vertical plan of a row with its Activ from 0 to w, shared by every row of a cell."""

    w: int
    contacts: list
    metal: dict
    activ: dict
    levels: dict = field(default_factory=dict)

    @property
    def height(self):
        return self.levels[UP].far - self.levels[DOWN].far


@dataclass
class Dimensions:
    """The kit's rules for the cell's gate length and width, with the sizes drawn from them."""

    rules: Rules
    heads: Heads
    grid: int
    space: int
    m2_min_area: int
    via_pad: int
    psd_x: int
    psd_y: int
    bar: int


def dimensions(tech, size):
    narrow = size.w_nm < to_nm(tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"))
    rules = Rules.from_tech(tech, size.l_nm / 1000, narrow)
    heads = Heads.from_rules(rules)
    return Dimensions(
        rules=rules,
        heads=heads,
        grid=rules.grid,
        space=rules.m1_space_wide,
        m2_min_area=math.ceil(tech.rule("Mn_d") * 1e6),
        via_pad=rules.via + 2 * rules.m2_via_endcap,
        psd_x=to_nm(tech.rule("pSD_c")),
        psd_y=to_nm(tech.rule("pSD_i")),
        bar=snap_up(rules.contact + 2 * rules.poly_contact_enclosure, 2 * rules.grid),
    )


def head_clearance(dims):
    """Least distance from the row's diffusion to the centre of a gate head."""
    rules = dims.rules
    return max(dims.bar // 2 + rules.poly_activ_space, rules.contact // 2 + rules.poly_contact_activ_space)


def plan_frame(size, devices, dims):
    """Place the contacts, column metal, gate heads and drain buses of a row in y."""
    rules = dims.rules
    w = size.w_nm
    contacts = contact_rows(w, rules)
    contact_bottom = contacts[0]
    contact_top = contacts[-1] + rules.contact

    # size the diffusion and the column metal
    activ = {DOWN: 0, UP: w}
    if w < rules.contact + 2 * rules.activ_contact_enclosure:
        activ = {DOWN: contact_bottom - rules.activ_contact_enclosure, UP: contact_top + rules.activ_contact_enclosure}
    metal = {DOWN: contact_bottom - rules.m1_endcap, UP: contact_top + rules.m1_endcap}
    least = snap_up(math.ceil(rules.m1_min_area / (rules.via + 2 * rules.m1_via_enclosure)), rules.grid)
    if metal[UP] - metal[DOWN] < least:
        grow = snap_up((least - (metal[UP] - metal[DOWN]) + 1) // 2, rules.grid)
        metal = {DOWN: metal[DOWN] - grow, UP: metal[UP] + grow}
    frame = Frame(w=w, contacts=contacts, metal=metal, activ=activ)

    # stack heads and buses outward on each side
    pad = dims.heads.pad
    edge = {DOWN: 0, UP: w}
    for side in (UP, DOWN):
        gates = {device.gate for device in devices.values() if device.gate_side == side}
        drains = {device.drain for device in devices.values() if device.drain_side == side} - gates
        if len(gates) > 1 or len(drains) > 1:
            raise ValueError(f"one gate net and one drain bus per side, got {sorted(gates)} and {sorted(drains)}")
        level = Level(gate=next(iter(gates), None), drain=next(iter(drains), None))
        near = outward(
            side,
            metal[side] + side * dims.space,
            activ[side] + side * (head_clearance(dims) - pad // 2),
            edge[side] + side * rules.gate_endcap,
        )
        near = snap_out(near, side, rules.grid)
        level.head_centre = near + side * (pad // 2)
        level.far = level.head_centre + side * (pad // 2)
        if level.drain is not None:
            start = level.far + side * dims.space
            if level.gate is None:
                start = near
            level.drain_bus = tuple(sorted((start, start + side * BUS_NM)))
            level.far = outward(side, level.far, start + side * BUS_NM)
        frame.levels[side] = level
    return frame

@dataclass(frozen=True)
class Cell:
    """Rows of slots from the top, each slot two fingers of one device round a shared drain."""

    size: Size
    rows: tuple
    devices: dict
    tap: bool = True

    @property
    def bulk(self):
        return BULKS[self.size.kind]

    @property
    def tie(self):
        """Net of the dummies' gates and outer diffusion: the bulk through the ring, else S."""
        return self.bulk if self.tap else SOURCE


@dataclass
class Row:
    y: int
    slots: tuple
    plan: Plan


@dataclass
class Drawn:
    """Rows and buses as drawn, for the joiners, the labels and the ring stubs."""

    rows: list = field(default_factory=list)
    gate_buses: list = field(default_factory=list)
    drain_buses: list = field(default_factory=list)
    source_buses: list = field(default_factory=list)


def centre_of(column, rules):
    return column.contact_x + rules.contact // 2


def bus_spans(cell, plans, dims):
    """x of every gate and drain bus: from the first slot's drain to the last, over every row.

    With two rows, the gate bus of the device at the left end runs on to the left end's source column,
    and the other device's to the right, to reach their joiners.
    """
    rules = dims.rules
    centres = [centre_of(drain, rules) for plan in plans for drain in plan.drains]
    half = dims.heads.pad // 2
    span = (min(centres) - half, max(centres) + half)
    spans = {net: span for device in cell.devices.values() for net in (device.gate, device.drain)}
    if len(plans) > 1:
        left, right = joined_devices(cell)
        reach = rules.via // 2 + rules.m1_via_endcap
        spans[cell.devices[left].gate] = (centre_of(plans[0].columns[1], rules) - reach, span[1])
        spans[cell.devices[right].gate] = (span[0], centre_of(plans[0].columns[-2], rules) + reach)
    return spans


def joined_devices(cell):
    """The device at the left end of the first row and the other one."""
    left = cell.rows[0][0]
    others = sorted(set(cell.devices) - {left})
    if len(others) != 1:
        raise ValueError("two rows are joined for a cell of exactly two devices")
    return left, others[0]


def draw_row(drawing, dims, frame, cell, row, spans, drawn):
    """Draw one row of slots at its y with the dummies, heads, straps and buses."""
    rules = dims.rules
    heads = dims.heads
    devices = cell.devices
    y = row.y
    plan = row.plan
    pad_half = heads.pad // 2
    column_half = rules.via // 2 + rules.m1_via_enclosure
    levels = frame.levels

    # draw the diffusion and implant
    drawing.box("Activ.drawing", 0, y, plan.end, y + frame.w)
    if frame.activ[UP] != frame.w:
        for column in plan.columns:
            drawing.box(
                "Activ.drawing",
                column.contact_x - rules.activ_contact_enclosure,
                y + frame.activ[DOWN],
                column.contact_x + rules.contact + rules.activ_contact_enclosure,
                y + frame.activ[UP],
            )
    if cell.size.kind == PMOS:
        drawing.box(
            "pSD.drawing",
            -dims.psd_x,
            y + frame.activ[DOWN] - dims.psd_y,
            plan.end + dims.psd_x,
            y + frame.activ[UP] + dims.psd_y,
        )

    # draw contacts and column metal
    vias = via_rows(frame.metal[DOWN] + rules.m1_via_endcap, frame.metal[UP] - rules.m1_via_endcap, rules)
    for column in plan.columns:
        x0 = column.contact_x
        for contact in frame.contacts:
            drawing.box("Cont.drawing", x0, y + contact, x0 + rules.contact, y + contact + rules.contact)
        centre = centre_of(column, rules)
        bottom, top = y + frame.metal[DOWN], y + frame.metal[UP]
        drawing.box("Metal1.drawing", centre - column_half, bottom, centre + column_half, top)
        if column.net == SOURCE or any(column is drain for drain in plan.drains):
            half = rules.via // 2
            for via in vias:
                drawing.box("Via1.drawing", centre - half, y + via, centre + half, y + via + rules.via)

    # take every source column up to the Metal3 bus
    sources = [centre_of(column, rules) for column in plan.columns if column.net == SOURCE]
    for x in sources:
        draw_source_stack(drawing, dims, x, y, vias)
    reach = rules.via // 2 + rules.m2_via_endcap
    bus = (
        min(sources) - reach,
        y + vias[0] - rules.m2_via_endcap,
        max(sources) + reach,
        y + vias[-1] + rules.via + rules.m2_via_endcap,
    )
    drawing.box("Metal3.drawing", *bus)
    drawn.source_buses.append(bus)

    # take every drain to its bus, or onto the gate bus of a diode
    for drain in plan.drains:
        device = devices[next(gate.key for gate in plan.gates if gate.x1 == drain.x0)]
        side = device.drain_side
        level = levels[side]
        centre = centre_of(drain, rules)
        start = (vias[0] if side == UP else vias[-1]) + rules.via // 2
        if level.drain == device.drain:
            target = (level.drain_bus[0] + level.drain_bus[1]) // 2
        else:
            target = level.head_centre
        draw_strap(drawing, rules, heads, centre, y + start, y + target)
        draw_via(drawing, rules, centre, y + target)

    # draw the gate poly up to its head
    for gate in plan.gates:
        # Head a dummy downward at the left end and upward at the right, so each gate bus has one beside it.
        side = gate.end if gate.key == DUMMY else devices[gate.key].gate_side
        centre = y + levels[side].head_centre
        far = y + (frame.w + rules.gate_endcap if side == DOWN else -rules.gate_endcap)
        drawing.box("GatPoly.drawing", gate.x0, min(far, centre), gate.x1, max(far, centre))

    # join the two fingers of each slot in one bar with its head
    for index in range(len(row.slots)):
        first, second = [gate for gate in plan.gates if gate.slot == index]
        centre = y + levels[devices[first.key].gate_side].head_centre
        middle = snap_down((first.x0 + second.x1) // 2, rules.grid)
        drawing.box("GatPoly.drawing", first.x0, centre - dims.bar // 2, second.x1, centre + dims.bar // 2)
        draw_head(drawing, dims, middle, centre)

    # tie each dummy to its outer column
    for gate in plan.gates:
        if gate.key == DUMMY:
            draw_dummy_tie(drawing, dims, frame, plan, gate, y)

    # draw the gate and drain buses
    for side in (UP, DOWN):
        level = levels[side]
        if level.gate is not None:
            centre = y + level.head_centre
            x0, x1 = spans[level.gate]
            box = (x0, centre - pad_half, x1, centre + pad_half)
            drawing.box("Metal1.drawing", *box)
            drawn.gate_buses.append((level.gate, box))
        if level.drain is not None:
            x0, x1 = spans[level.drain]
            box = (x0, y + level.drain_bus[0], x1, y + level.drain_bus[1])
            drawing.box("Metal1.drawing", *box)
            drawn.drain_buses.append((level.drain, box))


def draw_head(drawing, dims, x, y):
    """Contact a gate bar and put a Metal1 pad over it."""
    half = dims.rules.contact // 2
    pad_half = dims.heads.pad // 2
    drawing.box("Cont.drawing", x - half, y - half, x + half, y + half)
    drawing.box("Metal1.drawing", x - pad_half, y - pad_half, x + pad_half, y + pad_half)


def draw_source_stack(drawing, dims, x, y, vias):
    """Metal2 over a source column's vias, with Via2 on every Via1 up to the Metal3 bus."""
    rules = dims.rules
    width = dims.heads.strap
    bottom = vias[0] - rules.m2_via_endcap
    top = vias[-1] + rules.via + rules.m2_via_endcap
    if width * (top - bottom) < dims.m2_min_area:
        width = snap_up(dims.via_pad, 2 * rules.grid)
        height = snap_up(math.ceil(dims.m2_min_area / width), 2 * rules.grid)
        grow = snap_up(max(0, height - (top - bottom) + 1) // 2, rules.grid)
        bottom -= grow
        top += grow
    drawing.box("Metal2.drawing", x - width // 2, y + bottom, x + width // 2, y + top)
    for via in vias:
        drawing.box("Via2.drawing", x - rules.via // 2, y + via, x + rules.via // 2, y + via + rules.via)


def draw_dummy_tie(drawing, dims, frame, plan, gate, y):
    """Head a dummy beside its outer column and join the two in Metal1."""
    rules = dims.rules
    side = gate.end
    centre = y + frame.levels[side].head_centre
    middle = snap_down(gate.middle, rules.grid)
    half = max(dims.heads.poly, rules.gate_length) // 2
    drawing.box("GatPoly.drawing", middle - half, centre - dims.bar // 2, middle + half, centre + dims.bar // 2)
    draw_head(drawing, dims, middle, centre)

    # run the outer column's metal out to the head level and across to the pad
    column = plan.columns[0] if side == DOWN else plan.columns[-1]
    column_half = rules.via // 2 + rules.m1_via_enclosure
    strip = centre_of(column, rules)
    pad_half = dims.heads.pad // 2
    left = min(strip - column_half, middle - pad_half)
    right = max(strip + column_half, middle + pad_half)
    drawing.box("Metal1.drawing", left, centre - pad_half, right, centre + pad_half)
    edge = y + frame.metal[side]
    drawing.box("Metal1.drawing", strip - column_half, min(edge, centre), strip + column_half, max(edge, centre))


def draw_landing(drawing, dims, x, y, outward_side=0):
    """Stack Via1 to Via3 at (x, y) with Metal2 and Metal3 pads; a pad reaches outward_side when one is given."""
    rules = dims.rules
    half = rules.via // 2
    width = snap_up(dims.via_pad, 2 * rules.grid)
    height = snap_up(math.ceil(dims.m2_min_area / width), 2 * rules.grid)
    side_enclosure = rules.m2_via_enclosure
    if outward_side == UP:
        y0 = y - half - side_enclosure
        y1 = y0 + height
    elif outward_side == DOWN:
        y1 = y + half + side_enclosure
        y0 = y1 - height
    else:
        y0 = y - height // 2
        y1 = y0 + height
    for layer in ("Via1", "Via2", "Via3"):
        drawing.box(f"{layer}.drawing", x - half, y - half, x + half, y + half)
    for layer in ("Metal2", "Metal3"):
        drawing.box(f"{layer}.drawing", x - width // 2, y0, x + width // 2, y1)


def draw_joiners(drawing, dims, frame, cell, drawn):
    """Join the two rows' buses: Metal4 lines for the gates and drains, a Metal3 line for the source."""
    rules = dims.rules
    left, right = joined_devices(cell)
    first = drawn.rows[0].plan
    places = []
    for key, gate_column, drain_column in (
        (left, first.columns[1], first.drains[0]),
        (right, first.columns[-2], first.drains[-1]),
    ):
        device = cell.devices[key]
        gate_level = frame.levels[device.gate_side]
        drain_level = frame.levels[device.drain_side]
        heads = [row.y + gate_level.head_centre for row in drawn.rows]
        places.append((centre_of(gate_column, rules), heads, device.gate_side))
        bus_centre = (drain_level.drain_bus[0] + drain_level.drain_bus[1]) // 2
        places.append((centre_of(drain_column, rules), [row.y + bus_centre for row in drawn.rows], 0))

    # land each bus and run Metal4 between the landings
    half = rules.via // 2
    line_half = half + rules.m2_via_enclosure
    for x, ys, side in places:
        for y in ys:
            draw_landing(drawing, dims, x, y, side)
        drawing.box(
            "Metal4.drawing",
            x - line_half,
            min(ys) - half - rules.m2_via_endcap,
            x + line_half,
            max(ys) + half + rules.m2_via_endcap,
        )

    # join the source buses at the middle column
    middle = first.end // 2
    column = min((c for c in first.columns if c.net == SOURCE), key=lambda c: abs(centre_of(c, rules) - middle))
    x = centre_of(column, rules)
    buses = drawn.source_buses
    drawing.box("Metal3.drawing", x - line_half, min(b[1] for b in buses), x + line_half, max(b[3] for b in buses))


def draw(cell, tech, cell_name):
    """Draw the cell and return its layout."""
    dims = dimensions(tech, cell.size)
    frame = plan_frame(cell.size, cell.devices, dims)
    core = Drawing(tech, cell_name)
    drawn = Drawn()

    # draw the rows one below the other
    plans = [plan_row(slots, cell.devices, dims.rules, cell.tie) for slots in cell.rows]
    spans = bus_spans(cell, plans, dims)
    pitch = frame.height + dims.space
    for index, (slots, plan) in enumerate(zip(cell.rows, plans)):
        row = Row(y=-index * pitch, slots=tuple(slots), plan=plan)
        draw_row(core, dims, frame, cell, row, spans, drawn)
        drawn.rows.append(row)
    if len(drawn.rows) > 1:
        draw_joiners(core, dims, frame, cell, drawn)

    # label the first row's buses
    labelled = set()
    for net, box in drawn.gate_buses + drawn.drain_buses:
        if net not in labelled:
            core.pin(net, "Metal1", *box)
            labelled.add(net)
    core.pin(SOURCE, "Metal3", *drawn.source_buses[0])
    if not cell.tap:
        return core.layout
    return add_ring(core, dims, frame, cell, drawn, tech, cell_name)


def add_ring(core, dims, frame, cell, drawn, tech, cell_name):
    """Ring the core in the bulk's tap, tie the outer columns to it, and put a PMOS cell in one NWell."""
    tap = TAPS[cell.size.kind]
    holder = ring.Core(path=None, layout=core.layout, cell=core.cell, spice="")
    layout, geometry = ring.draw_ring(holder, tech, tap, ring.minimum_width_nm(tech, tap), cell.bulk, cell_name)
    drawing = Drawing.on(tech, layout)

    # run each outer column's metal across to the ring
    rules = dims.rules
    column_half = rules.via // 2 + rules.m1_via_enclosure
    for row in drawn.rows:
        first, last = row.plan.columns[0], row.plan.columns[-1]
        bottom, top = row.y + frame.metal[DOWN], row.y + frame.metal[UP]
        drawing.box("Metal1.drawing", geometry.inner.left, bottom, centre_of(first, rules) + column_half, top)
        drawing.box("Metal1.drawing", centre_of(last, rules) - column_half, bottom, geometry.inner.right, top)

    if cell.size.kind == PMOS:
        grow = to_nm(tech.rule("NW_e"))
        box = geometry.outer.enlarged(grow, grow)
        drawing.box("NWell.drawing", box.left, box.bottom, box.right, box.top)
    return layout


def finger_order(slots):
    """The keys of one row's fingers from the left: a dummy, two fingers per slot, and a dummy."""
    return [DUMMY] + [key for key in slots for _ in range(2)] + [DUMMY]


def device_lines(cell):
    """One instance per finger, row by row from the left, as (name, drain, gate, source)."""
    lines = []
    counts = {}
    for slots in cell.rows:
        for key in finger_order(slots):
            prefix = "DUMMY" if key == DUMMY else key
            index = counts.get(prefix, 0)
            counts[prefix] = index + 1
            if key == DUMMY:
                lines.append((f"X{prefix}_{index}", SOURCE, cell.tie, cell.tie))
            else:
                device = cell.devices[key]
                lines.append((f"X{prefix}_{index}", device.drain, device.gate, SOURCE))
    return lines


def netlist(cell, cell_name, ports, title, command):
    """The subcircuit of the cell, one instance per finger, dummies as drawn."""
    size = cell.size
    w = f"{size.w_nm / 1000:g}u"
    l = f"{size.l_nm / 1000:g}u"
    model = MODELS[size.kind]
    lines = [f"* {cell_name}: {title}", f"* written by {command}", f".subckt {cell_name} {' '.join(ports)}"]
    for name, drain, gate, source in device_lines(cell):
        lines.append(f"{name} {drain} {gate} {source} {cell.bulk} {model} w={w} l={l} ng=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def format_um(value):
    """A length for a file name: 0.5 as 0p5, 5 as 5."""
    return f"{value:.6g}".replace(".", "p")


@dataclass(frozen=True)
class Finger:
    """One transistor read back from a layout: type, place, size in um and the labelled net of each terminal."""

    kind: str
    x: float
    y: float
    w: float
    l: float
    gate: str | None
    diffusions: tuple


CONNECTED = (
    ("GatPoly.drawing", "Cont.drawing"),
    ("Cont.drawing", "Metal1.drawing"),
    ("Metal1.drawing", "Via1.drawing"),
    ("Via1.drawing", "Metal2.drawing"),
    ("Metal2.drawing", "Via2.drawing"),
    ("Via2.drawing", "Metal3.drawing"),
    ("Metal3.drawing", "Via3.drawing"),
    ("Via3.drawing", "Metal4.drawing"),
)
TEXTS = {"Metal1.drawing": "Metal1.text", "Metal2.drawing": "Metal2.text", "Metal3.drawing": "Metal3.text",
         "Metal4.drawing": "Metal4.text"}


def read_fingers(path, tech):
    """Extract every transistor of a drawn cell with KLayout, nets named by their metal labels."""
    layout, cell = inspect.read_layout(path)
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def make(name, text=False):
        layer, datatype = tech.layer(name)
        index = layout.find_layer(layer, datatype)
        if index is None:
            return extractor.make_text_layer(name) if text else extractor.make_layer(name)
        return extractor.make_text_layer(index, name) if text else extractor.make_layer(index, name)

    names = dict.fromkeys(name for pair in CONNECTED for name in pair)
    layers = {name: make(name) for name in names}
    activ = make("Activ.drawing")
    psd = make("pSD.drawing")
    nwell = make("NWell.drawing")
    poly = layers["GatPoly.drawing"]

    # split diffusion by implant and well
    nactiv = (activ - psd) - nwell
    pactiv = (activ & psd) & nwell
    taps = ((activ & psd) - nwell) + ((activ - psd) & nwell)
    ndiff = nactiv - poly
    pdiff = pactiv - poly
    extractor.register(ndiff, "ndiff")
    extractor.register(pdiff, "pdiff")
    extractor.register(taps, "taps")
    for kind, diffusion, active in ((NMOS, ndiff, nactiv), (PMOS, pdiff, pactiv)):
        gate = poly & active
        extractor.register(gate, f"{kind}_gate")
        device = kdb.DeviceExtractorMOS3Transistor(kind.upper())
        extractor.extract_devices(device, {"SD": diffusion, "G": gate, "P": poly})

    # connect the conductors and name nets by their labels
    for name, region in layers.items():
        extractor.connect(region)
    for lower, upper in CONNECTED:
        extractor.connect(layers[lower], layers[upper])
    for region in (ndiff, pdiff, taps):
        extractor.connect(region)
        extractor.connect(region, layers["Cont.drawing"])
    for metal, text in TEXTS.items():
        extractor.connect(layers[metal], make(text, text=True))
    extractor.extract_netlist()

    fingers = []
    for circuit in extractor.netlist().each_circuit():
        for device in circuit.each_device():
            def net(terminal):
                found = device.net_for_terminal(terminal)
                return found.name if found is not None and found.name else None

            box = device.trans.disp
            fingers.append(
                Finger(
                    kind=device.device_class().name.lower(),
                    x=round(box.x, 4),
                    y=round(box.y, 4),
                    w=round(device.parameter("W"), 4),
                    l=round(device.parameter("L"), 4),
                    gate=net("G"),
                    diffusions=tuple(sorted((net("S") or "", net("D") or ""))),
                )
            )
    return sorted(fingers, key=lambda finger: (-finger.y, finger.x))


def finger_rows(fingers):
    """Fingers grouped by row from the top, each row from the left."""
    rows = {}
    for finger in fingers:
        rows.setdefault(finger.y, []).append(finger)
    return [sorted(rows[y], key=lambda finger: finger.x) for y in sorted(rows, reverse=True)]
