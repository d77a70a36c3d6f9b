"""Current paths of the drawn driver"""

import argparse
import hashlib
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from crumb import tech as kit
from crumb.layout import inspect, parts

# maximum current densities of the process specification, section 2.15 (11 years at 105 C) and 2.8 (rppd)
METAL_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "TopMetal1": 15.0, "TopMetal2": 16.0}
NARROW_METAL1_MA = 0.36
NARROW_METAL1_UM = 0.36
VIA_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
RPPD_MA_PER_UM = 1.2
# one row of contacts at the kit's 0.34 um pitch in an rppd head
HEAD_PITCH_UM = 0.34
PORTS = ("VDD", "VS", "DP", "DN", "VSS")
LIMITS = Path("signoff/driver.limits.toml")
SUPPLY_CURRENT = re.compile(r"^idd_max_ma\s*=\s*(\S+)\s*$", re.MULTILINE)


class PathError(Exception):
    pass


@dataclass
class Drawn:
    """What the layout holds on the current paths, in um and counts."""

    values: dict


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
    return Drawn(values)


@dataclass
class Row:
    path: str
    element: str
    drawn: str
    current_ma: float
    figure: float
    limit: float
    unit: str

    @property
    def margin(self):
        return self.limit / self.figure


def rows(drawn, current_ma):
    """The table's rows for a supply current: the whole of it on VDD, RDROP, VS and VSS, half on each side."""
    v = drawn.values
    side = current_ma / 2
    found = []

    def add(path, element, shown, current, figure, limit, unit):
        found.append(Row(path, element, shown, current, figure, limit, unit))

    def metal(path, element, name, width, current):
        if name == "Metal1" and width <= NARROW_METAL1_UM:
            add(path, element, f"{name} {width:g} um", current, current, NARROW_METAL1_MA, "mA")
        else:
            add(path, element, f"{name} {width:g} um", current, current / width, METAL_MA_PER_UM[name], "mA/um")

    def vias(path, element, name, number, current):
        add(path, element, f"{number:g} {name}", current, current / number, VIA_MA[name], "mA each")

    metal("VDD", "pin bar", "TopMetal1", v["VDD.bar_um"], current_ma)
    for supply in ("VDD", "VS"):
        for name in ("TopVia1", "Via4", "Via3", "Via2", "Via1"):
            vias(supply, "RDROP head block", name, v[f"RDROP.{supply}.{name}"], current_ma)
        metal(supply, "RDROP head strip, across", "Metal1", v[f"RDROP.{supply}.strip_um"], current_ma)
        contacts = v[f"RDROP.{supply}.contact_um"] / HEAD_PITCH_UM
        add(supply, "RDROP head contacts, one row at 0.34 um", f"{contacts:.0f} contacts", current_ma,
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


def table(found, current_ma, source):
    """The rows as an RST table."""
    header = ("path", "element", "drawn", "current (mA)", "figure", "limit at 105 C", "margin")
    lines = []
    for row in found:
        lines.append((
            row.path, row.element, row.drawn, f"{row.current_ma:.3g}", f"{row.figure:.3g} {row.unit}",
            f"{row.limit:g} {row.unit}", f"{row.margin:.2f}",
        ))
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    out = [
        f".. generated by python -m crumb.layout.paths {source} --current-ma {current_ma:g}; do not edit",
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
        try:
            values = SUPPLY_CURRENT.findall(log.read_text())
        except OSError:
            raise PathError(f"{log} missing; the run has no pout figures at {corner}") from None
        if len(values) != 1:
            raise PathError(f"{log}: {len(values)} idd_max_ma lines, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise PathError(f"{log}: idd_max_ma = {values[0]} is not a number") from None
        if not value > 0 or value == float("inf"):
            raise PathError(f"{log}: idd_max_ma = {values[0]} is not a supply current")
        found[corner] = value
    corner = max(found, key=found.get)
    return found[corner], corner


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crumb.layout.paths", description="current-path table of the driver")
    parser.add_argument("gds", help="the driver's layout")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--current-ma", type=float, help="largest mean supply current, mA")
    source.add_argument("--run", help="sign-off run folder whose largest pout.idd_max_ma is taken (build/signoff/driver)")
    parser.add_argument("-o", dest="output", help="write the table here (default: print it)")
    args = parser.parse_args(argv)
    try:
        if args.run:
            args.current_ma, corner = run_current(args.run, args.gds)
            print(f"paths: {args.current_ma:g} mA at {corner}, the largest pout.idd_max_ma of {args.run}", file=sys.stderr)
        if not args.current_ma > 0:
            raise PathError(f"--current-ma must be above 0, got {args.current_ma:g}")
        drawn = measure(args.gds)
    except (PathError, kit.KitError) as error:
        print(f"paths: {error}", file=sys.stderr)
        return 2
    text = table(rows(drawn, args.current_ma), args.current_ma, args.gds)
    if args.output:
        Path(args.output).write_text(text)
        print(f"paths: wrote {args.output}")
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
