"""The process kit: paths under $PDK_ROOT and rule values read from the kit's own files.

Every layout number of the project starts here or in template.py; nothing is retyped.
"""
from __future__ import annotations

import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"

TECH_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
CELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
MODELS_DIR = "libs.tech/ngspice/models"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


class KitError(RuntimeError):
    """A kit path or value that cannot be had; the message names it."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"kit folder missing: {path}")
    return path


def kit_file(rel: str) -> Path:
    path = pdk_root() / rel
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def nm(value_um: float) -> int:
    """A kit value in um as integer nm (all kit values lie on the 5 nm grid)."""
    return int(round(value_um * 1000))


@lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    """The kit's DRC rule values (um), keyed by the kit's names with '.' as '_' (Gat_a)."""
    path = kit_file(TECH_JSON)
    try:
        data = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as exc:
        raise KitError(f"cannot read drc_rules from {path}: {exc}") from exc
    return data


def rule_nm(name: str) -> int:
    table = rules()
    if name not in table:
        raise KitError(f"rule {name} not in {TECH_JSON}")
    value = table[name]
    if not isinstance(value, (int, float)):
        raise KitError(f"rule {name} in {TECH_JSON} is not a number: {value!r}")
    return nm(value)


def _lef_layer_block(text: str, layer: str, path: Path) -> str:
    m = re.search(rf"^LAYER\s+{layer}\s*$(.*?)^END\s+{layer}\s*$", text, re.M | re.S)
    if not m:
        raise KitError(f"LAYER {layer} not found in {path}")
    return m.group(1)


def _lef_number(block: str, key: str, where: str) -> float:
    m = re.search(rf"^\s*{key}\s+([0-9.]+)\s*;", block, re.M)
    if not m:
        raise KitError(f"{key} not found in {where}")
    return float(m.group(1))


@lru_cache(maxsize=None)
def routing_layer(layer: str) -> dict[str, int]:
    """PITCH, WIDTH and DIRECTION of a routing layer of the kit's tech LEF (nm)."""
    path = kit_file(TECH_LEF)
    block = _lef_layer_block(path.read_text(), layer, path)
    where = f"LAYER {layer} of {path}"
    direction = re.search(r"DIRECTION\s+(\w+)\s*;", block)
    if not direction:
        raise KitError(f"DIRECTION not found in {where}")
    return {
        "pitch": nm(_lef_number(block, "PITCH", where)),
        "width": nm(_lef_number(block, "WIDTH", where)),
        "area_um2": _lef_number(block, "AREA", where) if re.search(r"^\s*AREA\s", block, re.M) else 0.0,
        "horizontal": direction.group(1).upper() == "HORIZONTAL",
    }


@lru_cache(maxsize=None)
def manufacturing_grid() -> int:
    path = kit_file(TECH_LEF)
    m = re.search(r"MANUFACTURINGGRID\s+([0-9.]+)\s*;", path.read_text())
    if not m:
        raise KitError(f"MANUFACTURINGGRID not found in {path}")
    return nm(float(m.group(1)))


@lru_cache(maxsize=None)
def core_site() -> tuple[int, int]:
    """Width and height (nm) of the kit's CoreSite."""
    path = kit_file(CELL_LEF)
    m = re.search(r"SITE\s+CoreSite(.*?)END\s+CoreSite", path.read_text(), re.S)
    if not m:
        raise KitError(f"SITE CoreSite not found in {path}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(1))
    if not size:
        raise KitError(f"SIZE of CoreSite not found in {path}")
    return nm(float(size.group(1))), nm(float(size.group(2)))
