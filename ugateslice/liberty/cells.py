from __future__ import annotations

from ..circuits.dff import FlipFlop
from ..layout.slice import build
from ..library import CELLS, CHARACTERISED, draw
from .characterise import Cell, CharacteriseError
from .flipflop import FlipFlopPins


def flip_flop_pins(c: FlipFlop) -> FlipFlopPins:
    """The flip-flop's pins, and the inner nets that feed its output latch, which follow the stored
    value while the clock is high: the net in Q's gate sits at Q_N's level, and the one in Q_N's at Q's."""
    outputs = [p.name for p in c.pins if p.direction == "output"]
    q, qn = outputs
    follows = []
    for out, same in ((q, False), (qn, True)):
        gate = next(g for g in c.gates if g.output == out)
        follows += [(net.lower(), same) for net in gate.stack if net not in (c.preset, c.clear, q, qn)]
    return FlipFlopPins(c.clocked_on, c.next_state, q, qn, c.clear, c.preset, follows=tuple(follows))


def cell_table(names: list[str]) -> dict[str, Cell]:
    table = {}
    for name in names:
        if name not in CELLS:
            raise CharacteriseError(f"{name} is not a cell of the library")
        if name not in CHARACTERISED:
            raise CharacteriseError(f"{name} is not characterised")
        c = CELLS[name]()
        lay, _ = draw(c)
        table[name] = Cell([p.name for p in c.pins if p.direction == "input"],
                           [p.name for p in c.pins if p.direction == "output"],
                           dict(c.function), lay.width * lay.height / 1e6,
                           flip_flop_pins(c) if isinstance(c, FlipFlop) else None)
    return table
