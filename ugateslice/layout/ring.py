"""Ring-oscillator columns: the loop's slices, the tap and the output buffer at the left of a column
as wide as the flip-flops, with the divider's flip-flops stacked above the loop."""
from __future__ import annotations

from dataclasses import dataclass

from ..circuits.ring import Ring
from ..template import template, um
from . import column
from .shapes import Layout, Port, Rect
from .slice import FitError

ORDER = ("stage", "enable", "tap", "divider", "buffer")    # bottom to top


@dataclass
class Placed:
    """One slice of the column, with its pins' Metal2 as drawn there."""
    index: int
    name: str
    role: str
    layout: Layout
    flipped_x: bool                  # mirrored about its y axis
    pins: dict[str, Rect]            # the cell's pin -> its labelled Metal2 in the column
    more: dict[str, list[Rect]]      # further Metal2 of a pin (a flip-flop's other tracks)

    @property
    def mirrored(self) -> bool:      # MX, so rails of one kind meet
        return self.index % 2 == 1

    @property
    def bottom(self) -> int:
        return self.index * self.layout.height

    @property
    def top(self) -> int:
        return (self.index + 1) * self.layout.height


def _track(r: Rect) -> int:
    t = template()
    centre = (r.x0 + r.x1) // 2
    if not t.on_track(centre):
        raise FitError(f"Metal2 of {r.net} at x {um(centre)} um stands on no track")
    return (centre - t.track_offset) // t.m2_pitch


def _transform(r: Rect, p: Placed) -> Rect:
    if p.flipped_x:
        r = r.mirrored_x(p.layout.width)
    if p.mirrored:
        return r.mirrored_y(p.layout.height, p.top)
    return r.moved(0, p.bottom)


def _via_on_track_zero(lay: Layout, pins: list[str]) -> bool:
    return any(_track(p.rect) == 0 for p in lay.ports if p.name in pins)


