"""Driver layout generator"""

from dataclasses import dataclass, field

import klayout.db as kdb

from crumb.layout import parts
from crumb.layout.common import Drawing, snap_down, to_nm
from crumb.layout.stack import MERGED, StackParams, draw_stack
from crumb.layout.wiring import Wiring

CELL = "driver"
STRAP_UM = 0.8

# stack core levels, nm from the bottom of the diffusion row
SOURCE_STRAP = (650, 2750)
SOURCE_VIAS = 1700
DRAIN_STRAP = (6500, 8600)
DRAIN_VIAS = 7550
# half the height of a column's via block, so that it holds two TopVia1 cuts
RISER_HALF = 1050
RISER_TOP = 8200

# how far each gate bus runs past the row to its via block, nm; staggered so the blocks clear each other,
# and G2's block clears the Metal2 that ties the end source columns to the source line above the row
BUS_REACH = {"G1": 1250, "G2": 750, "G3": 1650}


def box(x0, y0, x1, y1):
    return kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


@dataclass
class StackCore:
    """One side's ringed stack: its part, ring, diffusion columns and the via blocks at its gate bus ends."""

    part: parts.Part
    ring: object
    columns: list
    row_height: int
    gates: dict = field(default_factory=dict)


def build_stack(layout, tech, schematic, name):
    """Draw one side's merged stack with its straps, gate risers and ring."""
    params = StackParams(
        n=schematic.stack_n, w=schematic.stack_w, fingers=schematic.stack_fingers, style=MERGED,
        l=schematic.stack_l, tap=False, strap=STRAP_UM, shield=True,
    )
    core_layout, core_cell, columns = draw_stack(params, tech, f"{name}_core")
    pins = parts.read_pins(core_layout, core_cell, tech)
    drawing = Drawing.on(tech, core_layout)
    wiring = Wiring(drawing)
    drain_bus = pins["D"][1]
    half = to_nm(STRAP_UM) // 2

    # take every source column up to the source strap and every drain column to the drain strap
    sources = []
    drains = []
    for column in columns:
        if column["kind"] != "sd":
            continue
        centre = column["contact_x"] + to_nm(tech.rule("Cnt_a")) // 2
        if column["net"] == "S":
            wiring.vias(box(centre - half, SOURCE_VIAS - RISER_HALF, centre + half, SOURCE_VIAS + RISER_HALF), "Metal2", "TopMetal1")
            sources.append(centre)
        else:
            wiring.metal("Metal2", centre - half, drain_bus.bottom, centre + half, RISER_TOP)
            wiring.vias(box(centre - half, DRAIN_VIAS - RISER_HALF, centre + half, DRAIN_VIAS + RISER_HALF), "Metal2", "TopMetal1")
            drains.append(centre)

    # run each gate bus past both ends of the row and lift it to Metal3 there
    gates = {}
    for gate, extra in BUS_REACH.items():
        bus = pins[gate][1]
        left = min(sources + drains) - half - extra
        right = max(sources + drains) + half + extra
        wiring.metal("Metal1", left, bus.bottom, right, bus.top)
        for end, x in (("outer", left), ("inner", right)):
            inward = 1 if end == "outer" else -1
            via = box(x, bus.bottom, x + inward * 790, bus.top)
            wiring.vias(via, "Metal1", "Metal3")
            gates[(gate, end)] = via

    # ring the core on the ground net
    part, geometry = parts.ringed(layout, tech, core_layout, core_cell, "VSS", name)
    ring_wiring = parts.drawing_of(part, tech)
    inner, outer = geometry.inner, geometry.outer

    # tie the ring to the source strap on both sides, and draw the straps across the ring
    for x0, x1 in ((outer.left, inner.left), (inner.right, outer.right)):
        ring_wiring.vias(box(x0, SOURCE_VIAS - RISER_HALF, x1, SOURCE_VIAS + RISER_HALF), "Metal1", "TopMetal1")
    ring_wiring.metal("TopMetal1", outer.left, SOURCE_STRAP[0], outer.right, SOURCE_STRAP[1])
    ring_wiring.metal("TopMetal1", min(drains) - 820, DRAIN_STRAP[0], max(drains) + 820, DRAIN_STRAP[1])

    # lift the source strap to TopMetal2 along its length
    step = 3000
    for x in range(outer.left + 1500, outer.right - 1000, step):
        ring_wiring.vias(box(x - 500, SOURCE_STRAP[0], x + 500, SOURCE_STRAP[1]), "TopMetal1", "TopMetal2")
    ring_wiring.metal("TopMetal2", outer.left, SOURCE_STRAP[0], outer.right, SOURCE_STRAP[1])

    return StackCore(part=part, ring=geometry, columns=columns, row_height=to_nm(schematic.stack_w), gates=gates)


