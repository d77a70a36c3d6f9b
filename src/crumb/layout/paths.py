"""Current paths of the drawn driver"""

import argparse
import hashlib
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np

from crumb import rppd, spice, stress
from crumb import tech as kit
from crumb.layout import inspect, joints, network, parts

# maximum current densities of the process specification, section 2.15 (11 years at 105 C) and 2.8 (rppd)
METAL_MA_PER_UM = {
    "Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0, "TopMetal2": 16.0,
}
# narrow lines carry a fixed current instead: up to 0.36 um of Metal1, and 0.2 to 0.3 um of Metal2 to Metal5
NARROW = {
    "Metal1": (0.36, 0.36), "Metal2": (0.3, 0.6), "Metal3": (0.3, 0.6), "Metal4": (0.3, 0.6), "Metal5": (0.3, 0.6),
}
NARROW_METAL1_UM, NARROW_METAL1_MA = NARROW["Metal1"]
VIA_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
RPPD_MA_PER_UM = 1.2
# one row of contacts at the kit's 0.34 um pitch in an rppd head
HEAD_PITCH_UM = network.CONTACT_PITCH_UM
PORTS = ("VDD", "VS", "DP", "DN", "VSS")
LIMITS = Path("signoff/driver.limits.toml")
# the stack's dropping resistor carries the pout bench's supply current, so the op bench leaves it out
DROP = "RDROP"
OUTPUTS = ("OUTP", "OUTN")
NET_ORDER = ("VDD", "VB1", "VS", "T2", "T3", "X3", "X2", "VSS", "G1P", "G1N", "G2P", "G2N", "G3P", "G3N", "OUTP", "OUTN")


class PathError(Exception):
    pass


@dataclass
class Drawn:
    """What the layout holds on the current paths, in um and counts, and its metal as a network."""

    values: dict
    wiring: network.Network = None


def region(layout, cell, tech, name):
    return inspect.region(layout, cell, tech, name)


def pins(layout, cell, tech):
    """Pin boxes of the top cell's ports, by name."""
    try:
        found = parts.read_pins(layout, cell, tech)
    except parts.SchematicError as error:
        raise PathError(str(error)) from None
    missing = [name for name in PORTS if name not in found]
    if missing:
        raise PathError(f"no pin for {', '.join(missing)} in the top cell")
    return found


def cut(metal, x0, y0, x1, y1):
    """Pieces of metal inside a box, merged."""
    return (metal & kdb.Region(kdb.Box(x0, y0, x1, y1))).merged()


def width_across(metal, x, y, vertical):
    """Width of the piece of metal under a point, along x (vertical=False) or along y."""
    if vertical:
        pieces = cut(metal, x - 1, y - 100_000, x + 1, y + 100_000)
    else:
        pieces = cut(metal, x - 100_000, y - 1, x + 100_000, y + 1)
    for piece in pieces.each():
        box = piece.bbox()
        if box.contains(kdb.Point(x, y)):
            return (box.height() if vertical else box.width()) / 1000
    raise PathError(f"no metal under {x / 1000:g}, {y / 1000:g} um")


def count(layer, box):
    """Shapes of a cut layer whose centre lies in box."""
    return sum(1 for polygon in layer.each() if box.contains(polygon.bbox().center()))