class Router:
    """Metal2 on tracks, Metal3 on the template's lanes, and the vias between them, with their own check."""

    def __init__(self, lay: Layout):
        self.lay = lay
        self.t = template()
        self.added: list[Rect] = []

    def _add(self, layer: str, x0: int, y0: int, x1: int, y1: int, net: str) -> Rect:
        r = Rect(layer, x0, y0, x1, y1, net)
        self.lay.rects.append(r)
        self.added.append(r)
        return r

    def wire(self, net: str, track: int, y0: int, y1: int) -> Rect:
        """Metal2 along `track` from y0 to y1."""
        t = self.t
        x = t.track_x(track)
        return self._add("m2", x - t.m2_width // 2, min(y0, y1), x + t.m2_width // 2, max(y0, y1), net)

    def reach(self) -> int:
        return self.t.via2 // 2 + self.t.via2_end

    def via2(self, net: str, track: int, y: int) -> None:
        t = self.t
        half = t.via2 // 2 + t.via2_enc
        x = t.track_x(track)
        self._add("via2", x - half, y - half, x + half, y + half, net)

    def via1(self, net: str, track: int, y: int) -> None:
        t = self.t
        half = t.via1 // 2 + t.via1_m2_enc
        x = t.track_x(track)
        self._add("via1", x - half, y - half, x + half, y + half, net)

    def lane(self, net: str, y: int, tracks: list[int]) -> None:
        """Metal3 along the lane at y across `tracks`, a Via2 on each, grown to the minimum area."""
        t = self.t
        x0 = t.track_x(min(tracks)) - self.reach()
        x1 = t.track_x(max(tracks)) + self.reach()
        short = -(-t.m3_min_area // t.m3_width) - (x1 - x0)
        if short > 0:
            grow = -(-short // (2 * t.grid)) * t.grid
            x0, x1 = x0 - grow, x1 + grow
        self._add("m3", x0, y - t.m3_width // 2, x1, y + t.m3_width // 2, net)
        for k in sorted(set(tracks)):
            self.via2(net, k, y)

    def reach_pin(self, net: str, pin: Rect, y: int) -> None:
        """The pin's Metal2 grown along its track to a Via2 at y."""
        self.wire(net, _track(pin), min(pin.y0, y - self.reach()), max(pin.y1, y + self.reach()))

    def check(self) -> None:
        """Refuse wiring that comes closer than Mn.b to metal of another net on its layer, closer than
        half of Mn.b to a side of the column, or a cut closer than its layer's cut space to another."""
        t = self.t
        space = {"m2": t.m2_space, "m3": t.m3_space}
        cut_space = {"via1": t.via1_space, "via2": t.via2_space}
        enclosure = {"via1": t.via1_m2_enc, "via2": t.via2_enc}
        for s in self.added:
            if s.layer in space:
                margin = t.half_space(space[s.layer])
                if s.x0 < margin or s.x1 > self.lay.width - margin:
                    raise FitError(f"{self.lay.name}: {s.layer} of {s.net} at x {um(s.x0)} to {um(s.x1)} um comes "
                                   f"closer than {um(margin)} um to a side")
                for o in self.lay.on(s.layer):
                    if o.net != s.net and column._gap(s, o) < space[s.layer]:
                        raise FitError(f"{self.lay.name}: {s.layer} of {s.net} at y {um(s.y0)} to {um(s.y1)} um "
                                       f"lies {um(round(column._gap(s, o)))} um from {o.net or 'other metal'}, "
                                       f"closer than {um(space[s.layer])} um")
            else:
                enc = enclosure[s.layer]
                cut = column._shrunk(s, enc)
                for o in self.lay.on(s.layer):
                    if o is s or (o.x0, o.y0, o.x1, o.y1) == (s.x0, s.y0, s.x1, s.y1):
                        continue
                    gap = column._gap(cut, column._shrunk(o, enc))
                    if gap < cut_space[s.layer]:
                        raise FitError(f"{self.lay.name}: {s.layer} cut of {s.net} at x {um((s.x0 + s.x1) // 2)}, "
                                       f"y {um((s.y0 + s.y1) // 2)} um lies {um(round(gap))} um from another, "
                                       f"closer than {um(cut_space[s.layer])} um")


def lanes_in(p: Placed) -> list[int]:
    """The template's Metal3 lanes of the slice, bottom to top, in column coordinates."""
    t = template()
    return [p.bottom + t.m3_pitch // 2 + k * t.m3_pitch for k in range(p.layout.height // t.m3_pitch)]


def top_lane(p: Placed) -> int:
    """The lane one and a half Metal3 pitches below the slice's top edge."""
    return lanes_in(p)[-2]


def bottom_lane(p: Placed) -> int:
    return lanes_in(p)[1]


def build(r: Ring, layouts: dict[str, Layout], circuits: dict) -> Layout:
    """The column of `r`: every instance a slice, bottom to top in ORDER, odd slices mirrored (MX).

    Wiring between slices runs on Metal2 along the tracks and on Metal3 along the template's
    lanes, and both supplies are strapped as in the three-slice columns.
    """
    t = template()
    h = t.height
    instances = sorted(r.instances, key=lambda i: ORDER.index(i.role))
    heights = {layouts[i.cell].height for i in instances}
    if heights != {h}:
        raise FitError(f"{r.name}: slices of heights {sorted(heights)}; a column needs {um(h)} um")
    width = max(layouts[i.cell].width for i in instances)
    lay = Layout(r.name, width, h * len(instances))

    # ---- SLICES ----
    placed: list[Placed] = []
    supplies: dict[str, list[Rect]] = {"VDD": [], "VSS": []}
    for j, inst in enumerate(instances):
        part = layouts[inst.cell]
        circuit = circuits[inst.cell]
        # A narrow slice with a pin on track 0 is mirrored about its y axis, because a Metal3 end
        # beyond a Via2 there comes closer than half of M3.b to the column's side.
        flipped = part.width < width and _via_on_track_zero(part, [p.name for p in circuit.pins])
        p = Placed(j, inst.name, inst.role, part, flipped, {}, {})
        moved = {}
        for rect in part.rects:
            net = rect.net
            if net in inst.nets:
                net = inst.nets[net]
            elif net not in ("VDD", "VSS", ""):
                net = f"{inst.name}_{net}"
            nr = _transform(Rect(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1, net), p)
            moved[id(rect)] = nr
            lay.rects.append(nr)
        for port in part.ports:
            if port.use in ("power", "ground"):
                supplies[port.name].append(moved[id(port.rect)])
            else:
                p.pins[port.name] = moved[id(port.rect)]
                p.more[port.name] = [moved[id(m)] for m in port.more]
        if part.width < width:
            # rails across the column, for the straps beside the narrow slice
            for net, y0 in (("VSS", 0), ("VDD", h - t.rail_width)):
                rail = Rect("m1", 0, y0, width, y0 + t.rail_width, net)
                rail = rail.mirrored_y(h, p.top) if p.mirrored else rail.moved(0, p.bottom)
                lay.rects.append(rail)
                supplies[net].append(rail)
        placed.append(p)

    route = Router(lay)
    loop = [p for p in placed if p.role in ("stage", "enable")]
    tap = next(p for p in placed if p.role == "tap")
    flops = [p for p in placed if p.role == "divider"]
    buffer = next(p for p in placed if p.role == "buffer")
    net_of = {inst.name: inst.nets for inst in instances}
    cell_of = {inst.name: inst.cell for inst in instances}
    loop_pin = {p.name: next(pin for pin, net in net_of[p.name].items() if net == ("RING" if i == 0 else
                                                                                      f"s{i}"))
                for i, p in enumerate(loop)}
    outputs = {p.name: next(x.name for x in circuits[cell_of[p.name]].pins if x.direction == "output")
               for p in placed if p.role != "divider"}

    # ---- LOOP ----
    for below, above in zip(loop, loop[1:]):
        net = net_of[below.name][outputs[below.name]]
        y = top_lane(below)
        out, into = below.pins[outputs[below.name]], above.pins[loop_pin[above.name]]
        route.reach_pin(net, out, y)
        route.lane(net, y, [_track(out), _track(into)])
        route.wire(net, _track(into), y - route.reach(), max(into.y1, y + route.reach()))

    # side inputs, each to the rail edge of its net in its own slice
    done = set()
    for p in loop:
        if p.role != "stage":
            continue
        for pin, level in r.ties.items():
            net = "VDD" if level else "VSS"
            stub = p.pins[pin]
            bottom_net = "VDD" if p.mirrored else "VSS"
            edge = p.bottom if net == bottom_net else p.top
            inset = t.via1 // 2 + t.via1_m2_end
            y = inset if edge == 0 else lay.height - inset if edge == lay.height else edge
            route.wire(net, _track(stub), min(stub.y0, y - inset), max(stub.y1, y + inset))
            if (_track(stub), y) not in done:
                route.via1(net, _track(stub), y)
                done.add((_track(stub), y))

    # ---- RING ----
    # RING leaves the enable on the first track right of the loop's and tap's slices, runs down
    # to the first stage and up to the tap.
    ring_track = max(p.layout.width for p in (*loop, tap)) // t.site_width
    enable, first = loop[-1], loop[0]
    y_enable = top_lane(enable)
    route.reach_pin("RING", enable.pins[outputs[enable.name]], y_enable)
    route.lane("RING", y_enable, [_track(enable.pins[outputs[enable.name]]), ring_track])
    stage_in = first.pins[loop_pin[first.name]]
    y_first = bottom_lane(first)
    route.reach_pin("RING", stage_in, y_first)
    route.lane("RING", y_first, [_track(stage_in), ring_track])
    tap_in_pin = next(pin for pin, net in net_of[tap.name].items() if net == "RING")
    tap_in = tap.pins[tap_in_pin]
    inner = lanes_in(tap)[1:-1]
    y_tap = max((y for y in inner if y <= (tap_in.y0 + tap_in.y1) // 2), default=inner[0])
    route.reach_pin("RING", tap_in, y_tap)
    route.lane("RING", y_tap, [_track(tap_in), ring_track])
    ring_wire = route.wire("RING", ring_track, y_first - route.reach(), y_tap + route.reach())

    # ---- DIVIDER ----
    clock_lane = {}
    for p in flops:
        clk = [x for x in p.layout.rects if x.layer == "m3" and x.net == "CLK"]
        if len(clk) != 1:
            raise FitError(f"{r.name}: {p.name} has {len(clk)} Metal3 lanes of CLK, the divider's wiring needs one")
        clock_lane[p.name] = _transform(clk[0], p)
    free = column.free_tracks(flops[0].layout)
    first_flop = flops[0]
    lane_clk = clock_lane[first_flop.name]
    entry = [k for k in free if lane_clk.x0 + route.reach() <= t.track_x(k) <= lane_clk.x1 - route.reach()]
    if not entry:
        raise FitError(f"{r.name}: no free Metal2 track meets the CLK lane of {first_flop.name}")
    clock_track = entry[0]

    # the tap's output to the first flip-flop's clock
    tap_out = tap.pins[outputs[tap.name]]
    y_out = min((y for y in inner if y > y_tap and y >= (tap_out.y0 + tap_out.y1) // 2), default=None)
    if y_out is None:
        raise FitError(f"{r.name}: the tap {tap.name} has no Metal3 lane above its input's and its output's middle")
    route.reach_pin("clk0", tap_out, y_out)
    route.lane("clk0", y_out, [_track(tap_out), clock_track])
    y_clk = (lane_clk.y0 + lane_clk.y1) // 2
    route.wire("clk0", clock_track, y_out - route.reach(), y_clk + route.reach())
    route.via2("clk0", clock_track, y_clk)

    for k, p in enumerate(flops):
        qn = net_of[p.name]["Q_N"]
        d, q_n = p.pins["D"], p.pins["Q_N"]
        y = bottom_lane(p) if p.mirrored else top_lane(p)
        tracks = [_track(d), _track(q_n)]
        route.reach_pin(qn, d, y)
        route.reach_pin(qn, q_n, y)
        if k + 1 < len(flops):
            nxt = flops[k + 1]
            if p.mirrored:
                # up through this slice on the free track, then a Via2 onto the next clock's lane
                lane_next = clock_lane[nxt.name]
                y_next = (lane_next.y0 + lane_next.y1) // 2
                route.wire(qn, clock_track, y - route.reach(), y_next + route.reach())
                route.via2(qn, clock_track, y_next)
                tracks.append(clock_track)
            else:
                # up into the mirrored slice above, along its clock pin's own track
                stub = max((nxt.pins["CLK"], *nxt.more["CLK"]), key=lambda s: _track(s))
                route.wire(qn, _track(stub), y - route.reach(), stub.y1)
                tracks.append(_track(stub))
        route.lane(qn, y, tracks)

    # preset and clear: each along its labelled track through every flip-flop
    common = {}
    for pin in ("SET_N", "RESET_N"):
        stubs = [p.pins[pin] for p in flops]
        common[pin] = route.wire(pin, _track(stubs[0]), min(s.y0 for s in stubs), max(s.y1 for s in stubs))

    # the last flip-flop's Q to the buffer
    last = flops[-1]
    q = last.pins["Q"]
    buf_in_pin = next(pin for pin, net in net_of[buffer.name].items() if net == net_of[last.name]["Q"])
    buf_in = buffer.pins[buf_in_pin]
    y_buf = max(y for y in lanes_in(buffer)[1:-1] if y + route.reach() <= buf_in.y1)
    route.reach_pin(net_of[last.name]["Q"], buf_in, y_buf)
    route.lane(net_of[last.name]["Q"], y_buf, [_track(buf_in), _track(q)])
    route.wire(net_of[last.name]["Q"], _track(q), q.y0, y_buf + route.reach())
    route.check()

    # ---- STRAPS ----
    edges = column.rail_edges(len(placed), h)
    vss_track = column.free_track(lay)
    straps = {"VSS": column._place_strap(lay, r.name, "VSS", [vss_track], edges)}
    tracks = sorted(range(width // t.site_width), key=lambda k: (abs(k - vss_track), k))
    straps["VDD"] = column._place_strap(lay, r.name, "VDD", tracks, edges)

    # ---- PORTS ----
    shapes = {"EN": enable.pins[next(pin for pin, net in net_of[enable.name].items() if net == "EN")],
              "SET_N": common["SET_N"], "RESET_N": common["RESET_N"], "RING": ring_wire,
              "OUT": buffer.pins[outputs[buffer.name]]}
    directions = {"EN": "input", "SET_N": "input", "RESET_N": "input", "RING": "output", "OUT": "output"}
    for index, name in enumerate(r.ports[:-2], start=1):
        lay.ports.append(Port(name, shapes[name], directions[name], "signal", index))
    n = len(r.ports) - 2
    for k, (net, use) in enumerate((("VDD", "power"), ("VSS", "ground"))):
        rails = sorted(supplies[net], key=lambda x: (x.y0, x.x0))
        metal = tuple(x for x in straps[net] if x.layer not in column.VIAS)
        lay.ports.append(Port(net, rails[0], "inout", use, n + 1 + k, tuple(rails[1:]) + metal))
    return lay
