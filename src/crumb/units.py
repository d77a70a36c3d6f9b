"""Option values with units"""

import math
import re
from dataclasses import dataclass

from crumb.layout.stack import ParamError

VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?([a-z]*)$", re.IGNORECASE)
PREFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


@dataclass(frozen=True)
class Quantity:
    """A kind of value: the unit it is returned in, what a bare number means, and the prefixes taken."""

    name: str
    word: str
    result: float
    plain: float
    prefixes: tuple
    examples: str


LENGTH = Quantity("length", "m", 1e-6, 1.0, ("p", "n", "u", "m"), "um, such as 0.13, or with a suffix, such as 130n or 5u")
CAPACITANCE = Quantity("capacitance", "f", 1e-15, 1e15, ("a", "f", "p", "n", "u", "m"), "400f or 1.2p")
RESISTANCE = Quantity("resistance", "ohm", 1.0, 1.0, ("k", "meg"), "500, 2k, 2.5k or 0.2meg")


def parse(text, option, quantity):
    """Read a value such as 5u, 400f or 2.5k and return it in the quantity's unit (um, fF or ohm)."""
    text = str(text).strip()
    match = VALUE.match(text)
    prefix = match and (match.group(2) or "").lower()
    word = match and match.group(3).lower()
    if not match or (prefix and prefix not in quantity.prefixes) or word not in ("", quantity.word):
        # SPICE reads m as milli, so a megohm written 1M would be a thousandth of an ohm
        hint = "; write meg for megohm" if quantity is RESISTANCE and prefix == "m" else ""
        raise ParamError(option, f"not a {quantity.name}: {text!r} (write it in {quantity.examples}{hint})")
    scale = PREFIX[prefix] / quantity.result if prefix else quantity.plain
    value = float(match.group(1)) * scale
    if not math.isfinite(value):
        raise ParamError(option, f"not a {quantity.name}: {text!r} is too large to read")
    if value <= 0:
        raise ParamError(option, f"must be above zero, got {text}")
    return value


def length(text, option):
    return parse(text, option, LENGTH)


def capacitance(text, option):
    return parse(text, option, CAPACITANCE)


def resistance(text, option):
    return parse(text, option, RESISTANCE)
