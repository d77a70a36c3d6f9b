"""cap_cmim column generator"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from crumb import spice
from crumb import tech as kit
from crumb.layout import inspect
from crumb.layout.common import Drawing, snap_down, snap_up, to_nm
from crumb.layout.stack import ParamError

DEVICE = "cap_cmim"
MODEL = "cmim_core"
SECTIONS = {"tt": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}
TOLERANCE = 0.01
DEFAULT_UNIT_SIDE_UM = 10
DEFAULT_FOLDER = Path("build/capcol")

# The kit's cmim PCell spaces its vias 0.84 um apart, a figure that its technology file does not hold.
VIA_SPACE_NM = 840

@dataclass(frozen=True)
class Model:
    """Area and perimeter terms of the kit's MIM model, in fF per um2 and fF per um."""

    area: float
    edge: float

    def capacitance(self, w_um, l_um):
        return self.area * w_um * l_um + 2 * self.edge * (w_um + l_um)


def corner_parameters(path, section):
    """Return the .param values of one .LIB section, where the kit writes some as products (0.9*1.5E-15)."""
    names = {}
    inside = False
    for line in spice.logical_lines(Path(path).read_text()):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".lib" and len(tokens) == 2:
            inside = tokens[1].lower() == section.lower()
        elif keyword == ".endl" and inside:
            return names
        elif inside and keyword == ".param":
            for key, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", line[len(tokens[0]):]):
                names[key.lower()] = spice.evaluate(value, names)
    raise spice.SpiceError(f"{path}: section {section} not found")


def model_card(path, model):
    """Return the parameters of a .model card as written, in lower case."""
    for line in spice.logical_lines(Path(path).read_text()):
        tokens = line.split()
        if tokens[0].lower() == ".model" and len(tokens) > 2 and tokens[1].lower() == model.lower():
            body = " ".join(tokens[3:]).replace("(", " ").replace(")", " ")
            return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", body)}
    raise spice.SpiceError(f"{path}: model {model} not found")


def kit_model(corner="tt"):
    """Read the MIM area and perimeter terms at one corner from cornerCAP.lib and capacitors_mod.lib."""
    if corner not in SECTIONS:
        raise kit.KitError(f"no capacitor corner {corner}; the kit has {', '.join(SECTIONS)}")
    try:
        models = spice.models_dir()
        names = corner_parameters(models / "cornerCAP.lib", SECTIONS[corner])
        card = model_card(models / "capacitors_mod.lib", MODEL)
        missing = [key for key in ("cj", "cjsw") if key not in card]
        if missing:
            raise spice.SpiceError(f"capacitors_mod.lib: {' and '.join(missing)} missing from model {MODEL}")
        area = spice.evaluate(card["cj"], names)
        edge = spice.evaluate(card["cjsw"], names)
    except OSError as error:
        raise kit.KitError(f"{error.filename}: {error.strerror}") from None
    except spice.SpiceError as error:
        raise kit.KitError(str(error)) from None
    if not (area > 0 and edge > 0):
        raise kit.KitError(f"model {MODEL} has no positive area and perimeter terms (cj {area}, cjsw {edge})")
    # F per um2 and F per um, because the kit's subcircuit passes w and l in um
    return Model(area=area * 1e15, edge=edge * 1e15)


