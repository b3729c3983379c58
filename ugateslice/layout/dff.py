from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..circuits.dff import NAND3_INPUTS, FlipFlop
from ..circuits.gates import nand3
from ..template import template, um
from . import row as row_layout
from .shapes import Layout, Port, Rect
from .slice import FitError, build as build_slice


@dataclass(frozen=True)
class Terminal:
    net: str
    x: int                  # centre of the Metal2 stub's track
    stub: Rect              # the NAND3 pin's Metal2, as the gate's slice drew it
    drives: bool = False    # the gate's output Y


def lanes() -> list[int]:
    """Centres of the Metal3 lanes, one Metal3 pitch apart from half a pitch above the bottom edge.

    A lane is left out where the Metal2 that reaches its Via2 would come closer than half of
    Mn.b to the top or bottom edge, so that the slice abuts its MX mirror in a column.
    """
    t = template()
    reach = t.via2 // 2 + t.via2_end
    margin = t.half_space(t.m2_space)
    ys = [t.m3_pitch // 2 + k * t.m3_pitch for k in range(t.height // t.m3_pitch)]
    return [y for y in ys if y - reach >= margin and y + reach <= t.height - margin]


def _spans(order: tuple[str, ...], ff: FlipFlop) -> dict[str, tuple[int, int]]:
    """Left- and rightmost gate index of every net that joins two or more pins, for a gate order."""
    at: dict[str, list[int]] = {}
    for i, name in enumerate(order):
        g = ff.gate(name)
        for net in (*g.stack, g.output):
            at.setdefault(net, []).append(i)
    return {net: (min(xs), max(xs)) for net, xs in at.items() if len(xs) > 1}


def _crowding(spans: dict[str, tuple[int, int]], gates: int) -> int:
    return max(sum(1 for a, b in spans.values() if a <= i + 0.5 <= b) for i in range(gates - 1))


def score(order: tuple[str, ...], ff: FlipFlop) -> tuple[int, int]:
    """Lanes side by side at the most crowded gap between gates, then the summed lane length in gates."""
    spans = _spans(order, ff)
    return _crowding(spans, len(order)), sum(b - a for a, b in spans.values())


def placement(ff: FlipFlop) -> tuple[str, ...]:
    """The gate order, left to right, of the least score.

    Every order is tried, and ties keep the first in the order of ff.gates, so the result is fixed.
    """
    names = tuple(g.name for g in ff.gates)
    return min(itertools.permutations(names), key=lambda order: score(order, ff))


def assign(spans: dict[str, tuple[int, int]], ys: list[int], gap: int, cell: str) -> dict[str, int]:
    """Lane centre of every net: the lowest lane whose last occupant ends at least `gap` before it starts.

    `spans` holds each net's Metal3 extent in nm. Nets are taken from left to right.
    """
    ends: dict[int, int] = {}
    chosen = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        for y in ys:
            if y not in ends or ends[y] + gap <= x0:
                chosen[net] = y
                ends[y] = x1
                break
        else:
            raise FitError(f"{cell}: net {net} finds no free Metal3 lane; the {len(ys)} lanes of the slice are "
                           f"full between {um(x0)} and {um(x1)} um")
    return chosen


def build(ff: FlipFlop) -> Layout:
    """Six ugs_nand3_1 slices side by side, joined by Metal2 on their pin tracks and by Metal3 lanes.

    Each pin's Metal2 stub grows along its own track to its net's lane, where a Via2 meets the
    lane. The port of a flip-flop pin is every stub of its net, and the lanes are obstructions.
    """
    t = template()
    order = placement(ff)
    part = build_slice(nand3())
    # The last slice is mirrored, because the Metal3 end beyond a Via2 on its Y track would come
    # closer than half of M3.b to the right edge. Its free track 0 then lies at that edge.
    placed = row_layout.place(ff.name, [(part, False)] * (len(order) - 1) + [(part, True)])

    # nets of the placed slices
    rename = {}
    terminals: list[Terminal] = []
    stubs = {p.name: p.rect for p in placed.ports if p.use == "signal"}
    for i, name in enumerate(order):
        g = ff.gate(name)
        nets = dict(zip(NAND3_INPUTS, g.stack)) | {"Y": g.output}
        rename |= {f"{pin}_{i}": net for pin, net in nets.items()}
        rename |= {f"n{k}_{i}": f"{g.name}_n{k}" for k in (1, 2)}
        for pin, net in nets.items():
            stub = stubs[f"{pin}_{i}"]
            terminals.append(Terminal(net, (stub.x0 + stub.x1) // 2, stub, pin == "Y"))

    # Metal3 lanes
    via_half = t.via2 // 2 + t.via2_enc
    reach = t.via2 // 2 + t.via2_end
    by_net: dict[str, list[Terminal]] = {}
    for term in terminals:
        by_net.setdefault(term.net, []).append(term)
    extents = {}
    for net, terms in by_net.items():
        if len(terms) < 2:
            continue
        x0, x1 = min(tm.x for tm in terms) - reach, max(tm.x for tm in terms) + reach
        short = -(-t.m3_min_area // t.m3_width) - (x1 - x0)
        if short > 0:
            grow = -(-short // (2 * t.grid)) * t.grid
            x0, x1 = x0 - grow, x1 + grow
        extents[net] = (x0, x1)
    margin = t.half_space(t.m3_space)
    for net, (x0, x1) in extents.items():
        if x0 < margin or x1 > placed.width - margin:
            raise FitError(f"{ff.name}: the Metal3 lane of {net} ({um(x0)} to {um(x1)} um) comes closer than "
                           f"{um(margin)} um, half of M3.b, to a side of the slice")
    lane_of = assign(extents, lanes(), t.m3_space, ff.name)

    lay = Layout(ff.name, placed.width, placed.height)
    grown: dict[int, Rect] = {}
    for term in terminals:
        r = term.stub
        if term.net in lane_of:
            y = lane_of[term.net]
            r = Rect("m2", r.x0, min(r.y0, y - reach), r.x1, max(r.y1, y + reach), term.net)
        grown[id(term.stub)] = Rect(r.layer, r.x0, r.y0, r.x1, r.y1, term.net)
    for r in placed.rects:
        if id(r) in grown:
            lay.rects.append(grown[id(r)])
        elif r.net in rename:
            lay.rects.append(Rect(r.layer, r.x0, r.y0, r.x1, r.y1, rename[r.net]))
        else:
            lay.rects.append(r)
    for term in terminals:
        if term.net in lane_of:
            y = lane_of[term.net]
            lay.add("via2", term.x - via_half, y - via_half, term.x + via_half, y + via_half, term.net)
    for net, (x0, x1) in extents.items():
        y = lane_of[net]
        lay.add("m3", x0, y - t.m3_width // 2, x1, y + t.m3_width // 2, net)

    # ports: every stub of the pin's net, labelled on the driving gate's Y or else on the leftmost
    for index, pin in enumerate(ff.pins, start=1):
        own = sorted((tm for tm in terminals if tm.net == pin.name), key=lambda tm: (not tm.drives, tm.x))
        shapes = [grown[id(tm.stub)] for tm in own]
        if not shapes:
            raise FitError(f"{ff.name}: pin {pin.name} reaches no gate")
        lay.ports.append(Port(pin.name, shapes[0], pin.direction, "signal", index, tuple(shapes[1:])))
    n = len(ff.pins)
    for k, p in enumerate(p for p in placed.ports if p.use != "signal"):
        lay.ports.append(Port(p.name, p.rect, p.direction, p.use, n + 1 + k, p.more))
    return lay
