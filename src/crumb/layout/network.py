"""Current flow through the driver's metal"""

from collections import Counter
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy as np

from crumb.layout import inspect, joints

# a diffusion row this wide is a stack's, as in the joint check
STACK_ROW_NM = 20_000
# contacts of an rppd head are one bar; it counts as contacts of the kit's size at their least pitch
CONTACT_UM = 0.16
CONTACT_PITCH_UM = 0.34
# a piece between two via levels of one joint, no longer than this, is a pad and no wire
PAD_UM = 4.0
# currents that cancel to less than this, in mA, are rounding and count as none
ROUNDING_MA = 1e-12


class NetworkError(Exception):
    pass


@dataclass
class Terminal:
    """Where current enters a net: contacts of a head or island, a gate, a tap, a capacitor plate or a pin."""

    kind: str
    owner: str
    net: str
    node: tuple
    contacts: int = 0
    # part of the owner's current that enters the net here, and where its contacts are, in nm
    share: float = 0.0
    points: tuple = ()


@dataclass
class Resistor:
    """One drawn rppd: body size in um, and the Metal1 piece, contact count and contact places of each head."""

    w_um: float
    l_um: float
    heads: dict


@dataclass
class Network:
    """The metal of a layout with where current enters it; channels counts the channels of each device group."""

    extraction: joints.Extraction
    terminals: list
    resistors: list
    channels: dict
    widths: dict = field(default_factory=dict)
    joined: dict = field(default=None, repr=False)

    @property
    def edges(self):
        return self.extraction.joints

    def ends(self, edge):
        """The nodes (metal, piece) below and above a joint."""
        level = joints.VIAS.index(edge.via)
        return (joints.METALS[level], edge.below), (joints.METALS[level + 1], edge.above)

    def touching(self, node):
        """Indexes of the joints to a piece."""
        if self.joined is None:
            self.joined = {}
            for index, edge in enumerate(self.edges):
                for end in self.ends(edge):
                    self.joined.setdefault(end, []).append(index)
        return self.joined.get(node, [])

    def polygon(self, node):
        metal, index = node
        return self.extraction.pieces[metal][index]

    def least_width(self, node):
        """Least width of a piece of metal in um and where it is, by a width check narrowed in on to 1 nm."""
        if node not in self.widths:
            piece = kdb.Region(self.polygon(node))
            low, high = 0, 2 * max(piece.bbox().width(), piece.bbox().height())
            where = piece.bbox().center()
            while high - low > 1:
                middle = (low + high) // 2
                narrow = piece.width_check(middle, False, kdb.Metrics.Projection)
                if narrow.is_empty():
                    low = middle
                else:
                    high = middle
                    where = next(iter(narrow.each())).bbox().center()
            self.widths[node] = (low / 1000, where.x / 1000, where.y / 1000)
        return self.widths[node]


def head_contacts(length_um):
    """Contacts of the kit's size at their least pitch along a contact bar."""
    return int((length_um - CONTACT_UM) / CONTACT_PITCH_UM + 1e-6) + 1


