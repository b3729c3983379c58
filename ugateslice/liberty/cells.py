from __future__ import annotations

from ..layout.slice import build
from ..library import CELLS, CHARACTERISED
from .characterise import Cell, CharacteriseError


def cell_table(names: list[str]) -> dict[str, Cell]:
    table = {}
    for name in names:
        if name not in CELLS:
            raise CharacteriseError(f"{name} is not a cell of the library")
        if name not in CHARACTERISED:
            raise CharacteriseError(f"{name} is a flip-flop, and the characteriser writes no sequential Liberty yet")
        c = CELLS[name]()
        lay = build(c)
        table[name] = Cell([p.name for p in c.pins if p.direction == "input"],
                           [p.name for p in c.pins if p.direction == "output"],
                           dict(c.function), lay.width * lay.height / 1e6)
    return table
