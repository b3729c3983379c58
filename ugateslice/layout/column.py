"""Columns: slices stacked by abutment, odd slices mirrored (MX) so rails of one kind meet."""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..template import ceil_grid, template, um
from .shapes import Layout, Port, Rect, place_copy
from .slice import FitError

# VSS runs on Metal2 on the slice's free track and VDD on Metal4 above another track, because
# a gate slice has only one Metal2 track that no Metal2 crosses and both straps cross the
# middle slice. Each VDD rail reaches Metal4 through one stack of Via1, Via2 and Via3.
STRAP_LAYER = {"VSS": "m2", "VDD": "m4"}
VIAS = ("via1", "via2", "via3")
STACK = {"m2": VIAS[:1], "m4": VIAS}


@dataclass(frozen=True)
class RailEdge:
    net: str
    y: int            # the edge: the column's bottom or top, or where two slices meet
    shared: bool


def rail_edges(copies: int, height: int) -> list[RailEdge]:
    """Rail edges bottom to top: VSS at even multiples of the slice height, VDD at odd ones."""
    return [RailEdge("VSS" if j % 2 == 0 else "VDD", j * height, 0 < j < copies) for j in range(copies + 1)]


def free_tracks(slice_layout: Layout) -> list[int]:
    """The Metal2 tracks of the slice that no Metal2 crosses, left to right."""
    t = template()
    half = t.m2_width // 2 + t.m2_space
    return [k for k in range(slice_layout.width // t.site_width)
            if not any(r.x0 < t.track_x(k) + half and r.x1 > t.track_x(k) - half for r in slice_layout.on("m2"))]


def free_track(slice_layout: Layout) -> int:
    """The first Metal2 track of the slice that no Metal2 crosses: the column's VSS strap runs there."""
    free = free_tracks(slice_layout)
    if not free:
        raise FitError(f"{slice_layout.name}: every Metal2 track holds metal; no room for the column's VSS strap")
    return free[0]


def _cut(via: str) -> tuple[int, int, int, int]:
    """Cut, enclosure on every side, enclosure at two opposite ends, and cut-to-cut space of a via layer."""
    t = template()
    return {"via1": (t.via1, t.via1_m2_enc, t.via1_m2_end, t.via1_space),
            "via2": (t.via2, t.via2_enc, t.via2_end, t.via2_space),
            "via3": (t.via3, t.via3_enc, t.via3_end, t.via3_space)}[via]


def _metal(layer: str) -> tuple[int, int, int]:
    """Width, space (Mn.b) and minimum area of a routing layer above Metal1."""
    t = template()
    return {"m2": (t.m2_width, t.m2_space, t.m2_min_area),
            "m3": (t.m3_width, t.m3_space, t.m3_min_area),
            "m4": (t.m4_width, t.m4_space, t.m4_min_area)}[layer]


def _pad_length(layer: str, vias: tuple[str, ...]) -> int:
    """Length of a pad one track wide that holds `vias` with their end enclosure and the minimum area."""
    t = template()
    width, _, area = _metal(layer)
    ends = [_cut(v)[0] + 2 * _cut(v)[2] for v in vias]
    return ceil_grid(max(*ends, -(-area // width)), 2 * t.grid)


def _via_y(edge: RailEdge, strap: str, height: int) -> int:
    """Centred on a shared edge; at the column's bottom and top as far in as the strap's end enclosure asks.

    An outer cut then stands closer to the edge than half of the cut space, so a column does
    not abut another column at its bottom or top.
    """
    if edge.shared:
        return edge.y
    cut, _, end, _ = _cut(STACK[strap][-1])
    inset = cut // 2 + end
    return inset if edge.y == 0 else height - inset


def _strap_shapes(net: str, x: int, edges: list[RailEdge], col: Layout) -> list[Rect]:
    """The strap of `net` at x, full height, and its vias and pads at every rail edge of the net."""
    t = template()
    layer = STRAP_LAYER[net]
    width = _metal(layer)[0]
    shapes = [Rect(layer, x - width // 2, 0, x + width // 2, col.height, net)]
    m2_len, m3_len = _pad_length("m2", ("via1", "via2")), _pad_length("m3", ("via2", "via3"))
    for edge in (e for e in edges if e.net == net):
        y = _via_y(edge, layer, col.height)
        for via in STACK[layer]:
            cut, enc, _, _ = _cut(via)
            half = cut // 2 + enc
            shapes.append(Rect(via, x - half, y - half, x + half, y + half, net))
        if layer == "m4":
            # Metal2 pad upright and Metal3 pad across, each in its routing direction
            y0 = min(max(y - m2_len // 2, 0), col.height - m2_len)
            shapes.append(Rect("m2", x - t.m2_width // 2, y0, x + t.m2_width // 2, y0 + m2_len, net))
            shapes.append(Rect("m3", x - m3_len // 2, y - t.m3_width // 2, x + m3_len // 2, y + t.m3_width // 2, net))
    return shapes


def _gap(a: Rect, b: Rect) -> float:
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return math.hypot(dx, dy)


def _shrunk(r: Rect, by: int) -> Rect:
    return Rect(r.layer, r.x0 + by, r.y0 + by, r.x1 - by, r.y1 - by, r.net)


def clash(shapes: list[Rect], col: Layout) -> str:
    """The first rule that `shapes` break against the column's drawn shapes, or "" if none.

    Metal keeps Mn.b from every other shape of its layer and half of Mn.b from the column's
    sides; a via's cut keeps the via layer's cut space from every other cut.
    """
    t = template()
    for s in shapes:
        if s.layer in VIAS:
            _, enc, _, space = _cut(s.layer)
            cut = _shrunk(s, enc)
            for other in col.on(s.layer):
                gap = _gap(cut, _shrunk(other, enc))
                if gap < space:
                    return (f"{s.layer} cut at y {um((s.y0 + s.y1) // 2)} um lies {um(round(gap))} um from "
                            f"another, closer than {um(space)} um")
            continue
        space = _metal(s.layer)[1]
        margin = t.half_space(space)
        if s.x0 < margin or s.x1 > col.width - margin:
            return f"{s.layer} at x {um(s.x0)} to {um(s.x1)} um comes closer than {um(margin)} um, half of Mn.b, to a side"
        for other in col.on(s.layer):
            gap = _gap(s, other)
            if gap < space:
                return (f"{s.layer} at y {um(s.y0)} to {um(s.y1)} um lies {um(round(gap))} um from "
                        f"{other.net or 'other metal'}, Mn.b asks {um(space)} um")
    return ""


def _place_strap(col: Layout, slice_name: str, net: str, tracks: list[int], edges: list[RailEdge]) -> list[Rect]:
    """Draw the strap of `net` on the first of `tracks` where it keeps the rules from what is drawn."""
    t = template()
    reasons = []
    for k in tracks:
        shapes = _strap_shapes(net, t.track_x(k), edges, col)
        reason = clash(shapes, col)
        if not reason:
            col.rects += shapes
            return shapes
        reasons.append(f"track {k}: {reason}")
    raise FitError(f"{col.name}: no Metal2 track of {slice_name} takes the {net} strap ({'; '.join(reasons)})")


def stack(name: str, slice_layout: Layout, copies: int) -> Layout:
    """A flat column of `copies` slices; signal ports get the suffix _i, supplies are joined.

    Where two or more rail edges carry a supply, a strap joins them with one via (one via
    stack for VDD) at each: VSS on Metal2 on the slice's free track, VDD on Metal4 on the
    track nearest it, left first, where the stack's pads keep the rules.
    """
    t = template()
    h = slice_layout.height
    col = Layout(name, slice_layout.width, h * copies)
    supplies: dict[str, list[Rect]] = {"VDD": [], "VSS": []}
    signals = []
    for i in range(copies):
        if i % 2 == 1:
            transform = lambda r, i=i: r.mirrored_y(h, (i + 1) * h)
        else:
            transform = lambda r, i=i: r.moved(0, i * h)
        rails, ports = place_copy(col, slice_layout, i, transform)
        for net in supplies:
            supplies[net] += rails[net]
        signals += ports

    # straps
    edges = rail_edges(copies, h)
    straps: dict[str, list[Rect]] = {"VDD": [], "VSS": []}
    vss_track = 0
    if sum(e.net == "VSS" for e in edges) > 1:
        vss_track = free_track(slice_layout)
        straps["VSS"] = _place_strap(col, slice_layout.name, "VSS", [vss_track], edges)
    if sum(e.net == "VDD" for e in edges) > 1:
        tracks = sorted(range(slice_layout.width // t.site_width), key=lambda k: (abs(k - vss_track), k))
        straps["VDD"] = _place_strap(col, slice_layout.name, "VDD", tracks, edges)

    for index, (pname, rect, direction) in enumerate(signals, start=1):
        col.ports.append(Port(pname, rect, direction, "signal", index))
    n = len(signals)
    for k, (net, use) in enumerate((("VDD", "power"), ("VSS", "ground"))):
        rails = sorted(supplies[net], key=lambda r: r.y0)
        metal = tuple(r for r in straps[net] if r.layer not in VIAS)
        col.ports.append(Port(net, rails[0], "inout", use, n + 1 + k, tuple(rails[1:]) + metal))
    return col