def measure(path, tech=None):
    """Measure the drawn widths and contact and via counts of the driver's current paths."""
    tech = tech or kit.load()
    try:
        layout, cell = inspect.read_layout(path)
    except inspect.LayoutError as error:
        raise PathError(str(error)) from None
    layers = {
        name: region(layout, cell, tech, f"{name}.drawing")
        for name in ("Activ", "Cont", "Metal1", "Metal2", "TopMetal1", "TopMetal2", "PolyRes",
                     "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
    }
    found = pins(layout, cell, tech)
    values = {}

    # port bars
    for name in PORTS:
        metal, box = found[name]
        values[f"{name}.bar_um"] = width_across(layers[metal], box.center().x, box.center().y, vertical=False)

    # the dropping resistor: the widest rppd body, current along x
    bodies = sorted(layers["PolyRes"].merged().each(), key=lambda polygon: polygon.area())
    if not bodies:
        raise PathError("no rppd body in the layout")
    body = bodies[-1].bbox()
    values["RDROP.w_um"] = body.height() / 1000
    values["RDROP.l_um"] = body.width() / 1000
    for side, (x0, x1) in (("VDD", (body.left - 2000, body.left)), ("VS", (body.right, body.right + 2000))):
        head = kdb.Box(x0, body.bottom - 500, x1, body.top + 500)
        bars = [polygon.bbox() for polygon in layers["Cont"].each() if head.contains(polygon.bbox().center())]
        if not bars:
            raise PathError(f"no contact in RDROP's {side} head")
        values[f"RDROP.{side}.contact_um"] = sum(max(bar.width(), bar.height()) for bar in bars) / 1000
        for via in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
            values[f"RDROP.{side}.{via}"] = count(layers[via], head)
        values[f"RDROP.{side}.strip_um"] = body.height() / 1000

    # the stacks: the two diffusion rows as tall as a finger
    rows = sorted(
        (polygon.bbox() for polygon in layers["Activ"].merged().each() if polygon.is_box() and polygon.bbox().width() > 20_000),
        key=lambda box: box.left,
    )
    if len(rows) != 2:
        raise PathError(f"{len(rows)} stack rows found, not two")
    for side, row in zip(("P", "N"), rows):
        key = f"stack{side}"
        contacts = [polygon.bbox() for polygon in layers["Cont"].each() if row.contains(polygon.bbox().center())]
        columns = sorted({box.center().x for box in contacts})
        values[f"{key}.columns"] = len(columns)
        values[f"{key}.contacts_per_column"] = len(contacts) / len(columns)
        middle = row.center().y
        for metal in ("Metal1", "Metal2"):
            # the narrowest column strap that lies wholly inside the row
            pieces = cut(layers[metal], row.left, middle - 1, row.right, middle + 1).each()
            widths = [piece.bbox().width() for piece in pieces if row.left < piece.bbox().left and piece.bbox().right < row.right]
            if not widths:
                raise PathError(f"no {metal} column inside stack row {side}")
            values[f"{key}.{metal.lower()}_um"] = min(widths) / 1000
        values[f"{key}.Via1_per_column"] = count(layers["Via1"], row) / len(columns)

        # drain band above the row, source band over it
        drain_band = kdb.Box(row.left, row.top, row.right, row.top + 5000)
        # count each column's risers; the least over the inner columns stands for all
        drain_band = kdb.Box(row.left - 1000, row.top, row.right + 1000, row.top + 5000)
        source_band = kdb.Box(row.left - 1000, row.bottom, row.right + 1000, row.top)
        for via in ("Via2", "Via3", "Via4", "TopVia1"):
            for kind, band, first in (("drain", drain_band, 1), ("source", source_band, 2)):
                per_column = dict.fromkeys(columns[first:-1:2], 0)
                for polygon in layers[via].each():
                    centre = polygon.bbox().center()
                    if not band.contains(centre):
                        continue
                    nearest = min(columns, key=lambda x: abs(x - centre.x))
                    if nearest in per_column and abs(nearest - centre.x) < 600:
                        per_column[nearest] += 1
                values[f"{key}.{kind}.{via}"] = min(per_column.values())

        # probe the drain strap at the row's outer end, clear of the output capacitor's link, and the source
        # strap and ground bar at the row's middle, clear of the capacitors' ground drops
        outer_x = row.left + 3000 if side == "P" else row.right - 3000
        strap = cut(layers["TopMetal1"], outer_x - 1, row.top, outer_x + 1, row.top + 5000)
        if strap.is_empty():
            raise PathError(f"no drain strap above stack {side}")
        values[f"{key}.drain_strap_um"] = max(piece.bbox().height() for piece in strap.each()) / 1000
        centre_x = row.center().x
        values[f"{key}.source_strap_um"] = width_across(layers["TopMetal1"], centre_x, row.center().y - 1000, vertical=True)
        values[f"{key}.source_bar_um"] = width_across(layers["TopMetal2"], centre_x, row.center().y - 1000, vertical=True)
        ring = row.enlarged(4000, 4000)
        values[f"{key}.source.TopVia2"] = count(layers["TopVia2"], ring)

    try:
        joined = network.read(layout, cell, tech, found)
    except network.NetworkError as error:
        raise PathError(f"{path}: {error}") from None
    return Drawn(values, joined)


@dataclass
class Row:
    path: str
    element: str
    drawn: str
    current_ma: float
    figure: float
    limit: float
    unit: str
    origin: str = ""
    # a joint of a supply or bias net with a level under the two cuts every such joint must hold
    single: bool = False

    @property
    def margin(self):
        return self.limit / self.figure if self.figure else math.inf


def contact_count(count):
    return f"{count} contact" if count == 1 else f"{count} contacts"


def metal_row(path, element, name, width, current, origin=""):
    """A row of a wire: a fixed current up to the narrow width of its metal, a density above it."""
    narrow = NARROW.get(name)
    if narrow and width <= narrow[0]:
        return Row(path, element, f"{name} {width:g} um", current, current, narrow[1], "mA", origin)
    return Row(path, element, f"{name} {width:g} um", current, current / width, METAL_MA_PER_UM[name], "mA/um", origin)


def rows(drawn, current_ma, origin=""):
    """The table's rows for a supply current: the whole of it on VDD, RDROP, VS and VSS, half on each side."""
    v = drawn.values
    side = current_ma / 2
    found = []

    def add(path, element, shown, current, figure, limit, unit):
        found.append(Row(path, element, shown, current, figure, limit, unit, origin))

    def metal(path, element, name, width, current):
        found.append(metal_row(path, element, name, width, current, origin))

    def vias(path, element, name, number, current):
        add(path, element, f"{number:g} {name}", current, current / number, VIA_MA[name], "mA each")

    metal("VDD", "pin bar", "TopMetal1", v["VDD.bar_um"], current_ma)
    for supply in ("VDD", "VS"):
        for name in ("TopVia1", "Via4", "Via3", "Via2", "Via1"):
            vias(supply, "RDROP head block", name, v[f"RDROP.{supply}.{name}"], current_ma)
        metal(supply, "RDROP head strip, across", "Metal1", v[f"RDROP.{supply}.strip_um"], current_ma)
        contacts = network.head_contacts(v[f"RDROP.{supply}.contact_um"])
        add(supply, "RDROP head contacts, one row at 0.34 um", contact_count(contacts), current_ma,
            current_ma / contacts, VIA_MA["Cont"], "mA each")
    add("RDROP", "rppd body", f"w {v['RDROP.w_um']:g} um", current_ma, current_ma / v["RDROP.w_um"], RPPD_MA_PER_UM, "mA/um")
    metal("VS", "pin bar", "TopMetal1", v["VS.bar_um"], current_ma)

    # each side: the drain path from the pin down to the diffusion, the source path up to the ground bar
    for name in ("P", "N"):
        key = f"stack{name}"
        columns = v[f"{key}.columns"]
        column = side / (columns // 2)
        metal(f"D{name}", "pin bar", "TopMetal1", v[f"D{name}.bar_um"], side)
        metal(f"D{name}", "drain strap", "TopMetal1", v[f"{key}.drain_strap_um"], side)
        for via in ("TopVia1", "Via4", "Via3", "Via2"):
            vias(f"D{name}", "riser of one drain column", via, v[f"{key}.drain.{via}"], column)
        metal(f"D{name}", "drain column strap", "Metal2", v[f"{key}.metal2_um"], column)
        vias(f"D{name}", "one drain column to its strap", "Via1", v[f"{key}.Via1_per_column"], column)
        metal(f"D{name}", "drain column", "Metal1", v[f"{key}.metal1_um"], column)
        vias(f"D{name}", "one drain column to the diffusion", "Cont", v[f"{key}.contacts_per_column"], column)
        vias(f"S{name}", "one source column to the diffusion", "Cont", v[f"{key}.contacts_per_column"], column)
        metal(f"S{name}", "source column", "Metal1", v[f"{key}.metal1_um"], column)
        metal(f"S{name}", "source column strap", "Metal2", v[f"{key}.metal2_um"], column)
        for via in ("Via2", "Via3", "Via4", "TopVia1"):
            vias(f"S{name}", "riser of one source column", via, v[f"{key}.source.{via}"], column)
        metal(f"S{name}", "source strap", "TopMetal1", v[f"{key}.source_strap_um"], side)
        vias(f"S{name}", "source strap to the ground bar", "TopVia2", v[f"{key}.source.TopVia2"], side)
        metal(f"S{name}", "ground bar over the stack", "TopMetal2", v[f"{key}.source_bar_um"], side)
    metal("VSS", "spine and pin", "TopMetal2", v["VSS.bar_um"], current_ma)
    return found


@dataclass
class Branch:
    """A resistor of the schematic as drawn: its nets from end A to end B, body size in um and its heads."""

    name: str
    nets: tuple
    w_um: float
    l_um: float
    heads: dict


@dataclass
class Group:
    """The schematic's devices on one gate, drain and source net, and the drawn channel group that holds them."""

    name: str
    key: str
    drain: str
    source: str
    channels: int


def plain(name):
    """An instance name without the X of a subcircuit call."""
    return name[1:] if name.upper().startswith("X") else name


def match(drawn, schematic):
    """Name the drawn resistors and device groups after the schematic's instances."""
    resistors = {plain(name): instance for name, instance in schematic.instances.items() if instance.model == "rppd"}
    by_nets = {}
    for resistor in drawn.wiring.resistors:
        by_nets.setdefault(frozenset(resistor.heads), []).append(resistor)
    branches = {}
    for name, instance in resistors.items():
        nets = tuple(instance.nets[:2])
        found = by_nets.get(frozenset(nets), [])
        if len(found) != 1:
            raise PathError(f"{name} ({nets[0]} to {nets[1]}): {len(found)} drawn rppd between those nets, not one")
        resistor = found[0]
        w, l = instance.um("w"), instance.um("l")
        if abs(resistor.w_um - w) > 1e-3 or abs(resistor.l_um - l) > 1e-3:
            raise PathError(f"{name} is drawn {resistor.w_um:g} by {resistor.l_um:g} um, not {w:g} by {l:g} um")
        branches[name] = Branch(name, nets, resistor.w_um, resistor.l_um, resistor.heads)
    if len(branches) != len(drawn.wiring.resistors):
        raise PathError(f"{len(drawn.wiring.resistors)} rppd drawn, {len(branches)} in the schematic")

    # devices by their gate and diffusion nets
    devices = {}
    for name, instance in schematic.instances.items():
        if instance.model.startswith("sg13_") and instance.model != "driver_stack":
            drain, gate, source = instance.nets[:3]
            key = network.group_name("device", gate, sorted((drain, source)))
            fingers = int(float(instance.params.get("ng", "1")) * float(instance.params.get("m", "1")))
            devices.setdefault(key, []).append((plain(name), drain, source, fingers))
    groups = {}
    for key, channels in drawn.wiring.channels.items():
        members = devices.get(key, [])
        if not members:
            raise PathError(f"drawn channels {key} match no device of the schematic")
        if len({(drain, source) for _, drain, source, _ in members}) != 1:
            raise PathError(f"devices {', '.join(name for name, *_ in members)} share nets but not their drain")
        fingers = sum(count for *_, count in members)
        if fingers != channels:
            raise PathError(f"{key}: {channels} channels drawn, {fingers} in the schematic")
        name = "+".join(name for name, *_ in members)
        groups[key] = Group(name, key, members[0][1], members[0][2], channels)
    return branches, groups


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


def corner_settings(limits=LIMITS):
    """Each corner of the driver's limits file with its resistor process and temperature."""
    try:
        table = tomllib.loads(Path(limits).read_text())
        found = [Corner(corner["name"], corner.get("res", "typ"), float(corner["temp"]))
                 for corner in table.get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise PathError(f"{limits}: no corner list ({error})") from None
    if not found:
        raise PathError(f"{limits}: no corner list")
    return found


def models(settings):
    """The kit's rppd figures at each resistor process the corners use."""
    try:
        return {process: rppd.read(process) for process in sorted({corner.process for corner in settings})}
    except rppd.ModelError as error:
        raise PathError(f"rppd model: {error}") from None


def op_voltages(run, corner, nets):
    """Each net's voltage at the operating point of the op bench at one corner, by schematic net name."""
    folder = Path(run) / "spec" / "op" / corner
    try:
        cells, _, _, (top_nets, model) = stress.read_cells(stress.netlist(folder))
        ports = {port.upper(): net for port, net in zip(cells[model].ports, top_nets)} if model in cells else {}
        names = {}
        for net in nets:
            bench = ports.get(net, f"{stress.TOP}.{net}").lower()
            names[net] = None if bench in stress.GROUND else f"v({bench})"
        values = stress.read_raw(folder / "op.raw", stress.OPERATING_POINT, [name for name in names.values() if name])
    except stress.BenchError as error:
        raise PathError(f"op bench at {corner}: {error}") from None
    voltages = {}
    for net, name in names.items():
        wave = values[name] if name else [0.0]
        if len(wave) != 1 or not math.isfinite(float(wave[0])):
            raise PathError(f"op bench at {corner}: {name} in op.raw is not one finite value")
        voltages[net] = float(wave[0])
    return voltages


def log_figure(log, name, corner):
    """The one finite 'name = value' line of a pout post.log."""
    try:
        text = log.read_text()
    except OSError:
        raise PathError(f"{log} missing; the run has no pout figures at {corner}") from None
    try:
        return spice.figure(text, name)
    except spice.SpiceError as error:
        raise PathError(f"{log}: {error} (benches/pout_post.py prints it)") from None


def swings(run, corner, nets):
    """The RMS of each net's swing at the first step past P1dB from the pout bench's post.log at one corner, V."""
    log = Path(run) / "spec" / "pout" / corner / "post.log"
    found = {}
    for net in nets:
        name = f"vrms_{net.lower()}_v"
        value = log_figure(log, name, corner)
        if value < 0:
            raise PathError(f"{log}: {name} = {value:g} is not an RMS voltage")
        found[net] = value
    return found


@dataclass
class Currents:
    """Branch currents in mA at each corner: DC of the op bench, and RMS at the first step past P1dB of pout."""

    corners: list
    dc: dict
    rms: dict
    driven: dict
    drift: tuple


def branch_currents(run, branches, groups, swung, settings=None):
    """The DC current of every resistor and device group and the RMS current of every resistor an RF net drives."""
    settings = settings or corner_settings()
    figures = models(settings)
    nets = {net for branch in branches.values() for net in branch.nets}
    dc, rms, drives = {}, {}, {}
    drifts = []
    for corner in settings:
        model = figures[corner.process]
        voltages = op_voltages(run, corner.name, sorted(nets))
        swing = swings(run, corner.name, swung)
        currents = {}
        for name, branch in branches.items():
            resistance = model.resistance(branch.w_um, branch.l_um)
            start, end = branch.nets
            currents[name] = 1000 * (voltages[start] - voltages[end]) / resistance
            driven = [net for net in branch.nets if net in swung]
            if len(driven) > 1:
                raise PathError(f"{name} has an RF net at both ends")
            if driven:
                rms.setdefault(name, []).append(1000 * swing[driven[0]] / resistance)
                drives[name] = driven[0]
            if name != DROP:
                drifts.append(1 / (1 + model.drift(branch.w_um, branch.l_um, corner.temp)) - 1)

        # a device group takes what the resistors bring to its drain, where no other device has diffusion
        for key, group in groups.items():
            if group.drain in PORTS or any(other.drain == group.drain or other.source == group.drain
                                           for other in groups.values() if other is not group):
                raise PathError(f"{group.name}: drain net {group.drain} is shared, so its current is not known")
            current = 0.0
            for name, branch in branches.items():
                if branch.nets[1] == group.drain:
                    current += currents[name]
                if branch.nets[0] == group.drain:
                    current -= currents[name]
            currents[key] = current
        for name, value in currents.items():
            dc.setdefault(name, []).append(value)
    names = [corner.name for corner in settings]
    return Currents(
        names, {name: np.array(values) for name, values in dc.items()},
        {name: np.array(values) for name, values in rms.items()}, drives, (min(drifts), max(drifts)),
    )


def flows(drawn, branches, groups, currents):
    """The DC flow of the bias network, as a list of one (kind, flow, injections, unknown).

    Each injection (node, owner, values, places) is the current in mA that enters a piece at each corner, spread
    over the places in nm, and unknown holds the pieces where a current of unknown size enters. The RF current of
    the resistors is held on their bodies and heads only, because the metal densities of the specification are
    electromigration limits for DC, and the gate and output wiring carries RF current with no DC part.
    """
    joined = drawn.wiring
    count = len(currents.corners)
    zero = np.zeros(count)
    drop_nodes = {node for node, *_ in branches[DROP].heads.values()} if DROP in branches else set()

    # DC: every resistor but the dropper, and the device groups; the pins, stacks and dropper are of unknown current
    injections, unknown = [], set()
    for name, branch in branches.items():
        if name == DROP:
            continue
        for net, sign in zip(branch.nets, (-1, 1)):
            node, _, places = branch.heads[net]
            injections.append((node, name, sign * currents.dc[name], places))
    for terminal in joined.terminals:
        if terminal.kind == "channel":
            group = groups[terminal.owner]
            sign = -1 if terminal.net == group.drain else 1
            values = sign * terminal.share * currents.dc[terminal.owner]
            injections.append((terminal.node, group.name, values, terminal.points))
        elif terminal.kind in ("pin", "stack"):
            unknown.add(terminal.node)
        else:
            injections.append((terminal.node, terminal.kind, zero, terminal.points))
    unknown |= drop_nodes
    solved = network.solve(joined, injections, unknown, count)
    inner = {net for branch in branches.values() for net in branch.nets} - set(PORTS) - set(OUTPUTS)
    for index, edge in enumerate(joined.edges):
        if edge.net in inner and index not in solved.edges:
            raise PathError(f"{edge.via} at {edge.x:g}, {edge.y:g} um on {edge.net}: no DC current can be found for it")
    return [("dc", solved, injections, unknown)]


def attachments(joined, node, flow, injections, unknown, places):
    """Where current enters a piece in one flow, as (x, y, values, owners), values None where it is not known."""
    found = []
    for injected, owner, values, spots in injections:
        if injected == node and spots:
            found += [(x, y, values / len(spots), {owner}) for x, y in spots]
    if node in unknown:
        found += [(x, y, None, set()) for x, y in places.get(node, [])]
    for index in joined.touching(node):
        edge = joined.edges[index]
        above = joined.ends(edge)[1]
        if index not in flow.edges or flow.edges[index][2] is None:
            found += [(x, y, None, set()) for x, y in edge.centres]
            continue
        _, owners, upward = flow.edges[index]
        sign = 1 if node == above else -1
        found += [(x, y, sign * upward / len(edge.centres), owners) for x, y in edge.centres]
    return found


def net_order(schematic):
    """Nets from the supply down through the bias to the gate feeds and outputs, then the rest by name."""
    order = {net: index for index, net in enumerate(NET_ORDER)}
    for net in sorted({net for instance in schematic.instances.values() for net in instance.nets}):
        order.setdefault(net, len(order))
    return order


def network_rows(drawn, schematic, branches, groups, currents, found):
    """Rows of the bias network and of the resistors RF nets drive, each at its largest current over the corners."""
    joined = drawn.wiring
    names = {group.key: group.name for group in groups.values()}

    def origin(kind, corner):
        return f"op {corner}" if kind == "dc" else f"pout {corner} RMS"

    def largest(candidates):
        """The largest of (kind, values, owners) over the corners, with where it comes from."""
        best = None
        for kind, values, owners in candidates:
            index = int(np.argmax(values))
            if values[index] > 0 and (best is None or values[index] > best[0]):
                best = (float(values[index]), origin(kind, currents.corners[index]), owners)
        return best

    def label(owners):
        return ", ".join(sorted(names.get(owner, owner) for owner in owners))

    # resistors: the body and the contacts of each head
    resistor_rows = []
    for name, branch in branches.items():
        if name == DROP:
            continue
        candidates = [("dc", abs(currents.dc[name]), ())]
        if name in currents.rms:
            candidates.append(("rf", currents.rms[name], ()))
        best = largest(candidates)
        if best is None:
            continue
        current, source, _ = best
        resistor_rows.append(Row(name, "rppd body", f"w {branch.w_um:g} um", current, current / branch.w_um,
                                 RPPD_MA_PER_UM, "mA/um", source))
        for net in branch.nets:
            contacts = branch.heads[net][1]
            resistor_rows.append(Row(name, f"head contacts on {net}, one row at 0.34 um", contact_count(contacts),
                                     current, current / contacts, VIA_MA["Cont"], "mA each", source))

    # devices: the contacts of each island on a channel
    device_rows = []
    for terminal in joined.terminals:
        if terminal.kind != "channel":
            continue
        group = groups[terminal.owner]
        best = largest([("dc", abs(currents.dc[terminal.owner]) * terminal.share, ())])
        if best is None:
            continue
        current, source, _ = best
        role = "drain" if terminal.net == group.drain else "source"
        centre = joined.polygon(terminal.node).bbox().center()
        element = f"{role} contacts at {centre.x / 1000:.2f}, {centre.y / 1000:.2f}"
        row = Row(group.name, element, f"{terminal.contacts} Cont", current, current / terminal.contacts,
                  VIA_MA["Cont"], "mA each", source)
        device_rows.append(((group.name, role, centre.x), row))

    # joints: one row a stack, held to its level with the least current in all
    chains, pad = network.stacks(joined)
    order = net_order(schematic)
    placed = []
    for chain in chains:
        candidates = []
        for kind, flow, _, _ in found:
            sizes = [flow.edges[index] for index in chain if index in flow.edges]
            if len(sizes) == len(chain):
                values = np.max([size for size, *_ in sizes], axis=0)
                owners = set().union(*(owners for _, owners, _ in sizes)) if kind == "dc" else {kind}
                candidates.append((kind, values, owners))
        best = largest(candidates)
        if best is None:
            continue
        current, source, owners = best
        edges = [joined.edges[index] for index in chain]
        bottom = joined.ends(edges[0])[0][0]
        top = joined.ends(edges[-1])[1][0]
        binding = min(edges, key=lambda edge: edge.cuts * VIA_MA[edge.via])
        shown = ", ".join(f"{edge.cuts} {edge.via}" for edge in edges)
        element = f"{bottom} to {top} joint at {edges[0].x:.2f}, {edges[0].y:.2f} ({label(owners)})"
        row = Row(edges[0].net, element, shown, current, current / binding.cuts, VIA_MA[binding.via], "mA each", source)
        row.single = edges[0].net in joints.GUARDED and min(edge.cuts for edge in edges) < joints.LEAST_CUTS
        placed.append(((order.get(edges[0].net, len(order)), 1, edges[0].y, edges[0].x), row))

    # wires: every piece that is no pad, at its worst cut across, or at its least width inside a loop
    places = {}
    for terminal in joined.terminals:
        places.setdefault(terminal.node, []).extend(terminal.points)
    nodes = {joined.ends(joined.edges[index])[side] for _, flow, _, _ in found for index in flow.edges for side in (0, 1)}
    nodes |= {node for _, flow, _, _ in found for node in flow.nodes}
    for node in sorted(nodes):
        if pad(node):
            continue
        worst = None
        for kind, flow, injections, unknown in found:
            if node in flow.nodes and node not in flow.single:
                values, owners = flow.nodes[node]
                width, x, y = joined.least_width(node)
                cuts = [(width, values, owners, x, y)]
            else:
                entering = attachments(joined, node, flow, injections, unknown, places)
                found_cuts = network.sections(joined, node, entering, len(currents.corners))
                cuts = [(width / 1000, values, owners, x / 1000, y / 1000) for width, values, owners, x, y in found_cuts]
            for width, values, owners, x, y in cuts:
                index = int(np.argmax(values))
                if not values[index] > 0:
                    continue
                row = metal_row("", "", node[0], width, float(values[index]), origin(kind, currents.corners[index]))
                if worst is None or row.margin < worst[0].margin:
                    worst = (row, owners if kind == "dc" else {kind}, x, y)
        if worst is None:
            continue
        row, owners, x, y = worst
        net = joined.extraction.net(node[0], *network.centre_inside(joined.polygon(node)))
        row.path = net
        row.element = f"{node[0]} wire, worst across at {x:.2f}, {y:.2f} ({label(owners)})"
        placed.append(((order.get(net, len(order)), 0, y, x), row))
    placed.sort(key=lambda item: item[0])
    return resistor_rows + [row for _, row in sorted(device_rows, key=lambda item: item[0])] + [row for _, row in placed]


def margin_text(margin):
    return f"{margin:.2f}" if margin < 1000 else f"{margin:.3g}"


def table(found, command):
    """The rows as an RST table under the line that names the command that made them."""
    header = ("path", "element", "drawn", "current (mA)", "from", "figure", "limit at 105 C", "margin")
    lines = []
    for row in found:
        lines.append((
            row.path, row.element, row.drawn, f"{row.current_ma:.3g}", row.origin or "given",
            f"{row.figure:.3g} {row.unit}", f"{row.limit:g} {row.unit}", margin_text(row.margin),
        ))
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    out = [
        f".. generated by python -m crumb.layout.paths {command}; do not edit",
        "",
        rule,
        " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(),
        rule,
    ]
    out += [" ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return "\n".join(out) + "\n"


def corners(limits=LIMITS):
    """Corner names of the driver's limits file."""
    try:
        found = [corner["name"] for corner in tomllib.loads(Path(limits).read_text()).get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PathError(f"{limits}: no corner list ({error})") from None
    if not found:
        raise PathError(f"{limits}: no corner list")
    return found


def run_current(run, gds, limits=LIMITS):
    """The largest pout.idd_max_ma over the corners of a sign-off run of this layout, and its corner."""
    run = Path(run)
    report = run / "report.json"
    try:
        inputs = json.loads(report.read_text())["inputs"]
    except FileNotFoundError:
        raise PathError(f"no sign-off run in {run}: {report.name} missing (signoff run signoff/driver.toml writes it)") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PathError(f"{report}: not a sign-off report ({error})") from None
    drawn = hashlib.sha256(Path(gds).read_bytes()).hexdigest()
    if inputs.get(str(gds)) != drawn:
        raise PathError(f"{report} is a run of another layout than {gds}; run signoff again")

    found = {}
    for corner in corners(limits):
        log = run / "spec" / "pout" / corner / "post.log"
        value = log_figure(log, "idd_max_ma", corner)
        if not value > 0:
            raise PathError(f"{log}: idd_max_ma = {value:g} is not a supply current")
        found[corner] = value
    corner = max(found, key=found.get)
    return found[corner], corner


def rf_nets(schematic):
    """The nets whose swing drives RF current into resistors: the outputs and the stacks' gates."""
    stacks = [instance for instance in schematic.instances.values() if instance.model == "driver_stack"]
    gates = [net for instance in stacks for net in instance.nets[1:4]]
    if not gates:
        raise PathError("no driver_stack instance in the schematic, so no gate nets")
    return [*OUTPUTS, *dict.fromkeys(gates)]


def notes(found, current_ma, corner, currents, figures):
    """The paragraphs under the table: where its currents come from, the temperature error and the misses."""
    model = next(iter(figures.values()))
    low, high = currents.drift
    lines = [
        "",
        f"The stack rows carry {current_ma:g} mA, the largest mean supply current of the pout bench up to the first "
        f"step past P1dB, which is reached at {corner}. Every other row carries its DC current on the op bench, and "
        "the body and head contacts of a resistor that an RF net drives carry the larger of that and its RMS current "
        "at the first step past P1dB on the pout bench, each at the corner its from column names, so the table holds "
        "for all five corners. The metal and vias on the RF paths are not held at their RMS current, because the "
        "densities of the specification are electromigration limits for DC.",
        "",
        "Each branch current is the voltage across its resistor divided by Rppd.resistance at the corner's resistor "
        "process, which holds no temperature term. By the kit's rppd model card (body tc1 "
        f"{model.tc1 * 1e6:g}e-6/K and tc2 {model.tc2 * 1e6:g}e-6/K2, head tc1rc {model.head_tc * 1e6:g}e-6/K, "
        f"about {rppd.NOMINAL_C:g} C), these currents are off by {low * 100:+.1f} % to {high * 100:+.1f} % at the "
        "corners' temperatures.",
    ]
    feeds = [name for name, net in currents.driven.items() if net not in OUTPUTS]
    if feeds:
        gate_na = max(float(np.max(abs(currents.dc[name]))) for name in feeds) * 1e6
        lines += [
            "",
            f"The gate feeds ({', '.join(feeds)}) carry at most {gate_na:.3g} nA of gate current on the op bench, "
            "so their bodies and heads take their RMS current.",
        ]
    short = [row for row in found if row.margin < 1 or row.single]
    if short:
        lines += ["", f"{len(short)} rows miss their limit or hold a single cut:", ""]
        for row in short:
            why = f"margin {margin_text(row.margin)}" + (", a single cut" if row.single else "")
            lines.append(f"- {row.path} {row.element}: {row.drawn}, {why}")
    else:
        lines += ["", "Every row meets its limit, and every joint of a supply or bias net holds two cuts a level."]
    return "\n".join(lines) + "\n"


def evaluate(drawn, circuit, run, current_ma, corner, limits=LIMITS):
    """Every row of a measured layout, with the branch currents and rppd figures they come from."""
    branches, groups = match(drawn, circuit)
    settings = corner_settings(limits)
    currents = branch_currents(run, branches, groups, rf_nets(circuit), settings)
    found = rows(drawn, current_ma, f"pout {corner}")
    found += network_rows(drawn, circuit, branches, groups, currents, flows(drawn, branches, groups, currents))
    return found, currents, models(settings)


def read_circuit(path):
    try:
        return parts.read_schematic(path)
    except parts.SchematicError as error:
        raise PathError(str(error)) from None


def document(gds, run, schematic=None, limits=LIMITS):
    """The table and its notes for a layout and a sign-off run of it, with a line on each step."""
    current_ma, corner = run_current(run, gds, limits)
    progress = [f"{current_ma:g} mA at {corner}, the largest pout.idd_max_ma of {run}"]
    drawn = measure(gds)
    schematic = Path(schematic or Path(gds).with_suffix(".spice"))
    found, currents, figures = evaluate(drawn, read_circuit(schematic), run, current_ma, corner, limits)
    progress.append(f"op and pout figures of {schematic}'s resistors read at {', '.join(currents.corners)}")
    text = table(found, f"{gds} --run {run}") + notes(found, current_ma, corner, currents, figures)
    progress.append(f"{len(found)} rows, {sum(row.margin < 1 or row.single for row in found)} missing")
    return text, progress


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crumb.layout.paths", description="current-path table of the driver")
    parser.add_argument("gds", help="the driver's layout")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--current-ma", type=float, help="largest mean supply current, mA; the stack rows alone")
    source.add_argument("--run", help="sign-off run folder of the layout, whose op and pout benches give every current")
    parser.add_argument("--schematic", help="the driver's netlist (default: the layout's name with .spice)")
    parser.add_argument("-o", dest="output", help="write the table here (default: print it)")
    args = parser.parse_args(argv)
    try:
        if args.run:
            text, progress = document(args.gds, args.run, args.schematic)
        else:
            if not args.current_ma > 0:
                raise PathError(f"--current-ma must be above 0, got {args.current_ma:g}")
            text = table(rows(measure(args.gds), args.current_ma), f"{args.gds} --current-ma {args.current_ma:g}")
            progress = []
    except (PathError, kit.KitError) as error:
        print(f"paths: {error}", file=sys.stderr)
        return 2
    for line in progress:
        print(f"paths: {line}", file=sys.stderr)
    if args.output:
        Path(args.output).write_text(text)
        print(f"paths: wrote {args.output}", file=sys.stderr)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
