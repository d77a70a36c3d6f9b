#!/usr/bin/env python3
"""op bench terminal voltages"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from spicelib import RawRead

from crumb import rating
from crumb.spice import SpiceError, logical_lines

TOP = "x1"
MODEL = "sg13_lv_nmos"
STACK = "driver_stack"
FRACTIONS = (0.30, 0.34, 0.36)
GATED = ("gs", "gd", "ds", "db", "sb")
GROUND = ("0", "gnd")

OTHER_MOS = re.compile(r"^sg13_\w*mos\w*$")
STACK_DEVICE = re.compile(r"^x?m(\d+)_\d+$")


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
        if position not in range(1, len(FRACTIONS) + 1):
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


def read_voltages(path):
    """Node voltages of the operating point in a raw file, by lower-case net name."""
    if not path.is_file():
        raise BenchError(f"{path} missing")
    # spicelib raises many kinds of error on a damaged file
    try:
        raw = RawRead(str(path), verbose=False)
        plot = str(raw.get_raw_property("Plotname") or "")
        names = raw.get_trace_names()
        waves = {name.lower(): raw.get_trace(name).get_wave() for name in names}
    except Exception as error:
        raise BenchError(f"{path} not readable: {error}") from None
    if not names:
        raise BenchError(f"{path} not readable: no vectors")
    if plot.strip().lower() != "operating point":
        raise BenchError(f"{path} holds {plot!r}, not an operating point")
    voltages = {}
    for name, wave in waves.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match:
            continue
        if len(wave) != 1 or not math.isfinite(float(wave[0])):
            raise BenchError(f"{path}: {name} is not one finite value")
        voltages[match.group(1)] = float(wave[0])
    return voltages


def voltage(voltages, net):
    if net == "0":
        return 0.0
    if net not in voltages:
        raise BenchError(f"net {net} has no voltage in op.raw")
    return voltages[net]


def pairs(device, voltages):
    """The six pair voltages of a device, taking the lower diffusion as the source."""
    v = {terminal: voltage(voltages, net) for terminal, net in device.nets.items()}
    # Extraction names either diffusion the drain, so order them as an NMOS conducts
    if v["s"] > v["d"]:
        v["d"], v["s"] = v["s"], v["d"]
    return {
        "gs": v["g"] - v["s"], "gd": v["g"] - v["d"], "ds": v["d"] - v["s"],
        "db": v["d"] - v["b"], "sb": v["s"] - v["b"], "gb": v["g"] - v["b"],
    }


def worst_ratio(stress, limits):
    """Return (ratio, device, pair, volts) of the largest |V| / limit over the gated pairs."""
    found = None
    for path, volts in stress.items():
        for pair in GATED:
            ratio = abs(volts[pair]) / limits[pair]
            if found is None or ratio > found[0]:
                found = (ratio, path, pair, volts[pair])
    return found


def split_error(devices, stress, spans):
    """Return (volts, position) of the largest |VDS - fraction x stack span| over the stack devices."""
    found = None
    for device in devices:
        if device.stack is None:
            continue
        target = FRACTIONS[device.position - 1] * spans[device.stack]
        error = abs(stress[device.path]["ds"] - target)
        if found is None or error > found[0]:
            found = (error, device.position)
    return found


def report(devices, stacks, vs_net, voltages, limits):
    stress = {device.path: pairs(device, voltages) for device in devices}
    lines = []

    # find the worst rated pair and the largest gate-bulk voltage
    ratio, path, pair, volts = worst_ratio(stress, limits)
    lines.append(f"dc_ratio = {ratio:.6g}")
    lines.append(f"# dc_ratio from {path} v{pair} {volts:.4f} V against {limits[pair]:g} V")
    gate_bulk = max(stress, key=lambda device: abs(stress[device]["gb"]))
    lines.append(f"gb_max_v = {abs(stress[gate_bulk]['gb']):.6g}")
    lines.append(f"# gb_max_v from {gate_bulk}")

    # sum up each stack position over both sides and every finger
    if not stacks:
        raise BenchError(f"no {STACK} below {TOP}")
    for position in range(1, len(FRACTIONS) + 1):
        found = [stress[device.path] for device in devices if device.position == position]
        if not found:
            raise BenchError(f"no {STACK} device at position {position}")
        lines.append(f"vds{position}_min_v = {min(volts['ds'] for volts in found):.6g}")
        lines.append(f"vds{position}_max_v = {max(volts['ds'] for volts in found):.6g}")
        lines.append(f"vgs{position}_min_v = {min(volts['gs'] for volts in found):.6g}")
        lines.append(f"vgs{position}_max_v = {max(volts['gs'] for volts in found):.6g}")
        lines.append(f"vdb{position}_max_v = {max(volts['db'] for volts in found):.6g}")
    spans = {path: voltage(voltages, drain) - voltage(voltages, source) for path, (drain, source) in stacks.items()}
    error, position = split_error(devices, stress, spans)
    lines.append(f"split_err_mv = {error * 1000:.6g}")
    lines.append(f"split_worst_k = {position}")

    # list the devices outside the stacks by their own names
    named = set()
    for device in devices:
        if device.stack is not None:
            continue
        name = device.path.rsplit(".", 1)[1]
        if name in named:
            raise BenchError(f"two devices named {name} outside the stacks")
        named.add(name)
        lines.append(f"vds_{name}_v = {stress[device.path]['ds']:.6g}")
        lines.append(f"vgs_{name}_v = {stress[device.path]['gs']:.6g}")

    lines.append(f"vs_v = {voltage(voltages, vs_net):.6g}")
    lines.append(f"devices = {len(devices)}")
    return lines


def run(folder):
    """Read a run folder and return the figure lines."""
    # read the netlist as ngspice ran it
    cells, globals_, redefined, (nets, model) = read_cells(netlist(folder))
    devices, stacks = flatten(cells, globals_, nets, model)

    ports = cells[model].ports
    if "vs" not in ports:
        raise BenchError(f"{model} has no VS port")
    vs_net = "0" if nets[ports.index("vs")] in GROUND else nets[ports.index("vs")]

    # read the operating point and the kit's ratings
    voltages = read_voltages(folder / "op.raw")
    try:
        ratings = rating.load()
        limits = {pair: ratings.limit(pair) for pair in GATED}
    except rating.RatingError as error:
        raise BenchError(f"ratings: {error}") from None
    lines = report(devices, stacks, vs_net, voltages, limits)
    lines += [f"# {name} is defined twice, and ngspice kept the first definition" for name in redefined]
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("op_post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = run(Path(folder))
    except BenchError as error:
        print(f"op_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
