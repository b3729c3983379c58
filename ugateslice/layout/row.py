from __future__ import annotations

from .shapes import Layout, Port, Rect, place_copy


def place(name: str, slices: list[tuple[Layout, bool]]) -> Layout:
    """A flat row of slices, left to right; (slice, True) is that slice mirrored about its y axis.

    Signal nets and ports get the suffix _i of their slice; VDD and VSS are shared.
    """
    if not slices:
        raise ValueError(f"{name}: a row needs at least one slice")
    heights = {s.height for s, _ in slices}
    if len(heights) != 1:
        raise ValueError(f"{name}: slices of unequal height {sorted(heights)} cannot abut in a row")
    row = Layout(name, sum(s.width for s, _ in slices), heights.pop())
    supplies: dict[str, list[Rect]] = {"VDD": [], "VSS": []}
    signals = []
    x = 0
    for i, (s, mirrored) in enumerate(slices):
        if mirrored:
            transform = lambda r, x=x, w=s.width: r.mirrored_x(x + w)
        else:
            transform = lambda r, x=x: r.moved(x, 0)
        rails, ports = place_copy(row, s, i, transform)
        for net in supplies:
            supplies[net] += rails[net]
        signals += ports
        x += s.width
    for index, (pname, rect, direction) in enumerate(signals, start=1):
        row.ports.append(Port(pname, rect, direction, "signal", index))
    n = len(signals)
    for k, (net, use) in enumerate((("VDD", "power"), ("VSS", "ground"))):
        rails = sorted(supplies[net], key=lambda r: r.x0)
        row.ports.append(Port(net, rails[0], "inout", use, n + 1 + k, tuple(rails[1:])))
    return row
