"""Diffusion islands of a drawn stack"""

import re
from dataclasses import dataclass, field

import klayout.db as kdb

GATE_LABEL = re.compile(r"^G(\d+)$")
CONDUCTORS = ("GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing")
LABELS = {"Metal1.drawing": "Metal1.text", "Metal2.drawing": "Metal2.text"}


class LayoutError(Exception):
    pass


@dataclass
class Island:
    box: kdb.Box
    gates: list = field(default_factory=list)
    contacts: int = 0

    @property
    def internal_position(self):
        """Position j of an island between gates Gj and Gj+1, or None for a source or drain."""
        if len(self.gates) == 2 and None not in self.gates and abs(self.gates[0] - self.gates[1]) == 1:
            return min(self.gates)
        return None


def read_layout(path):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, cell, tech, name):
    layer, datatype = tech.layer(name)
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, tech, name):
    layer, datatype = tech.layer(name)
    index = layout.find_layer(layer, datatype)
    found = []
    if index is None:
        return found
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, text.trans.disp.x, text.trans.disp.y))
        iterator.next()
    return found


def net_shapes(layout, cell, tech):
    """Shapes of every labelled net from gate poly up to Metal2, by layer name."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def make(name, text=False):
        layer, datatype = tech.layer(name)
        index = layout.find_layer(layer, datatype)
        if index is None:
            return extractor.make_text_layer(name) if text else extractor.make_layer(name)
        return extractor.make_text_layer(index, name) if text else extractor.make_layer(index, name)

    # connect poly, contacts, metal and vias, and name nets by their metal labels
    layers = {name: make(name) for name in CONDUCTORS}
    for name in CONDUCTORS:
        extractor.connect(layers[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extractor.connect(layers[lower], layers[upper])
    for metal, text in LABELS.items():
        extractor.connect(layers[metal], make(text, text=True))
    extractor.extract_netlist()

    found = {}
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            if net.name:
                found[net.name] = {name: extractor.shapes_of_net(net, region) for name, region in layers.items()}
    return found


def gate_positions(layout, cell, tech):
    """Map each gate poly polygon to its position, through its head contact and the metal of a labelled bus."""
    poly = region(layout, cell, tech, "GatPoly.drawing").merged()
    buses = []
    for name, shapes in net_shapes(layout, cell, tech).items():
        match = GATE_LABEL.match(name)
        if match:
            buses.append((shapes["GatPoly.drawing"], int(match.group(1))))

    gates = []
    for polygon in poly.each():
        piece = kdb.Region(polygon)
        position = None
        for net_poly, index in buses:
            if not (piece & net_poly).is_empty():
                position = index
        gates.append((piece, position))
    return gates


def islands(path, tech):
    """Return every diffusion island of the stack's transistor row with its gates and contacts."""
    layout, cell = read_layout(path)
    activ = region(layout, cell, tech, "Activ.drawing")
    psd = region(layout, cell, tech, "pSD.drawing")
    poly = region(layout, cell, tech, "GatPoly.drawing")
    contacts = region(layout, cell, tech, "Cont.drawing")
    if activ.is_empty() or poly.is_empty():
        raise LayoutError(f"{path}: no transistor found (no Activ or GatPoly)")

    ndiff = (activ - psd) - poly
    gates = gate_positions(layout, cell, tech)
    found = []
    for polygon in ndiff.merged().each():
        piece = kdb.Region(polygon)
        grown = piece.sized(1)
        island = Island(box=polygon.bbox())
        for gate, position in gates:
            if not (gate & grown).is_empty():
                island.gates.append(position)
        island.contacts = (contacts & piece).count()
        found.append(island)
    return found


def uncontacted_terminals(path, tech):
    """Source and drain islands with no contact."""
    return [island for island in islands(path, tech) if island.internal_position is None and island.contacts == 0]


def islands_per_position(path, tech):
    counts = {}
    for island in islands(path, tech):
        position = island.internal_position
        if position is not None:
            counts[position] = counts.get(position, 0) + 1
    return counts
