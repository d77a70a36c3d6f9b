"""Device stress in bench runs"""

import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from crumb import rating
from crumb.spice import SpiceError, figures, logical_lines

TOP = "x1"
MODEL = "sg13_lv_nmos"
STACK = "driver_stack"
DRIVER = "driver"
SCHEMATIC = Path("build") / "driver" / "driver.spice"
POSITIONS = 3
GATED = ("gs", "gd", "ds", "db", "sb")
GROUND = ("0", "gnd")

OTHER_MOS = re.compile(r"^sg13_\w*mos\w*$")
STACK_DEVICE = re.compile(r"^x?m(\d+)_\d+$")
GATE_PORT = re.compile(r"^g(\d+)$")
VOLTAGE = re.compile(r"^v\((.+)\)$")

OPERATING_POINT = "operating point"
LINEARIZED = "transient analysis (linearized)"
PLOTS = {OPERATING_POINT: "an operating point", LINEARIZED: "a linearized transient"}


class BenchError(Exception):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    instances: list


@dataclass
class Device:
    path: str
    nets: dict
    name: str = ""
    stack: str | None = None
    position: int | None = None


@dataclass
class Circuit:
    cells: dict
    model: str
    nets: list
    devices: list
    stacks: dict
    redefined: list

    def port(self, name):
        """The top-level net on a port of the top instance's cell."""
        ports = self.cells[self.model].ports
        if name not in ports:
            raise BenchError(f"{self.model} has no {name.upper()} port")
        net = self.nets[ports.index(name)]
        return "0" if net in GROUND else net


class Vectors(dict):
    """Vectors of one raw file by lower-case name."""

    def __init__(self, values, source):
        super().__init__(values)
        self.source = source


def positional(tokens):
    return [token for token in tokens if "=" not in token and token != "params:"]


def read_lines(path):
    try:
        return logical_lines(path.read_text())
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    except SpiceError as error:
        raise BenchError(f"{path.name}: {error}") from None


def netlist(folder):
    """Logical lines of run.sp with those of cells.spice at its .include, each with its file's name."""
    lines = []
    included = False
    for line in read_lines(folder / "run.sp"):
        tokens = line.split()
        if tokens[0].lower() in (".include", ".inc") and Path(tokens[-1].strip("'\"")).name == "cells.spice":
            lines += [("cells.spice", cell_line) for cell_line in read_lines(folder / "cells.spice")]
            included = True
        else:
            lines.append(("run.sp", line))
    if not included:
        raise BenchError("run.sp does not include cells.spice")
    return lines


def read_cells(lines):
    """Return the subcircuits, the .global nets, the redefined subcircuits and the top instance's nets and cell."""
    cells, globals_, redefined, top = parse_cells(lines)
    if top is None:
        raise BenchError(f"run.sp: no top instance {TOP}")
    return cells, globals_, redefined, top


def parse_cells(lines):
    """Read the subcircuits, .global nets, redefined subcircuits and top instance, if any, of netlist lines."""
    cells = {}
    globals_ = set()
    redefined = []
    top = None
    current = None
    control = False
    for source, line in lines:
        tokens = line.lower().split()
        head = tokens[0]
        if control or head == ".control":
            control = head != ".endc"
        elif head == ".subckt":
            names = positional(tokens[1:])
            if current is not None or not names:
                raise BenchError(f"{source}: line not understood: {line}")
            current = Cell(names[0], names[1:], [])
        elif head == ".ends":
            if current is None:
                raise BenchError(f"{source}: .ends without .subckt")
            # ngspice keeps the first definition and ignores the later ones with a warning
            if current.name in cells:
                redefined.append(current.name)
            else:
                cells[current.name] = current
            current = None
        elif head == ".global":
            globals_.update(tokens[1:])
        elif head.startswith("."):
            continue
        elif not head[0].isalpha():
            raise BenchError(f"{source}: line not understood: {line}")
        elif head[0] in "xm":
            nets = positional(tokens[1:])
            if len(nets) < 2:
                raise BenchError(f"{source}: line not understood: {line}")
            if current is not None:
                current.instances.append((head, nets[:-1], nets[-1]))
            elif head == TOP and source == "run.sp" and top is None:
                top = (nets[:-1], nets[-1])
    if current is not None:
        raise BenchError(f"subcircuit {current.name} has no .ends")
    return cells, globals_, redefined, top


def flat_net(net, path, ports, globals_):
    """The top-level name of a net of the cell instance at path, whose ports connect as given."""
    if net in GROUND:
        return "0"
    if net in globals_:
        return net
    return ports.get(net, f"{path}.{net}")