class Pieces:
    """The pieces of each metal, found by a point through a coarse grid of their bounding boxes."""

    GRID = 10_000

    def __init__(self, extraction):
        self.extraction = extraction
        self.cells = {}
        for metal, polygons in extraction.pieces.items():
            for index, polygon in enumerate(polygons):
                box = polygon.bbox()
                for gx in range(box.left // self.GRID, box.right // self.GRID + 1):
                    for gy in range(box.bottom // self.GRID, box.top // self.GRID + 1):
                        self.cells.setdefault((metal, gx, gy), []).append(index)

    def at(self, metal, point):
        """The node (metal, index) of the piece under a point."""
        for index in self.cells.get((metal, point.x // self.GRID, point.y // self.GRID), []):
            if self.extraction.pieces[metal][index].inside(point):
                return metal, index
        raise NetworkError(f"no {metal} at {point.x / 1000:g}, {point.y / 1000:g} um")

    def net(self, metal, point):
        name = self.extraction.net(metal, point.x / 1000, point.y / 1000)
        if name is None:
            raise NetworkError(f"no {metal} at {point.x / 1000:g}, {point.y / 1000:g} um")
        return name


def read(layout, cell, tech, ports):
    """The layout's pieces, joints and terminals; ports are the pin boxes by name, as (metal, box)."""
    try:
        extraction = joints.extract(layout, cell, tech)
    except joints.JointError as error:
        raise NetworkError(str(error)) from None
    pieces = Pieces(extraction)
    flat = {name: inspect.region(layout, cell, tech, f"{name}.drawing").merged()
            for name in ("Activ", "pSD", "GatPoly", "PolyRes", "MIM", "Vmim", "Cont")}
    terminals = []

    # an rppd: its body and the poly of its heads, with a contact bar at each end
    resistors = []
    poly = (flat["GatPoly"] + flat["PolyRes"]).merged()
    on_resistors = kdb.Region()
    for body in flat["PolyRes"].each():
        where = f"rppd at {body.bbox().center().x / 1000:g}, {body.bbox().center().y / 1000:g} um"
        outline = poly.interacting(kdb.Region(body))
        on_resistors += outline
        bars = [shape.bbox() for shape in flat["Cont"].inside(outline).each()]
        if len(bars) != 2:
            raise NetworkError(f"{where}: {len(bars)} contact bars, not two")
        box = body.bbox()
        one, other = (bar.center() for bar in bars)
        along_y = abs(one.y - other.y) > abs(one.x - other.x)
        width, length = (box.width(), box.height()) if along_y else (box.height(), box.width())
        heads = {}
        for bar in bars:
            net = pieces.net("Metal1", bar.center())
            if net in heads:
                raise NetworkError(f"{where}: both heads on {net}")
            count = head_contacts(max(bar.width(), bar.height()) / 1000)
            pitch = CONTACT_PITCH_UM * 1000
            step = kdb.Vector(0, pitch) if bar.height() > bar.width() else kdb.Vector(pitch, 0)
            points = [bar.center() + step * (place - (count - 1) / 2) for place in range(count)]
            heads[net] = (pieces.at("Metal1", bar.center()), count, tuple((point.x, point.y) for point in points))
        resistors.append(Resistor(width / 1000, length / 1000, heads))

    # a transistor's contacts: on a diffusion island, a tap or a gate head; the islands of the stacks' rows
    # carry the stack current, which the pout bench gives
    rows = kdb.Region([row for row in flat["Activ"].each() if row.is_box() and row.bbox().width() > STACK_ROW_NM])
    diffusion = (flat["Activ"] - flat["pSD"]) - flat["GatPoly"]
    taps = flat["Activ"] & flat["pSD"]
    islands = {}
    gate_contacts = []
    for contact in flat["Cont"].outside(on_resistors).each():
        point = contact.bbox().center()
        probe = kdb.Region(kdb.Box(point, point).enlarged(1, 1))
        node = pieces.at("Metal1", point)
        net = pieces.net("Metal1", point)
        island = diffusion.interacting(probe)
        if not island.is_empty():
            polygon = next(iter(island.each()))
            kind = "stack" if not rows.interacting(kdb.Region(polygon)).is_empty() else "device"
            islands.setdefault(polygon, (kind, []))[1].append((node, net, (point.x, point.y)))
        elif not taps.interacting(probe).is_empty():
            terminals.append(Terminal("tap", "tap", net, node, 1, points=((point.x, point.y),)))
        elif not flat["GatPoly"].interacting(probe).is_empty():
            terminals.append(Terminal("gate", "gate", net, node, 1, points=((point.x, point.y),)))
            gate_contacts.append((point, net))
        else:
            raise NetworkError(f"contact at {point.x / 1000:g}, {point.y / 1000:g} um lands on no diffusion, tap or gate")

    # name each island's net
    owners = {}
    for island, (kind, held) in islands.items():
        nets = {net for _, net, _ in held}
        if len(nets) != 1:
            centre = island.bbox().center()
            raise NetworkError(f"diffusion at {centre.x / 1000:g}, {centre.y / 1000:g} um on {', '.join(sorted(nets))}")
        owners[island] = (kind, nets.pop(), held)

    # a channel is a gate stripe between islands on two nets; the gate's net comes from its poly's contact
    stripes = []
    island_region = kdb.Region(list(owners))
    for stripe in (flat["GatPoly"] & flat["Activ"]).merged().each():
        beside = [polygon for polygon in island_region.interacting(kdb.Region(stripe).sized(1)).each()]
        if len(beside) != 2 or owners[beside[0]][1] == owners[beside[1]][1] or owners[beside[0]][0] != "device":
            continue
        poly = flat["GatPoly"].interacting(kdb.Region(stripe))
        nets = {net for point, net in gate_contacts
                if not poly.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty()}
        if len(nets) != 1:
            centre = stripe.bbox().center()
            raise NetworkError(f"gate at {centre.x / 1000:g}, {centre.y / 1000:g} um joined to {len(nets)} gate nets")
        kind = owners[beside[0]][0]
        stripes.append((group_name(kind, nets.pop(), sorted(owners[island][1] for island in beside)), beside))
    channels = {}
    for group, _ in stripes:
        channels[group] = channels.get(group, 0) + 1

    # each channel takes its group's current from one island to the other, spread over the contacts; the
    # stacks' islands carry the stack current, which the pout bench gives, and the other islands none
    shares = {}
    for group, beside in stripes:
        for island in beside:
            shares.setdefault(island, {}).setdefault(group, 0.0)
            shares[island][group] += 1 / channels[group]
    for island, (kind, net, held) in owners.items():
        places = {}
        for node, _, point in held:
            places.setdefault(node, []).append(point)
        if len(shares.get(island, {})) > 1:
            centre = island.bbox().center()
            raise NetworkError(f"diffusion at {centre.x / 1000:g}, {centre.y / 1000:g} um serves two device groups")
        for node, points in places.items():
            for group, share in shares.get(island, {}).items():
                part = share * len(points) / len(held)
                terminals.append(Terminal("channel", group, net, node, len(points), part, tuple(points)))
            if island not in shares:
                idle = "stack" if kind == "stack" else "idle"
                terminals.append(Terminal(idle, kind, net, node, len(points), points=tuple(points)))

    # capacitor plates and pins
    for metal, cuts in (("Metal5", flat["MIM"]), ("TopMetal1", flat["Vmim"])):
        for index, polygon in enumerate(extraction.pieces[metal]):
            if not cuts.interacting(kdb.Region(polygon)).is_empty():
                x, y = centre_inside(polygon)
                net = extraction.l2n.probe_net(extraction.metals[metal], kdb.DPoint(x, y))
                name = net.expanded_name() if net else "?"
                point = (round(x * 1000), round(y * 1000))
                terminals.append(Terminal("plate", "capacitor", name, (metal, index), points=(point,)))
    for name, (metal, box) in ports.items():
        centre = box.center()
        terminals.append(Terminal("pin", name, pieces.net(metal, centre), pieces.at(metal, centre), points=((centre.x, centre.y),)))
    return Network(extraction, terminals, resistors, channels)


def group_name(kind, gate, nets):
    """A device group by its gate and diffusion nets, such as device:T2:T2/X2."""
    return f"{kind}:{gate}:{'/'.join(nets)}"


def centre_inside(polygon):
    """A point inside a polygon, in um."""
    for part in kdb.Region(polygon).decompose_convex_to_region().each():
        centre = part.bbox().center()
        return centre.x / 1000, centre.y / 1000
    raise NetworkError("empty piece")


@dataclass
class Flow:
    """Currents of one flow, one value for each corner, with the owners of the currents that make them up.

    edges holds each joint's current, the owners and the current up through it by the joint's index (no current up
    inside a loop), nodes each piece's largest current and owners; a joint or piece whose current depends on one
    of unknown size is left out.
    """

    edges: dict
    nodes: dict
    # pieces that every joint to them splits the metal at, whose currents can be followed across the piece
    single: set


def bridges(adjacency):
    """Edges whose removal splits their piece of the graph, by an iterative depth-first search."""
    order, low, found = {}, {}, set()
    for root in adjacency:
        if root in order:
            continue
        order[root] = low[root] = len(order)
        stack = [(root, None, iter(adjacency[root]))]
        while stack:
            node, via, rest = stack[-1]
            step = next(rest, None)
            if step is None:
                stack.pop()
                if stack:
                    parent = stack[-1][0]
                    low[parent] = min(low[parent], low[node])
                    if low[node] > order[parent]:
                        found.add(via)
                continue
            edge, other = step
            if edge == via:
                continue
            if other in order:
                low[node] = min(low[node], order[other])
            else:
                order[other] = low[other] = len(order)
                stack.append((other, edge, iter(adjacency[other])))
    return found


def solve(network, injections, unknown, corners):
    """Currents of every joint and piece for known currents entering at nodes.

    injections holds (node, owner, values, ...) with the current in mA that enters the net at node, one value for
    each corner; unknown holds the nodes where a current of unknown size enters. A joint that splits the metal carries
    what enters on either side of it where that side holds no unknown; inside a loop, every joint and piece is held
    to the larger of what enters and what leaves the loop, which no current in a passive network exceeds.
    """
    zero = np.zeros(corners)
    edges = network.edges
    adjacency = {}
    for index, edge in enumerate(edges):
        below, above = network.ends(edge)
        adjacency.setdefault(below, []).append((index, above))
        adjacency.setdefault(above, []).append((index, below))
    for node, *_ in injections:
        adjacency.setdefault(node, [])
    for node in unknown:
        adjacency.setdefault(node, [])
    split = bridges(adjacency)

    # blocks: the pieces joined by joints that do not split the metal
    block = {}
    for start in adjacency:
        if start in block:
            continue
        block[start] = start
        queue = [start]
        while queue:
            node = queue.pop()
            for index, other in adjacency[node]:
                if index not in split and other not in block:
                    block[other] = start
                    queue.append(other)
    entering = {}
    for node, owner, values, *_ in injections:
        entering.setdefault(block[node], []).append((owner, np.asarray(values, dtype=float)))
    blind = {block[node] for node in unknown}

    # the tree of blocks joined by the splitting joints, walked from a root in each piece of the graph
    tree = {}
    for index in split:
        below, above = network.ends(edges[index])
        tree.setdefault(block[below], []).append((index, block[above]))
        tree.setdefault(block[above], []).append((index, block[below]))
    parent, order = {}, []
    for root in sorted(set(block.values())):
        if root in parent:
            continue
        parent[root] = (None, None)
        queue = [root]
        while queue:
            node = queue.pop()
            order.append(node)
            for index, other in tree.get(node, []):
                if other not in parent:
                    parent[other] = (index, node)
                    queue.append(other)
    total, blind_count, owners = {}, {}, {}
    for node in reversed(order):
        total[node] = sum((values for _, values in entering.get(node, [])), zero.copy())
        blind_count[node] = int(node in blind)
        owners[node] = Counter(owner for owner, values in entering.get(node, []) if np.any(values))
        for index, other in tree.get(node, []):
            if parent.get(other, (None,))[0] == index and other != node:
                total[node] = total[node] + total[other]
                blind_count[node] += blind_count[other]
                owners[node] += owners[other]
    root_of = {}
    for node in order:
        index, up = parent[node]
        root_of[node] = node if up is None else root_of[up]

    # each splitting joint: what enters on its child's side flows out of it
    edge_flow = {}
    into = {}
    for node in order:
        index, up = parent[node]
        if up is None:
            continue
        root = root_of[node]
        inside, outside = total[node], total[root] - total[node]
        inside_blind, outside_blind = blind_count[node], blind_count[root] - blind_count[node]
        if inside_blind and outside_blind:
            continue
        if not inside_blind and not outside_blind:
            # Both sides known: a side where nothing enters carries nothing, else the larger side is taken,
            # because the currents of a run need not sum to exactly zero.
            if not owners[node] or not owners[root] - owners[node]:
                flow, size, carried = zero, zero, set()
            else:
                flow, size = inside, np.maximum(abs(inside), abs(outside))
                carried = min(owners[node], owners[root] - owners[node], key=len)
        elif not inside_blind:
            flow, size, carried = inside, abs(inside), owners[node]
        else:
            flow, size, carried = -outside, abs(outside), owners[root] - owners[node]
        carried = set(carried)
        upward = flow if block[network.ends(edges[index])[0]] == node else -flow
        edge_flow[index] = (size, frozenset(carried), upward)
        into.setdefault(up, []).append((flow, carried))
        into.setdefault(node, []).append((-flow, carried))

    # each block: held to the larger of what enters and what leaves it, where all of that is known
    nodes = {}
    block_size = {}
    for node in order:
        attached = [index for index, _ in tree.get(node, [])]
        if node in blind or any(index not in edge_flow for index in attached):
            continue
        flows = [values for _, values in entering.get(node, [])] + [flow for flow, _ in into.get(node, [])]
        rising = sum((np.maximum(values, 0) for values in flows), zero.copy())
        falling = sum((np.maximum(-values, 0) for values in flows), zero.copy())
        carried = {owner for owner, values in entering.get(node, []) if np.any(values)}
        for _, more in into.get(node, []):
            carried |= set(more)
        block_size[node] = (np.maximum(rising, falling), frozenset(carried))
    for node, start in block.items():
        if start in block_size:
            nodes[node] = block_size[start]
    for index, edge in enumerate(edges):
        if index not in split:
            start = block[network.ends(edge)[0]]
            if start in block_size:
                edge_flow[index] = (*block_size[start], None)
    single = {node for node, joined in adjacency.items() if all(index in split for index, _ in joined)}
    return Flow(edge_flow, nodes, single)



def stacks(network):
    """The joints in stacks from one wire to another through pads, each as its edges from the bottom up.

    A pad is a short piece with one level of cuts below, one above and nothing else.
    """
    held = {terminal.node for terminal in network.terminals}
    below, above = {}, {}
    for index, edge in enumerate(network.edges):
        low, high = network.ends(edge)
        above.setdefault(low, []).append(index)
        below.setdefault(high, []).append(index)

    def pad(node):
        box = network.polygon(node).bbox()
        return (node not in held and len(below.get(node, [])) == 1 and len(above.get(node, [])) == 1
                and max(box.width(), box.height()) <= PAD_UM * 1000)

    found = []
    for index, edge in enumerate(network.edges):
        low, _ = network.ends(edge)
        if pad(low):
            continue
        chain = [index]
        while pad(network.ends(network.edges[chain[-1]])[1]):
            chain.append(above[network.ends(network.edges[chain[-1]])[1]][0])
        found.append(chain)
    return found, pad


def sections(network, node, attachments, corners):
    """Current across a piece at each straight cut between the places where current enters it.

    attachments holds (x, y, values, owners): a place in nm, the current in mA that enters the piece there at each
    corner, or None where it is not known, and the owners of that current. Each cut across the piece, along x and
    along y between two neighbouring vertices or places, gives (width in nm, values, owners, x, y) where one side
    of it joins the rest only through that cut and holds no current that is not known.
    """
    if not any(values is not None for _, _, values, _ in attachments):
        return []
    polygon = network.polygon(node)
    region = kdb.Region(polygon)
    box = polygon.bbox().enlarged(1, 1)
    found = []
    for along_x in (True, False):
        edges = {point.x if along_x else point.y for point in polygon.each_point_hull()}
        for hole in range(polygon.holes()):
            edges |= {point.x if along_x else point.y for point in polygon.each_point_hole(hole)}
        edges |= {x if along_x else y for x, y, _, _ in attachments}
        edges = sorted(edges)
        for low, high in zip(edges, edges[1:]):
            if high - low < 4:
                continue
            middle = (low + high) // 2
            if along_x:
                halves = (kdb.Box(box.left, box.bottom, middle, box.top), kdb.Box(middle, box.bottom, box.right, box.top))
                slab = kdb.Box(middle - 1, box.bottom, middle + 1, box.top)
            else:
                halves = (kdb.Box(box.left, box.bottom, box.right, middle), kdb.Box(box.left, middle, box.right, box.top))
                slab = kdb.Box(box.left, middle - 1, box.right, middle + 1)
            cuts = (region & kdb.Region(slab)).merged()
            sides = [(region & kdb.Region(half)).merged() for half in halves]
            for cut in cuts.each():
                cut_region = kdb.Region(cut)
                totals, owners = [], []
                for side in sides:
                    touching = side.interacting(cut_region)
                    if touching.count() != 1 or cuts.interacting(touching).count() != 1:
                        continue
                    part = next(iter(touching.each()))
                    inside = [(values, held) for x, y, values, held in attachments if part.inside(kdb.Point(x, y))]
                    if any(values is None for values, _ in inside):
                        continue
                    totals.append(abs(sum((values for values, _ in inside), np.zeros(corners))))
                    owners.append({owner for values, held in inside if np.any(values) for owner in held})
                if totals:
                    owners = min(owners, key=len)
                    largest = np.max(totals, axis=0)
                    largest = np.where(largest < ROUNDING_MA, 0.0, largest)
                    width = cut.bbox().height() if along_x else cut.bbox().width()
                    centre = cut.bbox().center()
                    found.append((width, largest, owners, centre.x, centre.y))
    return found
