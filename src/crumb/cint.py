"""Internal-node capacitance from the drawn stacks"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from crumb import spice
from crumb import tech as kit
from crumb.layout import inspect

MODEL = "sg13g2_lv_nmos_psp"
DEVICE = "sg13_lv_nmos"
MERGED = "merged"
CONTACTED = "contacted"
EXTRACT_TECH = ("libs.tech", "magic", "ihp-sg13g2-extract.tech")
EXTRACTED = "build/extracted/"
SIZES = ("ad", "as", "pd", "ps")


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


@dataclass(frozen=True)
class Wiring:
    """Metal1 capacitance to the substrate over the field, in F per um2 and F per um of edge."""

    area: float
    edge: float


def kit_wiring(path=None):
    """Read Metal1's nominal area and perimeter capacitance to the substrate from the kit's Magic rules."""
    try:
        path = path or kit.kit_root().joinpath(*EXTRACT_TECH)
        lines = Path(path).read_text().splitlines()
    except kit.KitError as error:
        raise CintError(str(error)) from None
    except OSError as error:
        raise CintError(f"{error.filename}: {error.strerror}") from None

    found = {}
    microns = False
    nominal = False
    for line in lines:
        tokens = line.split("#", 1)[0].split()
        if not tokens:
            continue
        if tokens[0] == "units":
            microns = tokens[1:] == ["microns"]
        elif tokens[0] == "variants":
            nominal = tokens[1:] == ["()"]
        elif nominal and tokens[0] in ("defaultareacap", "defaultperimeter") and tokens[1:3] == ["allm1", "metal1"]:
            if len(tokens) != 4 or tokens[0] in found:
                raise CintError(f"{path}: Metal1 line not understood: {line.strip()}")
            try:
                found[tokens[0]] = float(tokens[3])
            except ValueError:
                raise CintError(f"{path}: Metal1 line not understood: {line.strip()}") from None

    if not microns:
        raise CintError(f"{path}: no 'units microns', so the capacitance units are unknown")
    missing = {"defaultareacap", "defaultperimeter"} - set(found)
    if missing:
        raise CintError(f"{path}: no nominal Metal1 {' or '.join(sorted(missing))} to the substrate")
    # aF per um2 and aF per um
    return Wiring(area=found["defaultareacap"] * 1e-18, edge=found["defaultperimeter"] * 1e-18)


@dataclass
class Position:
    """Internal islands of one position of a drawn stack, in um and um2."""

    islands: int = 0
    area: float = 0.0
    gate_edge: float = 0.0
    sti_edge: float = 0.0
    field_metal_area: float = 0.0
    field_metal_edge: float = 0.0


def island_length(style, tech):
    """Length of an internal island along the row, in um, as the style's rules set it."""
    if style == MERGED:
        return tech.rule("Gat_b")
    if style == CONTACTED:
        return tech.rule("Cnt_a") + 2 * tech.rule("Cnt_f")
    raise CintError(f"style must be {MERGED} or {CONTACTED}, got {style}")


def drawn_positions(path, style, tech, devices=3):
    """Measure every internal island of a drawn stack and its Metal1 over the field, by position.

    Each island is its finger width wide and as long as the style's rule, with two gate edges
    and two STI edges. Metal1 over diffusion or gate poly is shielded from the substrate, so
    only its area and edges over the field count as wiring.
    """
    try:
        length = island_length(style, tech)
        found = inspect.islands(path, tech)
        layout, cell = inspect.read_layout(path)
        activ = inspect.region(layout, cell, tech, "Activ.drawing")
        psd = inspect.region(layout, cell, tech, "pSD.drawing")
        poly = inspect.region(layout, cell, tech, "GatPoly.drawing")
        contacts = inspect.region(layout, cell, tech, "Cont.drawing")
        metal = inspect.region(layout, cell, tech, "Metal1.drawing").merged()
    except (inspect.LayoutError, kit.KitError) as error:
        raise CintError(str(error)) from None
    dbu = layout.dbu
    diffusion = (activ - psd) - poly
    shield = activ + poly

    positions = {}
    for island in found:
        position = island.internal_position
        if position is None:
            continue
        box = island.box
        where = f"{path}: island of position {position} at x {box.left * dbu:g} um"
        if (diffusion & kdb.Region(box)).area() != box.area():
            raise CintError(f"{where} is not a rectangle")
        if abs(box.width() * dbu - length) > dbu / 2:
            raise CintError(f"{where} is {box.width() * dbu:g} um long, the {style} rules give {length:g} um")

        # junction area and edges
        width = box.height() * dbu
        entry = positions.setdefault(position, Position())
        entry.islands += 1
        entry.area += width * length
        entry.gate_edge += 2 * width
        entry.sti_edge += 2 * length

        # strap metal over the field
        straps = metal.interacting(contacts & kdb.Region(box))
        if island.contacts and straps.is_empty():
            raise CintError(f"{where} has contacts but no Metal1 over them")
        entry.field_metal_area += (straps - shield).area() * dbu * dbu
        entry.field_metal_edge += straps.edges().outside_part(shield).length() * dbu

    missing = [str(position) for position in range(1, devices) if position not in positions]
    if missing:
        raise CintError(f"{path}: no island of internal position {', '.join(missing)}")
    return positions


