"""SG13G2 layers and rules"""

import json
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def kit_root(kit=KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found under {pdk_root}")
    return root


@dataclass(frozen=True)
class Tech:
    root: Path
    rules: dict
    layers: dict

    def rule(self, name):
        """Return a design rule in um, or a kit string such as '0.15u' converted to um."""
        try:
            value = self.rules[name]
        except KeyError:
            raise KitError(f"rule {name} missing from the kit's technology file") from None
        if isinstance(value, str):
            return parse_si(value) * 1e6
        return float(value)

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"layer {name} missing from the kit's layer properties") from None


SI_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def parse_si(text):
    text = text.strip()
    if text and text[-1] in SI_SUFFIX:
        return float(text[:-1]) * SI_SUFFIX[text[-1]]
    return float(text)


def read_layers(lyp_path):
    layers = {}
    root = ElementTree.parse(lyp_path).getroot()
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].strip().split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    return layers


@lru_cache(maxsize=None)
def load(kit=KIT):
    root = kit_root(kit)
    klayout_dir = root / "libs.tech" / "klayout"
    rules_path = klayout_dir / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    lyp_path = klayout_dir / "tech" / "sg13g2.lyp"
    for path in (rules_path, lyp_path):
        if not path.is_file():
            raise KitError(f"{path} missing from the kit")
    with open(rules_path) as handle:
        rules = json.load(handle)["techParams"]
    return Tech(root=root, rules=rules, layers=read_layers(lyp_path))