@dataclass
class Rules:
    grid: int
    mim_width: int
    mim_space: int
    plate_enclosure: int
    via_enclosure: int
    mim_min_area: float
    mim_max_area: float
    via: int
    via_space: int
    top_via_enclosure: int
    top_width: int
    max_c: float

    @classmethod
    def from_tech(cls, tech):
        try:
            max_c = kit.parse_si(str(tech.rules["cmim_maxC"])) * 1e15
        except (KeyError, ValueError):
            raise kit.KitError("rule cmim_maxC missing from the kit's technology file or not a capacitance") from None
        return cls(
            grid=to_nm(tech.rule("grid")),
            mim_width=to_nm(tech.rule("Mim_a")),
            mim_space=to_nm(tech.rule("Mim_b")),
            plate_enclosure=to_nm(tech.rule("Mim_c")),
            via_enclosure=to_nm(tech.rule("Mim_d")),
            mim_min_area=tech.rule("Mim_f"),
            mim_max_area=tech.rule("Mim_g"),
            via=to_nm(tech.rule("TV1_a")),
            via_space=max(VIA_SPACE_NM, to_nm(tech.rule("TV1_b"))),
            top_via_enclosure=to_nm(tech.rule("TV1_d")),
            top_width=to_nm(tech.rule("TM1_a")),
            max_c=max_c,
        )


def least_side_nm(rules):
    """Smallest square that meets MIM.a, MIM.f and holds one via inside MIM.d; return it and the rule."""
    side = snap_up(max(rules.mim_width, rules.via + 2 * rules.via_enclosure), rules.grid)
    rule = "MIM.a"
    while (side / 1000) ** 2 < rules.mim_min_area - 1e-9:
        side += rules.grid
        rule = "MIM.f"
    return side, rule


def most_side_nm(rules):
    """Largest square within MIM.g."""
    return snap_down(int(math.floor(math.sqrt(rules.mim_max_area) * 1000 + 1e-6)), rules.grid)


def solve_side_nm(unit_ff, model, rules):
    """Side of the square whose model value is nearest unit_ff, on the grid."""
    area, edge = model.area, model.edge
    side_um = (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * unit_ff)) / (2 * area)
    return int(round(side_um * 1000 / rules.grid)) * rules.grid


def check_value(requested, reached, tolerance=TOLERANCE):
    """Refuse a column whose model value is not within the tolerance of the request."""
    off = (reached - requested) / requested
    if abs(off) > tolerance:
        raise ParamError(
            "--c", f"the nearest column on the grid gives {reached:.4g} fF, {off:+.2%} off {requested:.4g} fF"
        )
    return off


@dataclass(frozen=True)
class Column:
    requested: float
    count: int
    side_nm: int
    unit: float
    value: float
    off: float
    binding: str | None


def plan(requested, unit, model, rules):
    """Choose the unit count and the square side; return the column."""
    least, least_rule = least_side_nm(rules)
    most = most_side_nm(rules)
    smallest = model.capacitance(least / 1000, least / 1000)
    if requested < smallest * (1 - 1e-9):
        raise ParamError(
            "--c", f"{requested:.4g} fF is below one unit of the least square, {smallest:.4g} fF "
            f"({least / 1000:g} um, {least_rule})"
        )
    if requested > rules.max_c * (1 + 1e-9):
        raise ParamError("--c", f"{requested:.4g} fF is over the kit's cmim_maxC, {rules.max_c:g} fF")

    # count the units
    if unit is None:
        unit = model.capacitance(DEFAULT_UNIT_SIDE_UM, DEFAULT_UNIT_SIDE_UM)
    else:
        if unit < smallest * (1 - 1e-9):
            raise ParamError("--unit", f"{unit:.4g} fF is below the least square, {smallest:.4g} fF ({least_rule})")
        if unit > rules.max_c * (1 + 1e-9):
            raise ParamError("--unit", f"{unit:.4g} fF is over the kit's cmim_maxC, {rules.max_c:g} fF")
    count = max(1, int(math.floor(requested / unit + 0.5)))
    if requested / count < smallest * (1 - 1e-9):
        # Round down where rounding to the nearest count leaves each unit below the least square.
        count = max(1, int(math.floor(requested / smallest * (1 + 1e-9))))
    per_unit = requested / count

    # solve the square
    side = max(solve_side_nm(per_unit, model, rules), least)
    if side > most:
        raise ParamError("--unit", f"a unit of {per_unit:.4g} fF needs a {side / 1000:g} um square, over MIM.g")
    reached_unit = model.capacitance(side / 1000, side / 1000)
    reached = count * reached_unit
    off = check_value(requested, reached)
    return Column(requested, count, side, reached_unit, reached, off, least_rule if side == least else None)