def position_capacitance(drawn, reverse, junction, wiring):
    """Junction and wiring capacitance to the substrate of one drawn position at a reverse bias, in fF."""
    farads = junction.capacitance(drawn.area * 1e-12, drawn.sti_edge * 1e-6, drawn.gate_edge * 1e-6, reverse)
    farads += drawn.field_metal_area * wiring.area + drawn.field_metal_edge * wiring.edge
    return farads * 1e15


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


def extracted_junctions(cell, position):
    """Sum the extracted junction area (um2) and STI edge (um) of one position over its device terminals.

    The STI edge of a terminal is its perimeter less the gate width, as the kit's model splits it.
    """
    nets = position_nets(cell, position)
    area = 0.0
    sti = 0.0
    terminals = 0
    for device in cell.devices:
        if device.model.lower() != DEVICE:
            continue
        width = device_size(device, "w")
        for terminal, area_key, perimeter_key in (("d", "ad", "pd"), ("s", "as", "ps")):
            if device.nodes[terminal] not in nets:
                continue
            perimeter = device_size(device, perimeter_key)
            if perimeter < width:
                raise CintError(
                    f"{device.name}: {perimeter_key} {perimeter * 1e6:g} um is shorter than the gate width {width * 1e6:g} um"
                )
            area += device_size(device, area_key) * 1e12
            sti += (perimeter - width) * 1e6
            terminals += 1
    if terminals == 0:
        raise CintError(f"{cell.name}: no {DEVICE} terminal on internal position {position}")
    return area, sti


def check_extracted(path, drawn, tolerance=0.02):
    """Fail unless the extracted ad + as and STI edge of every position agree with the drawing."""
    try:
        cell = spice.read_subcircuit(path)
    except spice.SpiceError as error:
        raise CintError(str(error)) from None

    # refuse the generator's own netlist, which carries no diffusion sizes
    for device in cell.devices:
        if device.model.lower() == DEVICE and not any(key in device.params for key in SIZES):
            raise CintError(
                f"{path} is a schematic netlist ({device.name} has no ad, as, pd or ps). "
                f"Give the extracted netlist that signoff extract writes to {EXTRACTED}"
            )

    for position, islands in sorted(drawn.items()):
        area, sti = extracted_junctions(cell, position)
        for name, extracted, expected in (("ad + as", area, islands.area), ("STI edge", sti, islands.sti_edge)):
            if abs(extracted - expected) > tolerance * expected:
                raise CintError(
                    f"{path}: extracted {name} of position {position} is {extracted:.4g}, "
                    f"the drawing gives {expected:.4g} ({extracted / expected - 1:+.1%})"
                )


def hand_figures(merged_layout, contacted_layout, merged_extracted, contacted_extracted, vdd=3.3, devices=3, process="tt"):
    """Return {position: (merged fF, contacted fF)} at the bench's node voltages, from the drawn stacks.

    The extracted netlists that the bench simulates take no part in the figures. They are only
    held to the drawing, within 2% on each position's ad + as and STI edge.
    """
    try:
        tech = kit.load()
    except kit.KitError as error:
        raise CintError(str(error)) from None
    junction = kit_junction(process)
    wiring = kit_wiring()

    stacks = []
    for layout_path, extracted_path, style in (
        (merged_layout, merged_extracted, MERGED),
        (contacted_layout, contacted_extracted, CONTACTED),
    ):
        drawn = drawn_positions(layout_path, style, tech, devices)
        check_extracted(extracted_path, drawn)
        stacks.append(drawn)

    figures = {}
    for position in range(1, devices):
        reverse = position * vdd / devices
        merged, contacted = (position_capacitance(drawn[position], reverse, junction, wiring) for drawn in stacks)
        figures[position] = (merged, contacted)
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
    parser = argparse.ArgumentParser(
        prog="python -m crumb.cint",
        description=(
            "cint figures from the drawn stacks and the kit's junction model, held against the extracted "
            f"netlists that signoff extract writes to {EXTRACTED} (a schematic netlist is refused)"
        ),
    )
    parser.add_argument("merged_layout", help="GDS of the merged stack")
    parser.add_argument("contacted_layout", help="GDS of the contacted stack")
    parser.add_argument("merged_extracted", help=f"extracted netlist of the merged stack, from {EXTRACTED}")
    parser.add_argument("contacted_extracted", help=f"extracted netlist of the contacted stack, from {EXTRACTED}")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--process", default="tt")
    args = parser.parse_args(argv)
    try:
        figures = hand_figures(
            args.merged_layout, args.contacted_layout, args.merged_extracted, args.contacted_extracted,
            vdd=args.vdd, process=args.process,
        )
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
