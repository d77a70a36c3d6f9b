"""Device stress in bench runs"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from crumb import rating
from crumb.spice import SpiceError, figures, logical_lines

TOP = "x1"
MODEL = "sg13_lv_nmos"
STACK = "driver_stack"
POSITIONS = 3
GATED = ("gs", "gd", "ds", "db", "sb")
GROUND = ("0", "gnd")

OTHER_MOS = re.compile(r"^sg13_\w*mos\w*$")
STACK_DEVICE = re.compile(r"^x?m(\d+)_\d+$")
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
    if top is None:
        raise BenchError(f"run.sp: no top instance {TOP}")
    return cells, globals_, redefined, top


def flatten(cells, globals_, nets, model):
    """Return every MOS device below the top instance and the drain and source of every stack."""
    devices = []
    stacks = {}

    def walk(cell, path, ports, parents):
        def flat(net):
            if net in GROUND:
                return "0"
            if net in globals_:
                return net
            return ports.get(net, f"{path}.{net}")

        for name, nets, kind in cell.instances:
            where = f"{path}.{name}"
            if kind in cells:
                child = cells[kind]
                if len(nets) != len(child.ports):
                    raise BenchError(f"{where}: {len(nets)} nets for the {len(child.ports)} ports of {kind}")
                if kind in parents:
                    raise BenchError(f"{where}: {kind} instantiates itself")
                walk(child, where, dict(zip(child.ports, map(flat, nets))), parents | {kind})
            elif kind == MODEL:
                if len(nets) != 4:
                    raise BenchError(f"{where}: {len(nets)} nets on a MOS device, not d g s b")
                devices.append(Device(where, dict(zip("dgsb", map(flat, nets)))))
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
        match = STACK_DEVICE.match(name)
        position = int(match.group(1)) if match else None
        if position is None and re.fullmatch(r"g\d+", gate):
            position = int(gate[1:])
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
    walk(cell, TOP, dict(zip(cell.ports, top_nets)), {model})
    if not devices:
        raise BenchError(f"no {MODEL} device below {TOP}")
    return devices, stacks


def circuit(folder):
    """Read the netlist of a run folder as ngspice ran it."""
    cells, globals_, redefined, (nets, model) = read_cells(netlist(folder))
    devices, stacks = flatten(cells, globals_, nets, model)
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
