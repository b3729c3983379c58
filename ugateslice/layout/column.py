"""Columns: slices stacked by abutment, odd slices mirrored (MX) so rails of one kind meet."""
from __future__ import annotations

from ..template import template
from .shapes import Layout, Port, Rect, place_copy


def free_track(slice_layout: Layout) -> int:
    """The first Metal2 track of the slice that no Metal2 crosses: the column's VSS strap runs there."""
    t = template()
    half = t.m2_width // 2 + t.m2_space
    for k in range(slice_layout.width // t.site_width):
        x = t.track_x(k)
        if not any(r.x0 < x + half and r.x1 > x - half for r in slice_layout.on("m2")):
            return k
    raise ValueError(f"{slice_layout.name}: every Metal2 track holds metal; no room for the column's VSS strap")


def stack(name: str, slice_layout: Layout, copies: int) -> Layout:
    """A flat column of `copies` slices; signal ports get the suffix _i, supplies are joined.

    Abutment joins the VDD rails of slices 2i and 2i+1; the VSS rails that face outwards are
    joined by a Metal2 strap on a free track with a via on each.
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
    strap = []
    vss = sorted(supplies["VSS"], key=lambda r: r.y0)
    if len(vss) > 1:
        x = t.track_x(free_track(slice_layout))
        via_half = t.via1 // 2 + t.via1_m2_enc
        inset = t.via1 // 2 + t.via1_m2_end
        ys = [inset if r.y0 == 0 else col.height - inset if r.y1 == col.height else (r.y0 + r.y1) // 2 for r in vss]
        for y in ys:
            col.rects.append(Rect("via1", x - via_half, y - via_half, x + via_half, y + via_half, "VSS"))
        strap.append(Rect("m2", x - t.m2_width // 2, 0, x + t.m2_width // 2, col.height, "VSS"))
        col.rects += strap
    for index, (pname, rect, direction) in enumerate(signals, start=1):
        col.ports.append(Port(pname, rect, direction, "signal", index))
    n = len(signals)
    vdd = sorted(supplies["VDD"], key=lambda r: r.y0)
    col.ports.append(Port("VDD", vdd[0], "inout", "power", n + 1, tuple(vdd[1:])))
    col.ports.append(Port("VSS", vss[0], "inout", "ground", n + 2, tuple(vss[1:]) + tuple(strap)))
    return col