def stack_position(name, gate):
    """Position of a device in a stack from its name, or else from its gate port."""
    match = STACK_DEVICE.match(name)
    if match:
        return int(match.group(1))
    match = GATE_PORT.match(gate)
    return int(match.group(1)) if match else None


def flatten(cells, globals_, nets, model, schematic=None):
    """Return every MOS device below the top instance and the drain and source of every stack.

    A driver without a driver_stack instance is taken as a flat extracted netlist and matched
    against the schematic netlist (build/driver/driver.spice unless given).
    """
    devices = []
    stacks = {}
    hierarchical = False

    def walk(cell, path, ports, parents):
        nonlocal hierarchical
        for name, nets, kind in cell.instances:
            where = f"{path}.{name}"
            flat = [flat_net(net, path, ports, globals_) for net in nets]
            if kind == STACK:
                hierarchical = True
            if kind in cells:
                child = cells[kind]
                if len(nets) != len(child.ports):
                    raise BenchError(f"{where}: {len(nets)} nets for the {len(child.ports)} ports of {kind}")
                if kind in parents:
                    raise BenchError(f"{where}: {kind} instantiates itself")
                walk(child, where, dict(zip(child.ports, flat)), parents | {kind})
            elif kind == MODEL:
                if len(nets) != 4:
                    raise BenchError(f"{where}: {len(nets)} nets on a MOS device, not d g s b")
                devices.append(Device(where, dict(zip("dgsb", flat)), name))
                if cell.name == STACK:
                    stack_device(devices[-1], name, nets[1], path, ports)
            elif OTHER_MOS.match(kind):
                raise BenchError(f"{where}: {kind} has no rating here, only {MODEL}")

    def stack_device(device, name, gate, path, ports):
        if path not in stacks:
            if "d" not in ports or "s" not in ports:
                raise BenchError(f"{STACK} has no D or S port")
            stacks[path] = (ports["d"], ports["s"])
        # Extraction renumbers the devices, so fall back on the gate port for the position
        position = stack_position(name, gate)
        if position not in range(1, POSITIONS + 1):
            raise BenchError(f"{device.path}: no stack position from its name or gate")
        device.stack = path
        device.position = position

    if model not in cells:
        raise BenchError(f"top instance {TOP}: subcircuit {model} not found")
    cell = cells[model]
    if len(nets) != len(cell.ports):
        raise BenchError(f"top instance {TOP}: {len(nets)} nets for the {len(cell.ports)} ports of {model}")
    top_nets = ["0" if net in GROUND else net for net in nets]
    ports = dict(zip(cell.ports, top_nets))
    walk(cell, TOP, ports, {model})
    if not devices:
        raise BenchError(f"no {MODEL} device below {TOP}")
    if model == DRIVER and not hierarchical:
        reference = read_schematic(Path(schematic or SCHEMATIC))
        stacks = match_flat(devices, cell, reference)
        stacks = {path: tuple(flat_net(net, TOP, ports, globals_) for net in ends) for path, ends in stacks.items()}
    return devices, stacks


@dataclass
class Schematic:
    path: Path
    stacks: dict
    fingers: dict
    others: dict


def local(net):
    """A net as the match knows it: ground as 0, and a piece of a resistive net (NET__n) as NET."""
    net = net.split("__", 1)[0]
    return "0" if net in GROUND else net


def terminals(nets):
    """Match key of a device's d g s b nets, either diffusion being the drain."""
    drain, gate, source, bulk = map(local, nets)
    return tuple(sorted((drain, source))), gate, bulk


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def read_schematic(path):
    """The stack instances, fingers per position and other devices of the schematic driver."""
    cells, _, _, _ = parse_cells([(path.name, line) for line in read_lines(path)])
    for name in (DRIVER, STACK):
        if name not in cells:
            raise BenchError(f"{path}: no subcircuit {name}")

    # check the stack's ports and count its devices at each position
    stack = cells[STACK]
    gates = sorted(int(match.group(1)) for match in map(GATE_PORT.match, stack.ports) if match)
    if not {"d", "s", "b"} <= set(stack.ports) or gates != list(range(1, POSITIONS + 1)):
        raise BenchError(f"{path}: {STACK} ports {' '.join(stack.ports)}, not d g1 to g{POSITIONS} s b")
    fingers = Counter()
    for name, nets, kind in stack.instances:
        if kind == MODEL:
            if len(nets) != 4:
                raise BenchError(f"{path}: {STACK} device {name} has {len(nets)} nets, not d g s b")
            position = stack_position(name, nets[1])
            if position not in range(1, POSITIONS + 1):
                raise BenchError(f"{path}: {STACK} device {name} has no stack position from its name or gate")
            fingers[position] += 1
    for position in range(1, POSITIONS + 1):
        if not fingers[position]:
            raise BenchError(f"{path}: {STACK} has no device at position {position}")

    # list the stack instances and the devices beside them by their nets
    stacks = {}
    others = {}
    for name, nets, kind in cells[DRIVER].instances:
        if kind == STACK:
            if len(nets) != len(stack.ports):
                raise BenchError(f"{path}: {name} has {len(nets)} nets for the {len(stack.ports)} ports of {STACK}")
            stacks[name] = dict(zip(stack.ports, map(local, nets)))
        elif kind == MODEL:
            if len(nets) != 4:
                raise BenchError(f"{path}: {name} has {len(nets)} nets on a MOS device, not d g s b")
            others.setdefault(terminals(nets), []).append(name)
        elif kind in cells:
            raise BenchError(f"{path}: {name} is a {kind}, and a flat netlist is matched only to {STACK} instances")
    if not stacks:
        raise BenchError(f"{path}: no {STACK} instance in {DRIVER}")
    return Schematic(path, stacks, fingers, {key: sorted(names, key=natural) for key, names in others.items()})


