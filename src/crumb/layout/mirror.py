"""Current mirror generator"""

import math
from dataclasses import dataclass
from pathlib import Path

from crumb.layout import matched
from crumb.layout.matched import DOWN, UP, Cell, Device
from crumb.layout.stack import ParamError

REFERENCE = "REF"
OUTPUT = "OUT"
DEVICES = {
    REFERENCE: Device(drain=REFERENCE, gate=REFERENCE, gate_side=UP, drain_side=UP),
    OUTPUT: Device(drain=OUTPUT, gate=REFERENCE, gate_side=UP, drain_side=DOWN),
}
DEFAULT_FOLDER = Path("build/mirror")


@dataclass(frozen=True)
class MirrorParams:
    kind: str
    ratio: int
    w: float
    fingers: int = 2
    l: float = 0.13
    tap: bool = True


def check_params(params, tech):
    """Refuse a mirror that the kit cannot draw or whose halves cannot share a centroid; return the cell."""
    size = matched.check_size(params.kind, params.w, params.l, tech)
    if params.fingers < 2 or params.fingers % 2:
        raise ParamError("--fingers", f"must be even and at least 2, got {params.fingers} (two fingers share each drain)")
    matched.check_fingers(params.fingers, params.kind, tech)
    if params.ratio < 0:
        raise ParamError("--ratio", f"must be 0 (reference only) or more, got {params.ratio}")
    most = matched.kit_count(tech, f"{params.kind}_maxNG")
    if params.ratio * params.fingers > most:
        raise ParamError(
            "--ratio",
            f"1:{params.ratio} of {params.fingers}-finger units needs {params.ratio * params.fingers} output fingers, "
            f"more than the kit's {params.kind}_maxNG {most}",
        )
    reference = params.fingers // 2
    if reference % 2 and params.ratio % 2:
        raise ParamError(
            "--fingers",
            f"a 1:{params.ratio} mirror of {params.fingers}-finger units cannot share a centroid on one row; "
            "use a multiple of 4 fingers",
        )
    if not params.tap and params.kind == matched.PMOS:
        raise ParamError("--no-tap", "a PMOS cell needs its own ntap, because a ring's NWell would not tie the cell's")
    slots = arrangement(params.ratio, params.fingers)
    devices = {key: DEVICES[key] for key in set(slots)}
    return Cell(size=size, rows=(slots,), devices=devices, tap=params.tap)


def arrangement(ratio, fingers):
    """Reference slots spread evenly and symmetrically among the output slots."""
    reference = fingers // 2
    total = reference * (ratio + 1)
    slots = [OUTPUT] * total
    for index in range(reference // 2):
        position = math.floor((index + 0.5) * total / reference)
        slots[position] = slots[total - 1 - position] = REFERENCE
    if reference % 2:
        slots[total // 2] = REFERENCE
    return tuple(slots)


def ports(cell):
    names = [REFERENCE] + ([OUTPUT] if OUTPUT in cell.devices else [])
    return names + [matched.SOURCE, cell.bulk]


def netlist(params, cell, cell_name):
    tie = "the bulk" if cell.tap else "S"
    kind = f"1:{params.ratio}" if params.ratio else "reference half only"
    title = (
        f"{matched.MODELS[params.kind]} current mirror {kind}, units of {params.fingers} fingers of "
        f"w={params.w:g}u l={params.l:g}u, dummies tied to {tie}"
    )
    return matched.netlist(cell, cell_name, ports(cell), title, "crumb prim mirror")


def default_name(params):
    ratio = f"1x{params.ratio}" if params.ratio else "ref"
    name = f"mirror_{params.kind}_{ratio}_w{matched.format_um(params.w)}_f{params.fingers}"
    if abs(params.l - 0.13) > 1e-9:
        name += f"_l{matched.format_um(params.l)}"
    if not params.tap:
        name += "_notap"
    return name
