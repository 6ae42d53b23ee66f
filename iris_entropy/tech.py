"""Access to the IHP SG13G2 kit: paths, layer numbers and rule values.

Layer numbers come from the kit's ``sg13g2.lyp``; rule values from the kit's
``sg13g2_tech_mod.json``.  Nothing here retypes a kit table.
"""
from __future__ import annotations

import functools
import json
import os
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from .errors import KitError, ParamRangeError

KIT_NAME = "ihp-sg13g2"
DBU_UM = 0.001  # database unit of the kit's layouts, in micrometres


def kit_root() -> Path:
    """``$PDK_ROOT/ihp-sg13g2``.  Never built from ``$PDK`` (another kit)."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: point it at the folder holding ihp-sg13g2")
    root = Path(pdk_root) / KIT_NAME
    if not root.is_dir():
        raise KitError(f"kit not found: {root} (is ihp-sg13g2 installed under PDK_ROOT?)")
    return root


def kit_file(*parts: str) -> Path:
    """A file inside the kit; a clear KitError if it is missing."""
    path = kit_root().joinpath(*parts)
    if not path.exists():
        raise KitError(f"kit file missing: {path}")
    return path


def klayout_tech_dir() -> Path:
    return kit_file("libs.tech", "klayout")


@functools.lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    """Layer-purpose name (e.g. ``'Metal1.pin'``) -> (layer, datatype), from sg13g2.lyp."""
    lyp = kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp")
    table: dict[str, tuple[int, int]] = {}
    for props in ET.parse(lyp).getroot().iter("properties"):
        name = props.findtext("name")
        source = props.findtext("source")
        if not name or not source:
            continue
        m = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if m:
            table[name.strip()] = (int(m.group(1)), int(m.group(2)))
    if "Metal1.drawing" not in table:
        raise KitError(f"no Metal1.drawing in {lyp}: not the layer file expected")
    return table


def layer(name: str) -> tuple[int, int]:
    """(layer, datatype) of ``'Activ'`` (drawing implied) or ``'Metal1.pin'``."""
    key = name if "." in name else f"{name}.drawing"
    table = layers()
    if key not in table:
        raise KeyError(f"unknown kit layer {name!r} (not in sg13g2.lyp)")
    return table[key]


@functools.lru_cache(maxsize=None)
def device_models() -> frozenset[str]:
    """Every device name the kit's LVS deck extracts (its ``extract_devices(... 'NAME'``),
    lower case: the models a CDL of this kit may use."""
    deck = kit_file("libs.tech", "klayout", "tech", "lvs", "rule_decks")
    names = set()
    for f in sorted(deck.glob("*.lvs")):
        names |= set(re.findall(r"extract_devices\(\w+(?:\.new)?\(\s*'([^']+)'", f.read_text()))
    if not names:
        raise KitError(f"no extract_devices in the kit LVS deck {deck}")
    return frozenset(n.lower() for n in names)


@functools.lru_cache(maxsize=None)
def tech_json() -> dict:
    path = kit_file("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")
    return json.loads(path.read_text())


def rule(name: str) -> float:
    """A design rule value in micrometres (or the kit's unit), e.g. ``rule('M1_b')``."""
    rules = tech_json()["drc_rules"]
    if name not in rules:
        raise KeyError(f"unknown kit rule {name!r} (not in sg13g2_tech_mod.json drc_rules)")
    return rules[name]


def tech_param(name: str):
    """A value from the kit JSON's techParams (device ranges, defaults)."""
    params = tech_json()["techParams"]
    if name not in params:
        raise KeyError(f"unknown kit parameter {name!r} (not in sg13g2_tech_mod.json techParams)")
    return params[name]


def grid_um() -> float:
    return rule("grid")


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def parse_si(text) -> float:
    """'0.50u' -> 5e-7; plain numbers pass through."""
    if isinstance(text, (int, float)):
        return float(text)
    m = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([fpnumk]?)\s*", str(text))
    if not m:
        raise KitError(f"cannot read kit value {text!r} as a number")
    return float(m.group(1)) * _SI[m.group(2)]


def pcell_param(key: str) -> float:
    """A numeric PCell value from the kit JSON (``'rppd_minW'`` -> 5e-7 metres)."""
    pcells = tech_json()["pcells"]
    if key not in pcells:
        raise KeyError(f"unknown kit PCell parameter {key!r} (not in sg13g2_tech_mod.json pcells)")
    return parse_si(pcells[key])


def check_range(device: str, param: str, value: float, lo_key: str, hi_key: str, scale: float = 1.0) -> None:
    """Raise one ParamRangeError (a ValueError) naming ``device.param`` and the kit's allowed range.

    ``scale`` converts the kit value (metres for lengths) into the unit of ``value``
    (1e6 for micrometres).
    """
    lo = pcell_param(lo_key) * scale
    hi = pcell_param(hi_key) * scale
    eps = 1e-9 * max(1.0, abs(hi))
    if not (lo - eps <= value <= hi + eps):
        raise ParamRangeError(
            f"{device}: {param}={value:g} is outside the kit range [{lo:g}, {hi:g}] "
            f"(sg13g2_tech_mod.json {lo_key}/{hi_key})"
        )
