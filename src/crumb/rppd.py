"""rppd model figures"""

import re
from dataclasses import dataclass
from pathlib import Path

from crumb import spice

CORNERS = "cornerRES.lib"
MODELS = "resistors_mod.lib"
SUBCKT = "rppd"
MODEL = "res_rppd"
PROCESSES = ("typ", "bcs", "wcs")
# r3_cmc takes its temperature coefficients about the simulator's default tnom
NOMINAL_C = 27.0

PARAM = re.compile(r"(\w+)\s*=\s*([^\s=;]+)")
OFFSET = re.compile(r"^w\+(\S+)$", re.IGNORECASE)


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Rppd:
    """Sheet resistance in ohm/sq, width offset in um and head resistance in ohm um.

    tc1 and tc2 are the body's temperature coefficients (1/K, 1/K2) and head_tc the heads', about NOMINAL_C.
    """

    sheet: float
    width_offset: float
    head: float
    process: str = "typ"
    tc1: float = 0.0
    tc2: float = 0.0
    head_tc: float = 0.0

    def resistance(self, w, l):
        """Resistance in ohm of one unbent rppd, w and l in um."""
        return self.sheet * l / (w + self.width_offset) + 2 * self.head / w

    def drift(self, w, l, temp):
        """Relative change of the resistance from NOMINAL_C to temp (C), by the model card's coefficients."""
        rise = temp - NOMINAL_C
        body = self.sheet * l / (w + self.width_offset)
        heads = 2 * self.head / w
        moved = body * (1 + self.tc1 * rise + self.tc2 * rise**2) + heads * (1 + self.head_tc * rise)
        return moved / (body + heads) - 1

    def length(self, r, w):
        """Body length in um that gives r ohm at width w um; zero or less when the heads alone exceed r."""
        return (r - 2 * self.head / w) * (w + self.width_offset) / self.sheet


def subckt_params(text):
    """The .param values of the kit's rppd subcircuit, as written."""
    params = {}
    inside = False
    for line in spice.logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == SUBCKT
            continue
        if not inside:
            continue
        if keyword == ".ends":
            return params
        if keyword == ".param":
            for key, value in PARAM.findall(line.split(";")[0][len(tokens[0]):]):
                params[key.lower()] = value
    raise ModelError(f"{MODELS}: subcircuit {SUBCKT} not found")


def number(text, what):
    try:
        return spice.parse_value(text)
    except spice.SpiceError:
        raise ModelError(f"{MODELS}: {what} is {text!r}, not a number") from None


def read(process="typ", folder=None):
    """Read the rppd figures of the kit's ngspice model at a resistor corner (typ, bcs or wcs)."""
    if process not in PROCESSES:
        raise ModelError(f"resistor corner {process!r} is not one of {', '.join(PROCESSES)}")
    try:
        folder = Path(folder) if folder else spice.models_dir()
        sheet = spice.library_section(folder / CORNERS, f"res_{process}").get("rsh_rppd")
        text = (folder / MODELS).read_text()
        card = spice.model_parameters(folder / MODELS, MODEL, {}, ["xw", "tc1", "tc2", "tc1rc"])
    except (OSError, spice.SpiceError) as error:
        raise ModelError(str(error)) from None
    if sheet is None:
        raise ModelError(f"{CORNERS}: rsh_rppd missing from section res_{process}")

    # The subcircuit widens w by its weff offset and the model card adds xw (um) again,
    # so both go into the width that the simulator divides by.
    params = subckt_params(text)
    weff = params.get("weff", "")
    match = OFFSET.match(weff)
    if not match:
        raise ModelError(f"{MODELS}: weff of {SUBCKT} is {weff!r}, not w plus an offset")
    offset = number(match.group(1), "the weff offset") * 1e6 + card["xw"]
    if not params.get("rz", "").lower().startswith("rzspec/w"):
        raise ModelError(f"{MODELS}: rz of {SUBCKT} is {params.get('rz')!r}, not rzspec/w")
    if "rzspec" not in params:
        raise ModelError(f"{MODELS}: rzspec missing from {SUBCKT}")
    if number(params.get("postsim", "0"), "postsim") != 0:
        raise ModelError(f"{MODELS}: postsim of {SUBCKT} is set, which changes the head resistance")
    head = number(params["rzspec"], "rzspec") * 1e6
    if sheet <= 0 or head < 0 or offset < 0:
        raise ModelError(f"rppd figures out of range: sheet {sheet}, head {head}, width offset {offset}")
    return Rppd(
        sheet=sheet, width_offset=offset, head=head, process=process,
        tc1=card["tc1"], tc2=card["tc2"], head_tc=card["tc1rc"],
    )