def um(value):
    return int(round(value * 1000))


class Block:
    """The driver's top cell: placed parts, wiring and labels."""

    def __init__(self, tech):
        self.tech = tech
        self.drawing = Drawing(tech, CELL)
        self.layout = self.drawing.layout
        self.top = self.drawing.cell
        self.wiring = Wiring(self.drawing)
        self.cells = {}
        self.spans = {}

    def part(self, key, build):
        if key not in self.cells:
            self.cells[key] = build()
        return self.cells[key]

    def place(self, part, x, y, mirrored=False, rotated=False):
        """Place a part with the lower left corner of its bounding box at x, y (the lower right when mirrored)."""
        base = kdb.Trans(kdb.Trans.R90 if rotated else kdb.Trans.R0)
        if mirrored:
            base = kdb.Trans(kdb.Trans.M90) * base
        bbox = part.bbox.transformed(base)
        anchor_x = bbox.right if mirrored else bbox.left
        trans = kdb.Trans(x - anchor_x, y - bbox.bottom) * base
        self.top.insert(kdb.CellInstArray(part.cell.cell_index(), trans))
        return parts.Placed(part, trans)

    def metal(self, name, x0, y0, x1, y1):
        return self.wiring.metal(name, x0, y0, x1, y1)

    def label(self, metal, text, x, y):
        self.wiring.label(f"{metal}.text", text, x, y)


def pin_box(placed, name):
    return placed.pin(name)[1]