def match_flat(devices, cell, schematic):
    """Place the devices of a flat driver in the schematic's stacks or name them after its other devices.

    Return the schematic's drain and source nets of each stack, by the stack's path.
    """
    inside = {f"{TOP}.{name}": nets for name, nets, kind in cell.instances if kind == MODEL}
    places = {}
    for instance, ports in schematic.stacks.items():
        for position in range(1, POSITIONS + 1):
            places.setdefault((ports[f"g{position}"], ports["b"]), []).append((instance, position))

    # A stack device is known only by its gate and bulk, because extraction renames the nets between the fingers
    found = Counter()
    unnamed = {key: list(names) for key, names in schematic.others.items()}
    dummies = []
    for device in devices:
        if device.path not in inside:
            raise BenchError(f"{device.path}: not directly in the flat {DRIVER}")
        nets = inside[device.path]
        drain, gate, source, bulk = map(local, nets)
        # Leave out a dummy tied off on all four terminals, as LVS does; no pair of it carries a voltage.
        if drain == gate == source == bulk:
            dummies.append(device)
            continue
        owners = places.get((gate, bulk), [])
        if len(owners) > 1:
            shared = " and ".join(f"{instance} position {position}" for instance, position in owners)
            raise BenchError(f"{device.path}: gate {gate} and bulk {bulk} are those of {shared}")
        if owners:
            instance, position = owners[0]
            device.stack = f"{TOP}.{instance}"
            device.position = position
            found[instance, position] += 1
            continue

        # Devices on the same four nets have the same voltages, so each takes the next free name in natural order
        key = terminals(nets)
        terminal_nets = f"d {drain} g {gate} s {source} b {bulk}"
        if key in schematic.others and not unnamed[key]:
            held = len(schematic.others[key])
            raise BenchError(f"{device.path}: one device more on {terminal_nets} than the {held} of {schematic.path}")
        if key not in schematic.others:
            raise BenchError(f"{device.path}: {terminal_nets} matches no device of {schematic.path}")
        device.name = unnamed[key].pop(0)

    devices[:] = [device for device in devices if device not in dummies]

    # count the fingers of every stack at every position
    for instance in schematic.stacks:
        for position in range(1, POSITIONS + 1):
            count, expected = found[instance, position], schematic.fingers[position]
            if count != expected:
                where = f"stack {instance} position {position}"
                raise BenchError(f"{where}: {count} devices found, {expected} expected from {schematic.path}")
    missing = sorted((name for names in unnamed.values() for name in names), key=natural)
    if missing:
        raise BenchError(f"{', '.join(missing)} of {schematic.path} not found in the flat {DRIVER}")
    return {f"{TOP}.{instance}": (ports["d"], ports["s"]) for instance, ports in schematic.stacks.items()}


def circuit(folder, schematic=None):
    """Read the netlist of a run folder as ngspice ran it."""
    cells, globals_, redefined, (nets, model) = read_cells(netlist(folder))
    devices, stacks = flatten(cells, globals_, nets, model, schematic)
    return Circuit(cells, model, nets, devices, stacks, redefined)


