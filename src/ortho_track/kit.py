import json
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KITS = {
    "ihp-sg13g2": {
        "layers": "libs.tech/klayout/tech/sg13g2.lyp",
        "rules": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
        "klayout": "libs.tech/klayout",
        "technology": "sg13g2",
        "library": "SG13_dev",
    },
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


class KitError(ValueError):
    pass


MICRON = {"": 1.0, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
SI = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}


def _number(value, scales):
    # the rule file mixes plain numbers and strings such as "0.45u"
    if isinstance(value, (int, float)):
        return float(value)
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([a-zA-Z]?)\s*", str(value))
    if not match or match.group(2) not in scales:
        raise KitError(f"cannot read the value {value!r}")
    return float(match.group(1)) * scales[match.group(2)]


def _micron(value):
    return _number(value, MICRON)


def _si(value):
    return _number(value, SI)


class Kit:
    def __init__(self, name, root):
        self.name = name
        self.root = Path(root)
        paths = KITS[name]
        self.technology = paths["technology"]
        self.library = paths["library"]
        self.klayout_path = self.root / paths["klayout"]
        self.layers = self._read_layers(self.root / paths["layers"])
        self.rules = self._read_rules(self.root / paths["rules"])
        self.grid = self.rule("grid")

    @staticmethod
    def _read_layers(path):
        if not path.is_file():
            raise KitError(f"layer table {path} is missing")
        try:
            root = ElementTree.parse(path).getroot()
        except ElementTree.ParseError as error:
            raise KitError(f"layer table {path} cannot be read: {error}") from error
        layers = {}
        for entry in root.iter("properties"):
            name = entry.findtext("name")
            source = entry.findtext("source")
            if not name or not source:
                continue
            match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
            if match:
                layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
        if "Activ.drawing" not in layers or "Metal1.drawing" not in layers:
            raise KitError(f"layer table {path} lacks the base layers")
        return layers

    @staticmethod
    def _read_rules(path):
        if not path.is_file():
            raise KitError(f"rule table {path} is missing")
        try:
            rules = json.loads(path.read_text())["techParams"]
        except (ValueError, KeyError, TypeError) as error:
            raise KitError(f"rule table {path} cannot be read: {error}") from error
        return rules

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"kit {self.name} has no layer {key}")
        return self.layers[key]

    def rule(self, key):
        if key not in self.rules:
            raise KitError(f"kit {self.name} has no rule {key}")
        return _micron(self.rules[key])

    def value(self, key):
        """A model figure of the rule table in SI units, such as cmim_caspec in F/m2."""
        if key not in self.rules:
            raise KitError(f"kit {self.name} has no figure {key}")
        return _si(self.rules[key])

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def on_grid(self, value):
        return abs(value / self.grid - round(value / self.grid)) < 1e-6


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def load_kit(name="ihp-sg13g2", root=None):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; this library draws only for {', '.join(KITS)}")
    base = Path(root) if root else pdk_root()
    kit_root = base / name
    if not kit_root.is_dir():
        raise KitError(f"kit {name} is not installed under {base}")
    return Kit(name, kit_root)
