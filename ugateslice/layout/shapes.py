"""The shape list: rectangles and port labels in Magic layer names, integer nm.

One list draws the Magic Tcl and writes the LEF, so the two views cannot drift apart.
"""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    layer: str          # Magic layer name: ndiff, pdiff, poly, ndc, pdc, pc, ptap, ntap, ptapc, ntapc, m1, via1, m2, via2, m3, via3, m4, nwell
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""

    def __post_init__(self) -> None:
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self}")

    def mirrored_y(self, height: int, dy: int) -> "Rect":
        """Mirror about y = 0 (MX), then move up by dy."""
        return Rect(self.layer, self.x0, dy - self.y1, self.x1, dy - self.y0, self.net)

    def mirrored_x(self, dx: int) -> "Rect":
        """Mirror about x = 0 (MY), then move right by dx."""
        return Rect(self.layer, dx - self.x1, self.y0, dx - self.x0, self.y1, self.net)

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)


@dataclass(frozen=True)
class Port:
    name: str
    rect: Rect           # the labelled shape (Metal2 for signals, Metal1 rail for supplies)
    direction: str       # input, output, inout
    use: str             # signal, power, ground
    index: int
    more: tuple[Rect, ...] = ()   # further shapes of the same pin (a column's other rails, its strap)


@dataclass
class Layout:
    name: str
    width: int
    height: int
    rects: list[Rect] = field(default_factory=list)
    ports: list[Port] = field(default_factory=list)

    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int, net: str = "") -> Rect:
        rect = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(rect)
        return rect

    def on(self, *layers: str) -> list[Rect]:
        return [r for r in self.rects if r.layer in layers]


def place_copy(target: Layout, part: Layout, index: int, transform) -> tuple[dict[str, list[Rect]], list[tuple]]:
    """Draw `part` into `target` through `transform` (Rect -> Rect); signal nets get the suffix _index.

    Returns the copy's supply rails by net and its signal ports as (name, rect, direction).
    """
    moved = {}
    for r in part.rects:
        net = r.net if r.net in ("VDD", "VSS", "") else f"{r.net}_{index}"
        nr = transform(Rect(r.layer, r.x0, r.y0, r.x1, r.y1, net))
        moved[id(r)] = nr
        target.rects.append(nr)
    supplies: dict[str, list[Rect]] = {"VDD": [], "VSS": []}
    signals = []
    for p in part.ports:
        if p.use in ("power", "ground"):
            supplies[p.name].append(moved[id(p.rect)])
        else:
            signals.append((f"{p.name}_{index}", moved[id(p.rect)], p.direction))
    return supplies, signals