def drop(block, x, y_pin, y_track, low, along="x", pin_x=None, track_x=None):
    """A Metal4 drop at x from a pin on metal low at y_pin to a Metal3 track at y_track, two cuts a level at each end.

    pin_x and track_x move a joint's centre off the drop, where a neighbour leaves no room on one side.
    """
    if low != "Metal4":
        block.wiring.joint(x if pin_x is None else pin_x, y_pin, low, "Metal4", along)
    block.metal("Metal4", x - 155, min(y_pin, y_track) - 155, x + 155, max(y_pin, y_track) + 155)
    block.wiring.joint(x if track_x is None else track_x, y_track, "Metal3", "Metal4", "x")
    span = block.spans.setdefault(y_track, [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


def track(block, y, x0, x1):
    """A Metal3 track from x0 to x1."""
    block.metal("Metal3", x0 - 155, y - 155, x1 + 155, y + 155)


def head_centre(placed, name):
    pin = pin_box(placed, name)
    return pin.center().x, pin.center().y


# centre column half-width, core origin of the stacks and top edge, um
XC = 20.0
Y_CORE = 33.0
HEIGHT = 73.5

# Metal3 tracks of the centre channel, um; VB1R carries the reference current into the replica, and VB1 takes
# the replica's gate voltage to the feeds from a joint that no current passes
TRACKS = {"VB1": 30.4, "VB1R": 32.2, "T3": 32.8, "T2": 33.4, "X3": 34.0, "X2": 34.6, "VSS": 35.2, "VS": 35.8}
PORTS = ("INP", "INN", "DP", "DN", "OUTP", "OUTN", "VS", "VDD", "VSS")
UNLABELLED = PORTS + ("VB1R",)


def draw(schematic, tech):
    """Draw the driver and return its layout."""
    block = Block(tech)
    inst = schematic.instances

    # build the parts
    stack = build_stack(block.layout, tech, schematic, "driver_stack_ring")

    def cap(name):
        side = inst[name].um("w")
        key = f"cap_{um(side)}"
        return block.part(key, lambda: parts.capacitor(block.layout, tech, side, key))

    def res(name):
        w, l = inst[name].um("w"), inst[name].um("l")
        key = f"rppd_{um(w)}_{um(l)}"
        return block.part(key, lambda: parts.resistor(block.layout, tech, w, l, key))

    def mos(name):
        w, l = inst[name].um("w"), inst[name].um("l")
        key = f"nmos_{um(w)}_{um(l)}"
        return block.part(key, lambda: parts.single(block.layout, tech, w, l, key))

    replica_part = parts.replica(block.layout, tech, inst["XMR1"].um("w"), 2, inst["XMR1"].um("l"), "replica")

    # place both stacks, mirrored about the centre line
    outer = stack.ring.outer
    x_p = um(-XC) - 300 - outer.right
    y_core = um(Y_CORE)
    block.top.insert(kdb.CellInstArray(stack.part.cell.cell_index(), kdb.Trans(x_p, y_core)))
    block.top.insert(kdb.CellInstArray(stack.part.cell.cell_index(), kdb.Trans(kdb.Trans.M90, -x_p, y_core)))

    def at(point, sign):
        """A stack core point in top coordinates on side sign (-1 for P, +1 for N)."""
        x, y = point
        return -sign * (x + x_p), y + y_core

    for sign, side in ((-1, "P"), (1, "N")):
        draw_side(block, stack, at, sign, side, cap, res, mos)
    feeds = draw_centre(block, res, replica_part)
    draw_supplies(block, res, feeds)
    draw_tracks(block)
    label_islands(block, stack, at)
    return block.layout


def side_place(block, part, sign, x_left, y_bottom, rotated=False):
    """Place a part on side sign: as given on the P side, mirrored about the centre line on the N side."""
    if sign < 0:
        return block.place(part, um(x_left), um(y_bottom), rotated=rotated)
    return block.place(part, -um(x_left), um(y_bottom), mirrored=True, rotated=rotated)


def draw_side(block, stack, at, sign, side, cap, res, mos):
    """Draw the gate capacitors, input and output capacitors and gate feeds of one side."""
    def X(value):
        return -sign * um(value)

    def gate_via(gate, end):
        centre = stack.gates[(gate, end)].center()
        return at((centre.x, centre.y), sign)

    # place the capacitors of this side
    # The top gate capacitor grows outward and down from its corner by the input capacitor, whatever its size.
    c3_part = cap(f"XC3{side}")
    side_place(block, c3_part, sign, -60.26 - c3_part.bbox.width() / 1000, 28.14 - c3_part.bbox.height() / 1000)
    side_place(block, cap(f"XCIN{side}"), sign, -57.1, 1.0)
    side_place(block, cap(f"XCSH{side}"), sign, -28.1, 19.8)
    side_place(block, cap(f"XC2{side}"), sign, -65.6, 49.4)
    side_place(block, cap(f"XCO{side}"), sign, -46.6, 43.0)
    rout = side_place(block, res(f"XRO{side}"), sign, -49.0, 60.0)

    # G3 to the bottom plate of its capacitor below the bus's outer end
    x, y = gate_via("G3", "outer")
    block.wiring.joint(x, y, "Metal3", "Metal4")
    tab = um(28.6)
    block.metal("Metal5", x - 400, um(27.6), x + 400, um(29.1))
    block.metal("Metal4", x - 155, tab - 155, x + 155, y + 155)
    block.wiring.joint(x, tab, "Metal4", "Metal5", "y")
    block.label("Metal4", f"G3{side}", x, (tab + y) // 2)

    # G1 to the bottom plate of the input capacitor
    x, y = gate_via("G1", "outer")
    target = X(-56.6)
    track(block, y, min(x, target), max(x, target))
    block.wiring.joint(target, y, "Metal3", "Metal4")
    tab = um(28.0)
    block.metal("Metal5", target - 400, um(26.8), target + 400, um(28.5))
    block.metal("Metal4", target - 155, tab - 155, target + 155, y + 155)
    block.wiring.joint(target, tab, "Metal4", "Metal5", "y")

    # G2 up to the bottom plate of its capacitor above the bus's outer end
    x, y = gate_via("G2", "outer")
    block.wiring.joint(x, y, "Metal3", "Metal4")
    tab = um(49.2)
    block.metal("Metal5", min(x - 400, X(-65.0)), um(48.6), max(x + 400, X(-65.0)), um(50.2))
    block.metal("Metal4", x - 155, y - 155, x + 155, tab + 155)
    block.wiring.joint(x, tab, "Metal4", "Metal5", "y")

    # join the drain strap to the output capacitor's top plate, and take both plates to the top edge
    block.metal("TopMetal1", X(-44.5), um(41.0), X(-23.5), um(45.0))
    block.wiring.pin(f"D{side}", "TopMetal1", box(X(-35.0), um(67.0), X(-31.0), um(HEIGHT)))
    block.wiring.pin(f"OUT{side}", "Metal5", box(X(-44.5), um(68.0), X(-41.5), um(HEIGHT)))

    # the output bleed resistor: top to the output plate, bottom to the gate capacitor's ground plate
    x, y = head_centre(rout, "B")
    block.wiring.joint(x, y, "Metal1", "Metal5")
    block.metal("Metal5", x, y - 250, X(-46.0), y + 250)
    x, y = head_centre(rout, "A")
    block.wiring.joint(x + sign * 400, y, "Metal1", "TopMetal1")
    block.metal("TopMetal1", x, y - 820, X(-52.0), y + 820)

    # input: the input capacitor's top plate to the bottom edge, and the shunt capacitor's bottom plate to it
    block.wiring.pin(f"IN{side}", "TopMetal1", box(X(-46.0), 0, X(-42.0), um(2.6)))
    block.metal("Metal5", X(-30.6), um(22.0), X(-28.0), um(24.0))
    block.wiring.via_at(X(-30.2), um(23.0), "Metal5", "TopMetal1", width=420, height=420)
    block.metal("TopMetal1", X(-32.5), um(22.18), X(-29.4), um(23.82))

    # ground plates of the gate and shunt capacitors up to TopMetal2
    for x_centre, y0, y1, via_y in ((-65.0, 22.0, 34.0, 23.0), (-24.4, 22.5, 34.0, 23.5), (-58.0, 35.0, 58.0, 57.0)):
        block.wiring.joint(X(x_centre), um(via_y), "TopMetal1", "TopMetal2", "y")
        block.metal("TopMetal2", X(x_centre) - 1000, um(y0), X(x_centre) + 1000, um(y1))

    # gate feeds in the centre column, each drop at its own x
    rg2 = side_place(block, res(f"XRG2{side}"), sign, -19.0, 40.0)
    rg3 = side_place(block, res(f"XRG3{side}"), sign, -16.0, 40.0)
    rb1 = side_place(block, res(f"XRB1{side}"), sign, -13.0, 40.0)
    feeds = (
        (rg2, "G2", TRACKS["T2"], -17.7),
        (rg3, "G3", TRACKS["T3"], -14.7),
        (rb1, "G1", TRACKS["VB1"], -11.2),
    )
    for placed, gate, bias_track, bias_x in feeds:
        x_gate, y_gate = gate_via(gate, "inner")
        x_head, y_head = head_centre(placed, "A")
        track(block, y_gate, min(x_gate, x_head), max(x_gate, x_head))
        drop(block, x_head, y_head, y_gate, "Metal1")
        block.label("Metal3", f"{gate}{side}", (x_gate + x_head) // 2, y_gate)
        x_head, y_head = head_centre(placed, "B")
        pin = pin_box(placed, "B")
        block.metal("Metal1", min(pin.left, X(bias_x)) - 150, pin.bottom, max(pin.right, X(bias_x)) + 150, pin.top)
        drop(block, X(bias_x), y_head, um(bias_track), "Metal1")

    # the replica's gate capacitor, this side's half
    mcap = side_place(block, mos(f"XMCAP{1 if side == 'P' else 2}"), sign, -19.5, 16.0)
    x = X(-18.5)
    for name in ("B", "S", "D"):
        block.wiring.joint(x, pin_box(mcap, name).center().y, "Metal1", "Metal4")
    drop(block, x, pin_box(mcap, "B").center().y, um(TRACKS["VSS"]), "Metal1")
    gate = pin_box(mcap, "G1").center()
    drop(block, gate.x, gate.y, um(TRACKS["VB1"]), "Metal1")

    # the tap capacitor at the bottom of the centre column
    side_place(block, cap("XCT2" if side == "P" else "XCT3"), sign, -17.6, 1.0)
    bias = TRACKS["T2"] if side == "P" else TRACKS["T3"]
    block.metal("Metal5", X(-7.5), um(13.8), X(-6.5), um(15.6))
    block.wiring.joint(X(-7.0), um(15.0), "Metal4", "Metal5", "y")
    drop(block, X(-7.0), um(15.0), um(bias), "Metal4")
    block.wiring.joint(X(-11.0), um(7.6), "TopMetal1", "TopMetal2", "x")
    block.metal("TopMetal2", X(-12.0), um(6.6), X(0.0), um(8.6))

    # the level-shift diode of this side's tap: drain and gate to the tap, source to the divider
    diode = side_place(block, mos("XMD2" if side == "P" else "XMD3"), sign, -4.6, 22.5)
    tap_net, divider = ("T2", "X2") if side == "P" else ("T3", "X3")
    x = X(-4.3)
    block.wiring.joint(X(-4.06), pin_box(diode, "D").center().y, "Metal1", "Metal4")
    drop(block, x, pin_box(diode, "G1").center().y, um(TRACKS[tap_net]), "Metal1", pin_x=X(-4.06), track_x=X(-4.06))
    source = pin_box(diode, "S")
    block.metal("Metal1", source.left, source.bottom, X(-2.8), source.top)
    drop(block, X(-3.0), source.center().y, um(TRACKS[divider]), "Metal1")
    bulk = pin_box(diode, "B")
    block.metal("Metal1", X(-5.05), bulk.bottom, bulk.right if sign < 0 else bulk.left, bulk.top)
    drop(block, X(-4.9), bulk.center().y, um(TRACKS["VSS"]), "Metal1")


def draw_centre(block, res, replica_part):
    """Draw the shared bias: divider, reference, tap feeds, replica, ground stack and the channel tracks."""

    # the divider VS, X3, X2, VSS from the top, one resistor above the other
    rla = block.place(res("XRLA"), um(-10.0), um(40.0))
    rlb = block.place(res("XRLB"), um(-10.0), rla.bbox.top + 485)
    rlc = block.place(res("XRLC"), um(-10.0), rlb.bbox.top + 500)
    # RLA's joints lean away from the X2 lane beside it
    x, y = head_centre(rla, "A")
    drop(block, x, y, um(TRACKS["VSS"]), "Metal1", pin_x=x - 250, track_x=x - 250)
    for lower, upper, net, lane, joint in ((rla, rlb, "X2", -8.75, -8.85), (rlb, rlc, "X3", -8.0, -8.0)):
        top, bottom = pin_box(lower, "B"), pin_box(upper, "A")
        block.metal("Metal1", top.left, top.bottom, top.right, bottom.top)
        y = snap_down((top.center().y + bottom.center().y) // 2, 5)
        block.metal("Metal1", top.left, y - 155, um(lane) + 155, y + 155)
        drop(block, um(lane), y, um(TRACKS[net]), "Metal1", along="y", track_x=um(joint))
    pin = pin_box(rlc, "B")
    block.metal("Metal1", pin.left, pin.bottom, um(-7.2) + 155, pin.top)
    drop(block, um(-7.2), pin.center().y, um(TRACKS["VS"]), "Metal1", along="y")

    # the reference resistor from VDD, and the tap feeds from VS
    rref = block.place(res("XRREF"), um(-6.5), um(40.0))
    rf2 = block.place(res("XRF2"), um(5.3), um(40.0))
    rf3 = block.place(res("XRF3"), um(9.3), um(40.0))
    for placed, net in ((rref, "VB1R"), (rf2, "T2"), (rf3, "T3")):
        x, y = head_centre(placed, "A")
        drop(block, x, y, um(TRACKS[net]), "Metal1")

    # the replica: the reference current enters its drain strap below the gate's joint, and VB1 leaves above it
    replica = block.place(replica_part, um(-1.71), um(21.0))
    ref = pin_box(replica, "REF").center()
    current = (ref.x - 500, ref.y + 65)
    sense = (ref.x + 500, ref.y + 965)
    block.metal("Metal2", current[0], ref.y - 235, ref.x + 100, ref.y + 165)
    # a second cut from the gate's pad to the strap, beside the primitive's own
    block.metal("Metal1", ref.x - 600, ref.y - 155, ref.x, ref.y + 155)
    block.wiring.via_at(ref.x - 450, ref.y, "Metal1", "Metal2", width=190, height=190)
    block.metal("Metal2", ref.x - 100, ref.y, ref.x + 100, sense[1] + 100)
    block.metal("Metal2", ref.x - 100, sense[1] - 200, sense[0], sense[1] + 100)
    drop(block, current[0], current[1], um(TRACKS["VB1R"]), "Metal2", along="y")
    drop(block, sense[0], sense[1], um(TRACKS["VB1"]), "Metal2", along="y")

    # the replica's source straight up to the ground spine, and its ring to the ground track
    source = pin_box(replica, "S").center()
    block.wiring.joint(source.x, source.y, "Metal3", "TopMetal2", "y")
    ring = pin_box(replica, "B")
    drop(block, um(1.3), ring.center().y, um(TRACKS["VSS"]), "Metal1")

    # ground: the channel's ground track up to TopMetal2, the centre bar and the spine to the ground pin
    block.wiring.joint(um(-2.0), um(TRACKS["VSS"]), "Metal3", "Metal4", "x")
    block.wiring.joint(um(-2.0), um(TRACKS["VSS"]) - 155 + 1930, "Metal4", "TopMetal2", "y")
    block.spans[um(TRACKS["VSS"])][0] = min(block.spans[um(TRACKS["VSS"])][0], um(-2.0))
    block.metal("TopMetal2", um(-XC - 1.0), um(33.7), um(XC + 1.0), um(35.7))
    block.metal("TopMetal2", um(-2.0), 0, um(2.0), um(35.7))
    block.wiring.pin("VSS", "TopMetal2", box(um(-2.0), 0, um(2.0), um(2.0)))
    return rref, rf2, rf3



def draw_supplies(block, res, feeds):
    """Draw the dropping resistor on the centre line with the VDD and VS bars, and the feeds on them."""
    rdrop = block.place(res("XRDROP"), um(-1.82), um(40.5), rotated=True)
    heads = sorted((pin_box(rdrop, name), name) for name in ("A", "B"))
    (left, _), (right, _) = heads
    block.metal("Metal1", um(-3.5), left.bottom, left.right, left.top)
    block.metal("Metal1", right.left, right.bottom, um(3.5), right.top)
    block.wiring.vias(box(um(-3.5), left.bottom + 100, um(-1.4), left.top - 100), "Metal1", "TopMetal1")
    block.wiring.vias(box(um(1.4), right.bottom + 100, um(3.5), right.top - 100), "Metal1", "TopMetal1")
    block.wiring.pin("VDD", "TopMetal1", box(um(-4.18), um(HEIGHT) - 1000, um(-1.18), um(HEIGHT)))
    block.metal("TopMetal1", um(-4.18), left.bottom, um(-1.18), um(HEIGHT))
    block.wiring.pin("VS", "TopMetal1", box(um(1.18), um(HEIGHT) - 1000, um(4.18), um(HEIGHT)))
    block.metal("TopMetal1", um(1.18), um(35.0), um(4.18), um(HEIGHT))
    # The joint's Metal3 is 420 nm tall, so it sits 10 nm high to keep the wide-metal space to the ground track.
    block.wiring.joint(um(2.68), um(TRACKS["VS"]) + 10, "Metal3", "TopMetal1", "x")
    span = block.spans.setdefault(um(TRACKS["VS"]), [um(2.68), um(2.68)])
    span[1] = max(span[1], um(2.68))

    # the reference resistor's top to VDD, the tap feeds' tops to VS
    rref, rf2, rf3 = feeds
    # RREF's joint sits 0.3 um towards VDD, clear of the VS lane beside it
    for placed, edge, shift in ((rref, um(-1.18), 300), (rf2, um(1.18), 0), (rf3, um(1.18), 0)):
        x, y = head_centre(placed, "B")
        block.wiring.joint(x + shift, y, "Metal1", "TopMetal1", "x")
        block.metal("TopMetal1", x, y - 820, edge, y + 820)


def draw_tracks(block):
    """Draw each channel track from its leftmost to its rightmost drop, and name the inner nets among them."""
    names = {um(y): net for net, y in TRACKS.items()}
    for y, (x0, x1) in sorted(block.spans.items()):
        if y in names:
            track(block, y, x0, x1)
            # A port keeps its one label on its pin, which rc extraction takes as the port's node.
            if names[y] not in UNLABELLED:
                block.label("Metal3", names[y], (x0 + x1) // 2, y)


def label_islands(block, stack, at):
    """Name every merged island of both stacks on the Activ layer, as the schematic's instances name them."""
    for sign, instance in ((-1, "xsp"), (1, "xsn")):
        for column in stack.columns:
            if column["kind"] != "merged":
                continue
            x, y = at(((column["x0"] + column["x1"]) // 2, stack.row_height // 2), sign)
            block.drawing.text("Activ.drawing", f"{instance}_{column['net']}", x, y)
