"""Interdigitated pair generator"""

from dataclasses import dataclass
from pathlib import Path

from crumb.layout import matched
from crumb.layout.matched import DOWN, UP, Cell, Device
from crumb.layout.stack import ParamError

DEVICES = {
    "A": Device(drain="DA", gate="GA", gate_side=UP, drain_side=UP),
    "B": Device(drain="DB", gate="GB", gate_side=DOWN, drain_side=DOWN),
}
PATTERN = "ABBA"
DEFAULT_FOLDER = Path("build/pair")


@dataclass(frozen=True)
class PairParams:
    kind: str
    w: float
    fingers: int
    l: float = 0.13
    common_centroid: bool = False
    tap: bool = True


def check_params(params, tech):
    """Refuse a pair that the kit cannot draw or that cannot share its centroid; return the cell."""
    size = matched.check_size(params.kind, params.w, params.l, tech)
    if params.fingers < 4 or params.fingers % 4:
        raise ParamError(
            "--fingers",
            f"must be a multiple of 4 from 4 up, got {params.fingers} (each side fills an even number of two-finger slots)",
        )
    matched.check_fingers(params.fingers, params.kind, tech)
    if not params.tap and params.kind == matched.PMOS:
        raise ParamError("--no-tap", "a PMOS cell needs its own ntap, because a ring's NWell would not tie the cell's")
    return Cell(size=size, rows=rows(params), devices=DEVICES, tap=params.tap)


def rows(params):
    """Slots of each row: ABBA repeated on one row, or ABBA over BAAB on two."""
    slots = params.fingers // 2
    if not params.common_centroid:
        return (tuple(PATTERN[index % 4] for index in range(2 * slots)),)
    first = tuple(PATTERN[index % 4] for index in range(slots))
    second = tuple("B" if key == "A" else "A" for key in first)
    return (first, second)


def ports(cell):
    return ["DA", "DB", "GA", "GB", matched.SOURCE, cell.bulk]


def netlist(params, cell, cell_name):
    layout = "ABBA over BAAB on two rows" if params.common_centroid else "ABBA on one row"
    tie = "the bulk" if cell.tap else "S"
    title = (
        f"interdigitated {matched.MODELS[params.kind]} pair, {params.fingers} fingers a side of "
        f"w={params.w:g}u l={params.l:g}u, {layout}, dummies tied to {tie}"
    )
    return matched.netlist(cell, cell_name, ports(cell), title, "crumb prim pair")


def default_name(params):
    name = f"pair_{params.kind}_w{matched.format_um(params.w)}_f{params.fingers}"
    if abs(params.l - 0.13) > 1e-9:
        name += f"_l{matched.format_um(params.l)}"
    if params.common_centroid:
        name += "_cc"
    if not params.tap:
        name += "_notap"
    return name