def value_name(value):
    return f"{value:g}".replace(".", "p") + "f"


def default_path(requested, unit=None):
    name = f"capcol_{value_name(requested)}"
    if unit is not None:
        name += f"_u{value_name(unit)}"
    return DEFAULT_FOLDER / f"{name}.gds"


def via_starts(side, rules):
    """Start of each via across one unit, centred on the grid as the kit's PCell places them."""
    pitch = rules.via + rules.via_space
    count = (side - 2 * rules.via_enclosure + rules.via_space) // pitch
    span = count * rules.via + (count - 1) * rules.via_space
    start = snap_down((side - span) // 2, rules.grid)
    return [start + index * pitch for index in range(count)]


def top_plate_span(starts, rules):
    """TopMetal1 across a unit: the vias with TV1.d round them, widened to TM1.a where that is more."""
    low = starts[0] - rules.top_via_enclosure
    high = starts[-1] + rules.via + rules.top_via_enclosure
    if high - low < rules.top_width:
        grow = snap_up((rules.top_width - (high - low) + 1) // 2, rules.grid)
        low -= grow
        high += grow
    return low, high


def draw_column(column, tech, cell_name):
    """Draw the units one above the other on one Metal5 bottom plate under one TopMetal1 top plate."""
    rules = Rules.from_tech(tech)
    drawing = Drawing(tech, cell_name)
    side = column.side_nm
    pitch = side + rules.mim_space
    starts = via_starts(side, rules)

    # draw the MIM units and their vias
    for index in range(column.count):
        bottom = index * pitch
        drawing.box("MIM.drawing", 0, bottom, side, bottom + side)
        for y in starts:
            for x in starts:
                drawing.box("Vmim.drawing", x, bottom + y, x + rules.via, bottom + y + rules.via)

    # draw the plates
    top = (column.count - 1) * pitch + side
    enclosure = rules.plate_enclosure
    drawing.box("Metal5.drawing", -enclosure, -enclosure, side + enclosure, top + enclosure)
    low, high = top_plate_span(starts, rules)
    drawing.box("TopMetal1.drawing", low, low, high, top - side + high)

    # label the plates, the bottom one on its margin below the first unit
    drawing.pin("PLUS", "TopMetal1", low, low, high, top - side + high)
    drawing.pin("MINUS", "Metal5", -enclosure, -enclosure, side + enclosure, 0)
    return drawing.layout


def netlist(column, cell_name):
    """Return the subcircuit: one cap_cmim instance per unit, top plate first."""
    size = f"{column.side_nm / 1000:g}e-6"
    lines = [
        f"* {cell_name}: {column.count} {DEVICE} unit(s) of {column.side_nm / 1000:g} um square, "
        f"{column.value:.4g} fF at tt for {column.requested:.4g} fF",
        "* written by crumb prim capcol",
        f".subckt {cell_name} PLUS MINUS",
    ]
    lines += [f"XC{index} PLUS MINUS {DEVICE} w={size} l={size} m=1" for index in range(column.count)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def drawn_units(path, tech):
    """Width and length in um of every MIM unit of a drawn column, from the bottom up."""
    layout, cell = inspect.read_layout(path)
    mim = inspect.region(layout, cell, tech, "MIM.drawing").merged()
    if mim.is_empty():
        raise inspect.LayoutError(f"{path}: no MIM shape")
    units = []
    for polygon in mim.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise inspect.LayoutError(f"{path}: MIM shape at {box.to_dtype(layout.dbu)} is not a rectangle")
        units.append((box.bottom, box.width() * layout.dbu, box.height() * layout.dbu))
    return [(w, l) for _, w, l in sorted(units)]


def hand_value(units, model):
    """Model value of drawn units in fF, area and perimeter terms."""
    return sum(model.capacitance(w, l) for w, l in units)
