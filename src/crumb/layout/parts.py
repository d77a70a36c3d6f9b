"""Primitive cells placed into an assembled block"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from crumb import spice
from crumb.layout import capcol, ladder, matched, mirror, ring
from crumb.layout.common import Drawing
from crumb.layout.stack import MERGED, StackParams, draw_stack
from crumb.layout.wiring import Wiring

SIZE = re.compile(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)([munp]?)$", re.IGNORECASE)
SCALE_UM = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


class SchematicError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict

    def um(self, key):
        """A size parameter in um, written as 5u or 32e-6."""
        text = self.params.get(key)
        match = SIZE.match(text or "")
        if not match:
            raise SchematicError(f"{self.name}: no {key} size, or {text!r} is not one")
        return float(match.group(1)) * SCALE_UM[match.group(2).lower()]


@dataclass
class Schematic:
    ports: list
    instances: dict
    stack_fingers: int
    stack_n: int
    stack_w: float
    stack_l: float


def read_schematic(path, top="driver", stack="driver_stack"):
    """Read the driver's netlist as make driver writes it."""
    try:
        lines = spice.logical_lines(Path(path).read_text())
    except OSError as error:
        raise SchematicError(f"{path}: {error.strerror}") from None
    except (UnicodeDecodeError, spice.SpiceError) as error:
        raise SchematicError(f"{path}: not a readable netlist ({error})") from None
    cells = {}
    current = None
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2:
                raise SchematicError(f"{path}: .subckt without a name")
            current = tokens[1].lower()
            cells[current] = {"ports": tokens[2:], "instances": []}
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            positional = [token for token in tokens[1:] if "=" not in token]
            if len(positional) < 2:
                raise SchematicError(f"{path}: {tokens[0]} has no nets or no model")
            params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
            cells[current]["instances"].append(Instance(tokens[0], positional[:-1], positional[-1].lower(), params))
    for name in (top, stack):
        if name not in cells:
            raise SchematicError(f"{path}: no subcircuit {name}")

    # read the stack's size from its devices
    devices = cells[stack]["instances"]
    positions = {device.name.split("_")[0].upper() for device in devices}
    if not devices or any(device.model != "sg13_lv_nmos" for device in devices):
        raise SchematicError(f"{path}: {stack} holds no sg13_lv_nmos chains")
    fingers, remainder = divmod(len(devices), len(positions))
    if remainder:
        raise SchematicError(f"{path}: {stack} holds {len(devices)} devices in {len(positions)} positions")
    sizes = {(device.um("w"), device.um("l")) for device in devices}
    if len(sizes) != 1:
        raise SchematicError(f"{path}: {stack} devices differ in size")
    w, l = sizes.pop()
    instances = {instance.name.upper(): instance for instance in cells[top]["instances"]}
    return Schematic(cells[top]["ports"], instances, fingers, len(positions), w, l)


@dataclass
class Part:
    """A cell in the block's layout and its pins as (metal, box) by name, in the cell's own units."""

    cell: kdb.Cell
    pins: dict = field(default_factory=dict)

    @property
    def bbox(self):
        return self.cell.bbox()


@dataclass
class Placed:
    part: Part
    trans: kdb.Trans

    @property
    def bbox(self):
        return self.part.bbox.transformed(self.trans)

    def pin(self, name):
        metal, box = self.part.pins[name]
        return metal, box.transformed(self.trans)


def read_pins(layout, cell, tech):
    """Pin boxes by label: each text on a metal's text layer and the pin shape under it."""
    pins = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        texts = layout.find_layer(*tech.layer(f"{metal}.text"))
        boxes = layout.find_layer(*tech.layer(f"{metal}.pin"))
        if texts is None or boxes is None:
            continue
        shapes = [shape.bbox() for shape in cell.shapes(boxes).each()]
        for shape in cell.shapes(texts).each():
            if not shape.is_text():
                continue
            point = kdb.Point(shape.text.x, shape.text.y)
            found = [box for box in shapes if box.contains(point)]
            if not found:
                raise SchematicError(f"{cell.name}: label {shape.text_string} on {metal} has no pin shape")
            pins.setdefault(shape.text_string, (metal, found[0]))
    return pins


def adopt(top_layout, source_layout, source_cell, tech, name):
    """Copy a primitive's cell into the block's layout without its labels; return the part."""
    pins = read_pins(source_layout, source_cell, tech)
    cell = top_layout.create_cell(name)
    cell.copy_tree(source_cell)
    cell.flatten(True)
    # The block labels every net in its top cell, so the primitive's own labels would only clash there.
    for index in top_layout.layer_indexes():
        info = top_layout.get_info(index)
        if info.datatype in (2, 25) or (info.layer, info.datatype) == tech.layer("Activ.drawing"):
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)
        if info.datatype == 2:
            cell.shapes(index).clear()
    return Part(cell, pins)


def capacitor(top_layout, tech, side_um, name):
    """One cap_cmim square of the given side, drawn by the capcol generator."""
    rules = capcol.Rules.from_tech(tech)
    side = int(round(side_um * 1000))
    model = capcol.kit_model("tt")
    value = model.capacitance(side / 1000, side / 1000)
    column = capcol.Column(value, 1, side, value, value, 0.0, None)
    layout = capcol.draw_column(column, tech, name)
    del rules
    return adopt(top_layout, layout, layout.top_cell(), tech, name)


def resistor(top_layout, tech, w_um, l_um, name):
    """One rppd of the given size, drawn by the ladder generator as a ladder of one unit."""
    unit = ladder.Unit(w=int(round(w_um * 1000)), l=int(round(l_um * 1000)), r=0.0)
    params = ladder.LadderParams(segments=(1,), unit_r=1.0, names=("A", "B"), tap=False)
    layout, _ = ladder.draw_ladder(params, unit, tech, name)
    return adopt(top_layout, layout, layout.top_cell(), tech, name)


def single(top_layout, tech, w_um, l_um, name):
    """One sg13_lv_nmos with its own substrate tap, drawn by the stack generator."""
    params = StackParams(n=1, w=w_um, fingers=1, style=MERGED, l=l_um, tap=True)
    layout, cell, _ = draw_stack(params, tech, name)
    return adopt(top_layout, layout, cell, tech, name)


def replica(top_layout, tech, w_um, fingers, l_um, name):
    """The reference half of the mirror generator, with its dummies and ring."""
    params = mirror.MirrorParams(kind=matched.NMOS, ratio=0, w=w_um, fingers=fingers, l=l_um, tap=True)
    cell = mirror.check_params(params, tech)
    layout = matched.draw(cell, tech, name)
    return adopt(top_layout, layout, layout.top_cell(), tech, name)


def ringed(top_layout, tech, layout, cell, net, name):
    """A ptap ring on net round a drawn core, by the ring generator."""
    core = ring.Core(path=Path(f"{name}.gds"), layout=layout, cell=cell, spice="")
    width_nm, _ = ring.check_params(ring.RingParams(kind=ring.PTAP, net=net), tech)
    ring_layout, geometry = ring.draw_ring(core, tech, ring.PTAP, width_nm, net, name)
    part = adopt(top_layout, ring_layout, ring_layout.top_cell(), tech, name)
    return part, geometry


def drawing_of(part, tech):
    """A drawing and wiring into a part's own cell."""
    drawing = Drawing.on(tech, part.cell.layout())
    drawing.cell = part.cell
    return Wiring(drawing)
