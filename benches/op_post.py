#!/usr/bin/env python3
"""op bench terminal voltages"""

import math
import os
import sys
from pathlib import Path

from crumb.stress import (
    OPERATING_POINT, STACK, TOP, VOLTAGE, BenchError, Vectors, circuit, pairs, ratings, read_raw, voltage, worst_ratio,
)

FRACTIONS = (0.30, 0.34, 0.36)


def read_voltages(path):
    """Node voltages of the operating point in a raw file, by lower-case net name."""
    found = read_raw(path, OPERATING_POINT)
    voltages = {}
    for name, wave in found.items():
        match = VOLTAGE.match(name)
        if not match:
            continue
        if len(wave) != 1 or not math.isfinite(float(wave[0])):
            raise BenchError(f"{path}: {name} is not one finite value")
        voltages[match.group(1)] = float(wave[0])
    return Vectors(voltages, path.name)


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


def source_rise(devices, voltages, ground):
    """Return (volts, device) of the highest source above ground of any stack device at position 1."""
    found = None
    base = voltage(voltages, ground)
    for device in devices:
        if device.position != 1:
            continue
        source = min(voltage(voltages, device.nets["d"]), voltage(voltages, device.nets["s"]))
        if found is None or source - base > found[0]:
            found = (source - base, device.path)
    return found


def report(devices, stacks, vs_net, vss_net, voltages, limits):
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

    # find the highest source at the bottom of the stacks
    rise, path = source_rise(devices, voltages, vss_net)
    lines.append(f"src_rise_mv = {rise * 1000:.6g}")
    lines.append(f"# src_rise_mv from {path}")

    # list the devices outside the stacks by their schematic names
    named = set()
    for device in devices:
        if device.stack is not None:
            continue
        name = device.name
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
    found = circuit(folder)
    vs_net = found.port("vs")
    vss_net = found.port("vss")

    # read the operating point and the kit's ratings
    voltages = read_voltages(folder / "op.raw")
    lines = report(found.devices, found.stacks, vs_net, vss_net, voltages, ratings())
    lines += [f"# {name} is defined twice, and ngspice kept the first definition" for name in found.redefined]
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
