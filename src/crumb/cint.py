"""Internal-node capacitance from the junction model"""

import argparse
import re
import sys
from dataclasses import dataclass

from crumb import spice

MODEL = "sg13g2_lv_nmos_psp"
DEVICE = "sg13_lv_nmos"


class CintError(Exception):
    pass


@dataclass(frozen=True)
class Junction:
    """Zero-bias capacitances and grading of the bottom, STI-edge and gate-edge junctions."""

    bottom: float
    sti: float
    gate: float
    bottom_vbi: float
    sti_vbi: float
    gate_vbi: float
    bottom_grading: float
    sti_grading: float
    gate_grading: float

    def capacitance(self, area, sti_length, gate_length, reverse):
        """Junction capacitance in F at a reverse bias in V, areas in m2 and lengths in m."""
        if reverse < 0:
            raise CintError(f"junction forward biased at {reverse} V")
        return (
            area * self.bottom * (1 + reverse / self.bottom_vbi) ** -self.bottom_grading
            + sti_length * self.sti * (1 + reverse / self.sti_vbi) ** -self.sti_grading
            + gate_length * self.gate * (1 + reverse / self.gate_vbi) ** -self.gate_grading
        )


def kit_junction(process="tt"):
    """Read the NMOS junction parameters of the kit's PSP model at one process corner."""
    models = spice.models_dir()
    try:
        names = spice.library_section(models / "cornerMOSlv.lib", f"mos_{process}")
        keys = ["cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat"]
        params = spice.model_parameters(models / "sg13g2_moslv_parm.lib", MODEL, names, keys)
        return Junction(
            bottom=params["cjorbot"], sti=params["cjorsti"], gate=params["cjorgat"],
            bottom_vbi=params["vbirbot"], sti_vbi=params["vbirsti"], gate_vbi=params["vbirgat"],
            bottom_grading=params["pbot"], sti_grading=params["psti"], gate_grading=params["pgat"],
        )
    except (OSError, spice.SpiceError) as error:
        raise CintError(str(error)) from None


def position_nets(cell, position):
    pattern = re.compile(rf"^n{position}_\d+$", re.IGNORECASE)
    nets = {net for net in cell.nets() if pattern.match(net)}
    if not nets:
        raise CintError(f"{cell.name}: no net of internal position {position}")
    return nets


def device_size(device, key):
    try:
        return spice.parse_value(device.params[key])
    except KeyError:
        raise CintError(f"{device.name}: no {key} in the extracted netlist") from None
    except spice.SpiceError as error:
        raise CintError(f"{device.name}: {error}") from None


def position_capacitance(cell, position, reverse, junction, substrate="B"):
    """Junction and wiring capacitance to the substrate of one internal position, summed over fingers, in fF.

    Each junction takes its extracted area, its gate edge as the gate width, and the rest of its
    extracted perimeter as STI edge, which is how the kit's model splits as, ps, ad and pd.
    """
    nets = position_nets(cell, position)
    total = 0.0
    terminals = 0
    for device in cell.devices:
        if device.model.lower() != DEVICE:
            continue
        width = device_size(device, "w")
        for terminal, area_key, perimeter_key in (("d", "ad", "pd"), ("s", "as", "ps")):
            if device.nodes[terminal] not in nets:
                continue
            area = device_size(device, area_key)
            perimeter = device_size(device, perimeter_key)
            total += junction.capacitance(area, max(perimeter - width, 0.0), width, reverse)
            terminals += 1
    if terminals == 0:
        raise CintError(f"{cell.name}: no {DEVICE} terminal on internal position {position}")
    for _, a, b, value in cell.capacitors:
        if (a in nets and b == substrate) or (b in nets and a == substrate):
            total += value
    return total * 1e15


def hand_figures(merged_path, contacted_path, vdd=3.3, devices=3, process="tt"):
    """Return {position: (merged fF, contacted fF)} at the bench's node voltages."""
    try:
        merged = spice.read_subcircuit(merged_path)
        contacted = spice.read_subcircuit(contacted_path)
    except spice.SpiceError as error:
        raise CintError(str(error)) from None
    junction = kit_junction(process)
    figures = {}
    for position in range(1, devices):
        reverse = position * vdd / devices
        figures[position] = (
            position_capacitance(merged, position, reverse, junction),
            position_capacitance(contacted, position, reverse, junction),
        )
    return figures


def compare(hand, bench, tolerance=0.10):
    """List every figure where hand and bench differ by more than the tolerance."""
    misses = []
    for name, expected in hand.items():
        if name not in bench:
            misses.append(f"{name}: missing from the bench")
            continue
        measured = bench[name]
        if expected <= 0 or measured <= 0:
            misses.append(f"{name}: hand {expected:.4g}, bench {measured:.4g}, not both positive")
        elif abs(measured - expected) > tolerance * expected:
            misses.append(f"{name}: hand {expected:.4g}, bench {measured:.4g}, {abs(measured / expected - 1):.1%} apart")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crumb.cint", description="cint figures from extracted geometry and the kit junction model")
    parser.add_argument("merged", help="extracted netlist of the merged stack")
    parser.add_argument("contacted", help="extracted netlist of the contacted stack")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--process", default="tt")
    args = parser.parse_args(argv)
    try:
        figures = hand_figures(args.merged, args.contacted, vdd=args.vdd, process=args.process)
    except CintError as error:
        print(f"cint: {error}", file=sys.stderr)
        return 1
    for position, (merged, contacted) in figures.items():
        print(f"merged_n{position}_ff = {merged:.6g}")
        print(f"contacted_n{position}_ff = {contacted:.6g}")
        print(f"ratio_n{position} = {merged / contacted:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
