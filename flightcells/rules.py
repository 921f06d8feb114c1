"""Loads rules/sg13g2.toml and checks it before any layout is drawn.

Kit values are compared with the kit's own copy of the layout rules document,
the DRC deck's rule values under $PDK_ROOT. A minimum may be raised but never
lowered, and a maximum may be lowered but never raised.
"""

import json
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules" / "sg13g2.toml"
KIT = "ihp-sg13g2"
KIT_DRC = "libs.tech/klayout/tech/drc"
KIT_VALUES = KIT_DRC + "/rule_decks/sg13g2_tech_default.json"
KIT_TABLES = (KIT_DRC + "/docs/main_rules.md", KIT_DRC + "/docs/extra_rules.md")

SECTIONS = ("grid", "layers", "kit", "hardening", "template")
KNOWN_LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "TEXT": (63, 0),
    "prBoundary": (189, 4),
}
# kit rules that the generator reads by name
KIT_RULES = (
    "Act.a", "Act.b", "Act.c",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "M1.a", "M1.b", "M1.c1",
    "NW.a", "NW.e", "NW.f",
    "pSD.a", "pSD.c1", "pSD.i",
)
HARDENING = ("ring.width", "ring.gap", "node.spacing")
TEMPLATE = (
    "site_width", "height", "rail_width", "metal1_pitch", "metal2_pitch",
    "metal2_offset", "ring_contact_pitch", "inner_contact_pitch", "nmos_width", "pmos_width",
    "island_width", "island_height", "island_flat_width", "island_flat_height",
)
KINDS = ("min", "area", "max")


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rules:
    grid: float
    layers: dict
    kit: dict
    kinds: dict
    hardening: dict
    template: dict

    def __getitem__(self, name):
        if name in self.kit:
            return self.kit[name]
        if name in self.hardening:
            return self.hardening[name]
        if name in self.template:
            return self.template[name]
        raise KeyError(f"no rule named {name!r} in the rule table")

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise RuleError(f"unknown layer {name!r}") from None


def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value) or value < 0:
        raise RuleError(f"{where}: {value!r} is not a length")
    return float(value)


def _read_text(path, what):
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RuleError(f"can't read {what} {path}: {error}") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise RuleError(f"{what} {path} is not UTF-8 text ({error.reason} at byte {error.start})") from None


def kit_values(pdk_root=None):
    """The kit's rule values, keyed by the rule names of the document.

    The deck's value file has most rules; the rule tables that the kit ships
    with its deck add the few that the deck does not run (LU.d1, for one).
    """
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's rule values can't be read")
    path = Path(root) / KIT / KIT_VALUES
    try:
        raw = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuleError(f"can't read the kit's rule values from {path}: {error}") from None
    if not isinstance(raw, dict):
        raise RuleError(f"can't read the kit's rule values from {path}: drc_rules is not a table")
    values = {key.replace("_", ".", 1): value for key, value in raw.items() if "_" in key}

    for name in KIT_TABLES:
        path = Path(root) / KIT / name
        lines = _read_text(path, "the kit's rule table").splitlines()
        found = 0
        for line in lines:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) < 3:
                continue
            try:
                value = float(cells[2].split()[0])
            except (ValueError, IndexError):
                continue
            values.setdefault(cells[0], value)
            found += 1
        if not found:
            raise RuleError(f"the kit's rule table {path} holds no rule with a value")
    return values


def parse(text, reference):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"rule table is not TOML: {error}") from None

    for section in SECTIONS:
        if section not in data:
            raise RuleError(f"rule table has no [{section}] section")
        if not isinstance(data[section], dict):
            raise RuleError(f"[{section}] is not a table")
    extra = set(data) - set(SECTIONS)
    if extra:
        raise RuleError(f"rule table has unknown sections {sorted(extra)}")

    if "manufacturing" not in data["grid"]:
        raise RuleError("rule table has no grid.manufacturing")
    grid = _number("grid.manufacturing", data["grid"]["manufacturing"])
    if grid <= 0:
        raise RuleError("grid.manufacturing must be positive")

    layers = {}
    for name, pair in data["layers"].items():
        if name not in KNOWN_LAYERS:
            raise RuleError(f"unknown layer {name!r}")
        if not isinstance(pair, list) or list(pair) != list(KNOWN_LAYERS[name]):
            raise RuleError(f"layer {name} is {pair}, the kit has {list(KNOWN_LAYERS[name])}")
        layers[name] = tuple(pair)
    missing = set(KNOWN_LAYERS) - set(layers)
    if missing:
        raise RuleError(f"rule table has no layer {sorted(missing)[0]!r}")

    kit, kinds = {}, {}
    for name, entry in data["kit"].items():
        if not isinstance(entry, dict) or len(entry) != 1 or next(iter(entry)) not in KINDS:
            raise RuleError(f"kit rule {name}: write one of {KINDS}, as {{ min = 0.15 }}")
        kind, value = next(iter(entry.items()))
        value = _number(f"kit rule {name}", value)
        if name not in reference:
            raise RuleError(f"kit rule {name} is not in the layout rules document")
        document = reference[name]
        if isinstance(document, bool) or not isinstance(document, (int, float)) or not math.isfinite(document):
            raise RuleError(f"kit rule {name} has no value in the layout rules document ({document!r})")
        document = float(document)
        if kind in ("min", "area") and value < document - 1e-9:
            raise RuleError(f"kit rule {name} = {value} is below the document's minimum {document}")
        if kind == "max" and value > document + 1e-9:
            raise RuleError(f"kit rule {name} = {value} is above the document's maximum {document}")
        kit[name], kinds[name] = value, kind
    for name in KIT_RULES:
        if name not in kit:
            raise RuleError(f"rule table has no kit rule {name!r}")

    hardening = {}
    for name in HARDENING:
        if name not in data["hardening"]:
            raise RuleError(f"rule table has no hardening rule {name!r}")
        hardening[name] = _number(f"hardening rule {name}", data["hardening"][name])
    extra = set(data["hardening"]) - set(HARDENING)
    if extra:
        raise RuleError(f"unknown hardening rules {sorted(extra)}")

    template = {}
    for name in TEMPLATE:
        if name not in data["template"]:
            raise RuleError(f"rule table has no template value {name!r}")
        template[name] = _number(f"template.{name}", data["template"][name])
    extra = set(data["template"]) - set(TEMPLATE)
    if extra:
        raise RuleError(f"unknown template values {sorted(extra)}")

    for where, value in list(kit.items()) + list(hardening.items()) + list(template.items()):
        if kinds.get(where) == "area":
            continue
        steps = value / grid
        if abs(steps - round(steps)) > 1e-6:
            raise RuleError(f"{where} = {value} is off the {grid} um grid")

    return Rules(grid, layers, kit, kinds, hardening, template)


def load(path=TABLE, pdk_root=None):
    text = _read_text(Path(path), "the rule table")
    return parse(text, kit_values(pdk_root))