def read_raw(path, plot, vectors=None):
    """Vectors of one plot in a raw file, all of them or the named ones."""
    if not path.is_file():
        raise BenchError(f"{path} missing")
    # spicelib raises many kinds of error on a damaged file
    try:
        raw = RawRead(str(path), verbose=False, dialect="ngspice")
        plots = raw.get_nr_plots()
        title = str(raw.get_raw_property("Plotname") or "")
        written = raw.get_trace_names()
    except Exception as error:
        raise BenchError(f"{path} not readable: {error}") from None
    names = {}
    for name in written:
        if name.lower() in names:
            raise BenchError(f"{path.name}: vector {name} written twice")
        names[name.lower()] = name
    if not names:
        raise BenchError(f"{path} not readable: no vectors")
    if plots != 1:
        raise BenchError(f"{path} holds {plots} plots, not one")
    if title.strip().lower() != plot:
        raise BenchError(f"{path} holds {title!r}, not {PLOTS[plot]}")
    wanted = list(names) if vectors is None else list(dict.fromkeys(vectors))
    for name in wanted:
        if name not in names:
            raise BenchError(f"{path.name}: vector {name} missing")

    # Read only the wanted vectors of a large file, because spicelib is slow on one vector at a time
    try:
        if vectors is not None:
            raw = RawRead(str(path), traces_to_read=[names[name] for name in wanted], verbose=False, dialect="ngspice")
        values = {name: np.asarray(raw.get_trace(names[name]).get_wave(), dtype=float) for name in wanted}
    except Exception as error:
        raise BenchError(f"{path} not readable: {error}") from None
    return Vectors(values, path.name)


def read_waves(path, vectors):
    """Time and the named vectors of a linearized transient, every value finite."""
    found = read_raw(path, LINEARIZED, ["time", *vectors])
    for name, wave in found.items():
        bad = np.flatnonzero(~np.isfinite(wave))
        if bad.size:
            raise BenchError(f"{path.name}: {name} point {bad[0]} is {wave[bad[0]]}, not a finite number")
    time = found.pop("time")
    if time.size < 2 or time[0] != 0 or np.any(np.diff(time) <= 0):
        raise BenchError(f"{path.name}: time does not rise from 0")
    nodes = Vectors({}, path.name)
    currents = {}
    for name, wave in found.items():
        match = VOLTAGE.match(name)
        if match:
            nodes[match.group(1)] = wave
        else:
            currents[name] = wave
    return time, nodes, currents


def node_vectors(circuit, *nets):
    """Vector names of every device terminal and of the given nets."""
    wanted = {net for device in circuit.devices for net in device.nets.values()} | set(nets)
    return [f"v({net})" for net in sorted(wanted - {"0"})]


def read_echoes(path, names):
    """The named 'name = number' lines of a run log."""
    try:
        found = figures(path.read_text())
    except OSError as error:
        raise BenchError(f"{path.name}: {error.strerror}") from None
    except SpiceError as error:
        raise BenchError(f"{path.name}: {error}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path.name}: no {', '.join(missing)} line")
    return {name: found[name] for name in names}


def voltage(voltages, net):
    if net == "0":
        return 0.0
    if net not in voltages:
        raise BenchError(f"net {net} has no voltage in {getattr(voltages, 'source', 'the run')}")
    return voltages[net]


def pairs(device, voltages):
    """The six pair voltages of a device, taking the lower diffusion as the source at each point."""
    v = {terminal: voltage(voltages, net) for terminal, net in device.nets.items()}
    # Extraction names either diffusion the drain, so order them as an NMOS conducts
    drain, source = np.maximum(v["d"], v["s"]), np.minimum(v["d"], v["s"])
    return {
        "gs": v["g"] - source, "gd": v["g"] - drain, "ds": drain - source,
        "db": drain - v["b"], "sb": source - v["b"], "gb": v["g"] - v["b"],
    }


def peaks(devices, voltages):
    """Return the signed pair voltages at their largest magnitude and the sample of each."""
    values = {}
    where = {}
    for device in devices:
        values[device.path] = {}
        where[device.path] = {}
        for pair, wave in pairs(device, voltages).items():
            wave = np.atleast_1d(wave)
            index = int(np.argmax(np.abs(wave)))
            values[device.path][pair] = float(wave[index])
            where[device.path][pair] = index
    return values, where


def worst_ratio(stress, limits, names=GATED):
    """Return (ratio, device, pair, volts) of the largest |V| / limit over the named pairs."""
    found = None
    for path, volts in stress.items():
        for pair in names:
            ratio = abs(volts[pair]) / limits[pair]
            if found is None or ratio > found[0]:
                found = (ratio, path, pair, volts[pair])
    return found


def largest(stress, pair):
    """Return (device, volts) of the largest |V| of one pair."""
    path = max(stress, key=lambda device: abs(stress[device][pair]))
    return path, stress[path][pair]


def ratings():
    """The process specification's ratings of the gated pairs."""
    try:
        found = rating.load()
        return {pair: found.limit(pair) for pair in GATED}
    except rating.RatingError as error:
        raise BenchError(f"ratings: {error}") from None


def model_limits():
    """The model library's safe-operating-area limits and drain-source range."""
    try:
        return rating.model_limits()
    except rating.RatingError as error:
        raise BenchError(f"model limits: {error}") from None
