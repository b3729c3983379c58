from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit

EXTRACTED = Path("build/extracted")
TERMINALS = ("drain", "gate", "source", "bulk")


class NetlistError(RuntimeError):
    """An extracted netlist that is missing, truncated or garbled. The message names the file."""


@dataclass
class Extracted:
    name: str
    path: Path
    ports: list[str]
    devices: list[tuple[str, str, dict[str, str]]] = field(default_factory=list)  # name, model, terminals and sizes
    caps: list[tuple[str, str, float]] = field(default_factory=list)

    def wiring_f(self, net: str) -> float:
        return sum(c for a, b, c in self.caps if net in (a, b))

    def gates_driving(self, net: str) -> set[str]:
        """The gate nets of the transistors whose drain or source is NET (names in lower case)."""
        net = net.lower()
        return {t["gate"].lower() for _, _, t in self.devices if net in (t["drain"].lower(), t["source"].lower())}


def _farads(text: str, where: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not m:
        raise NetlistError(f"{where}: not a capacitance: {text}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    unit = m.group(2).lower()
    if len(unit) > 1 and unit.endswith("f"):
        unit = unit[:-1]                 # 2pF, 3fF
    if unit not in scale:
        raise NetlistError(f"{where}: unknown unit in {text}")
    return float(m.group(1)) * scale[unit]


def read(cell: str, folder: Path = EXTRACTED, path: Path | None = None) -> Extracted:
    """The cell's subcircuit in FOLDER/CELL.spice, or in PATH where given (a bench's netlist)."""
    path = folder / f"{cell}.spice" if path is None else path
    if not path.is_file():
        raise NetlistError(f"no extraction of {cell}: {path} is missing (run `signoff extract`)")
    lines = [ln.strip() for ln in path.read_text(errors="replace").splitlines()]
    body = [ln for ln in lines if ln and not ln.startswith("*")]
    if not body or not re.match(rf"\.subckt\s+{re.escape(cell)}\s", body[0] + " ", re.I):
        raise NetlistError(f"{path}: the first statement is not `.subckt {cell} ...`")
    if not re.fullmatch(rf"\.ends(\s+{re.escape(cell)})?", body[-1], re.I):
        raise NetlistError(f"{path}: no `.ends {cell}` at the end: the netlist is truncated")
    net = Extracted(cell, path, body[0].split()[2:])
    models = {kit.NMOS, kit.PMOS}
    for n, ln in enumerate(body[1:-1], start=2):
        where = f"{path}, statement {n}"
        words = ln.split()
        if words[0][0] in "Xx":
            params = [w for w in words[1:] if "=" in w]
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) != 5 or nodes[4] not in models:
                raise NetlistError(f"{where}: not a four-terminal {kit.NMOS}/{kit.PMOS}: {ln}")
            sizes = dict(p.split("=", 1) for p in params)
            if "w" not in sizes or "l" not in sizes:
                raise NetlistError(f"{where}: a transistor without w or l: {ln}")
            net.devices.append((words[0], nodes[4], dict(zip(TERMINALS, nodes[:4])) | sizes))
        elif words[0][0] in "Cc":
            if len(words) != 4:
                raise NetlistError(f"{where}: not a two-node capacitor: {ln}")
            net.caps.append((words[1], words[2], _farads(words[3], where)))
        else:
            raise NetlistError(f"{where}: an element this reader does not know: {ln}")
    if not net.devices:
        raise NetlistError(f"{path}: no transistor")
    return net
