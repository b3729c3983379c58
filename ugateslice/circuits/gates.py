from __future__ import annotations

from ..template import template
from .netlist import Circuit, Device, Pin
from .routes import jog_centre, output_jog


# Sizes in nm from the decks in benches/sizing. A series stack takes its row's maximum, and a
# parallel device the width at which rise equals fall at fan-out 4 of the gate itself (tt, 27 C).
# Where rise stays above fall at every width swept, as for NOR2's nMOS, the narrowest width that
# holds a contact is taken.
NAND2_WN, NAND2_WP = 740, 700
NOR2_WN, NOR2_WP = 300, 1120
NAND3_WN, NAND3_WP = 740, 530
OAI21_WB = 400      # OAI21's B pMOS


def _pad_offsets() -> tuple[int, int]:
    """Gate-contact offsets that keep each pad's Metal1 M1.b clear of the output strip in the middle column."""
    t = template()
    pad_m1_half = t.cont // 2 + t.cont_m1_end
    strip_half = t.cont // 2
    # the output strip sits half a gate pitch from each gate, and the pad moves away from it
    off = strip_half + t.m1_space + pad_m1_half - t.gate_pitch // 2
    off = -(-off // t.grid) * t.grid
    return -off, off


def nand2(name: str = "ugs_nand2_1", wn: int = NAND2_WN, wp: int = NAND2_WP) -> Circuit:
    length = template().gate_length
    left, right = _pad_offsets()
    devices = [
        Device("MN0", "n", "n1", "A", "VSS", wn, length),
        Device("MN1", "n", "Y", "B", "n1", wn, length),
        Device("MP0", "p", "Y", "A", "VDD", wp, length),
        Device("MP1", "p", "Y", "B", "VDD", wp, length),
    ]

    def routes(g):
        return output_jog(g, "Y", g.col_x(1), g.col_x(2), in_nmos_row=True)

    c = Circuit(
        name=name,
        pins=[Pin("A", "input", 0), Pin("B", "input", 3), Pin("Y", "output", 2)],
        devices=devices,
        gates=["A", "B"],
        nrow=["VSS", "MN0", "n1", "MN1", "Y"],
        prow=["VDD", "MP0", "Y", "MP1", "VDD"],
        function={"Y": "!(A & B)"},
        sites=4,
        routes=routes,
        pads={0: (left, None, False), 1: (right, None, False)},
    )
    c.pin_y = lambda g: {"Y": jog_centre(g, in_nmos_row=True)}
    return c


def nor2(name: str = "ugs_nor2_1", wn: int = NOR2_WN, wp: int = NOR2_WP) -> Circuit:
    length = template().gate_length
    left, right = _pad_offsets()
    devices = [
        Device("MN0", "n", "Y", "A", "VSS", wn, length),
        Device("MN1", "n", "Y", "B", "VSS", wn, length),
        Device("MP0", "p", "p1", "A", "VDD", wp, length),
        Device("MP1", "p", "Y", "B", "p1", wp, length),
    ]

    def routes(g):
        return output_jog(g, "Y", g.col_x(1), g.col_x(2), in_nmos_row=False)

    c = Circuit(
        name=name,
        pins=[Pin("A", "input", 0), Pin("B", "input", 3), Pin("Y", "output", 2)],
        devices=devices,
        gates=["A", "B"],
        nrow=["VSS", "MN0", "Y", "MN1", "VSS"],
        prow=["VDD", "MP0", "p1", "MP1", "Y"],
        function={"Y": "!(A | B)"},
        sites=4,
        routes=routes,
        pads={0: (left, None, False), 1: (right, None, False)},
    )
    c.pin_y = lambda g: {"Y": jog_centre(g, in_nmos_row=False)}
    return c


def _lane(g, kind: str, x_from: int, x_to: int, net: str) -> tuple:
    """Metal1 along a row's edge at the gap, from x_from to x_to (outer edges).

    A contacted column of another net that the lane passes is trimmed by _lane_trim().
    """
    t = g.t
    y0 = g.strip_top_n() - t.m1_width if kind == "n" else g.strip_bottom_p()
    return ("m1", min(x_from, x_to), y0, max(x_from, x_to), y0 + t.m1_width, net)


def _lane_trim() -> int:
    t = template()
    return t.m1_width + t.m1_space


def _output_by_track(g, net: str, n_col: int, p_col: int, track: int) -> list[tuple]:
    """Metal1 from the output's nMOS column to its pMOS column by way of its pin's track.

    A lane at each row's edge runs from the column to a vertical on the track, which holds
    the pin's via. The gap between the rows stays free for the gate contacts.
    """
    t = g.t
    strip, half = t.cont // 2, t.m1_width // 2
    x = t.track_x(track)

    def lane(kind: str, col: int) -> tuple:
        side = 1 if x > g.col_x(col) else -1
        return _lane(g, kind, g.col_x(col) - side * strip, x + side * half, net)

    n_lane, p_lane = lane("n", n_col), lane("p", p_col)
    return [n_lane, ("m1", x - half, n_lane[2], x + half, p_lane[4], net), p_lane]


def _gate21(name: str, devices: list[Device], nrow: list[str], prow: list[str], function: str,
            shared: tuple[str, str]) -> Circuit:
    """AOI21 or OAI21 in five sites: gates A1, A2, B, pins on tracks 1 to 4, pads on the tracks.

    `shared` is the row and net of the parallel pair's node, contacted at columns 0 and 2 and
    joined by a lane past the trimmed supply contact of column 1.
    """
    kind, node = shared
    pins = [Pin("A1", "input", 1), Pin("A2", "input", 2), Pin("B", "input", 3), Pin("Y", "output", 4)]

    def routes(g):
        strip = g.t.cont // 2
        return [_lane(g, kind, g.col_x(0) - strip, g.col_x(2) + strip, node),
                *_output_by_track(g, "Y", nrow[::2].index("Y"), prow[::2].index("Y"), pins[-1].track)]

    return Circuit(
        name=name,
        pins=pins,
        devices=devices,
        gates=["A1", "A2", "B"],
        nrow=nrow,
        prow=prow,
        function={"Y": function},
        sites=5,
        routes=routes,
        pads={k: (None, None, True) for k in range(3)},
        trim={(kind, 1): _lane_trim()},
    )


def aoi21(name: str = "ugs_aoi21_1", wn: int | None = None, wp: int | None = None,
          wb: int | None = None) -> Circuit:
    length = template().gate_length
    t = template()
    wn = t.nmos_max_w if wn is None else wn
    wp = t.pmos_max_w if wp is None else wp
    # B's nMOS at the narrowest width that holds a contact: its rise exceeds its fall at every
    # width the deck sweeps, in B's slowest side state
    wb = t.cont + 2 * t.cont_act_enc if wb is None else wb
    devices = [
        Device("MN0", "n", "n1", "A1", "VSS", wn, length),
        Device("MN1", "n", "Y", "A2", "n1", wn, length),
        Device("MN2", "n", "Y", "B", "VSS", wb, length),
        Device("MP0", "p", "p1", "A1", "VDD", wp, length),
        Device("MP1", "p", "p1", "A2", "VDD", wp, length),
        Device("MP2", "p", "Y", "B", "p1", wp, length),
    ]
    return _gate21(name, devices,
                   nrow=["VSS", "MN0", "n1", "MN1", "Y", "MN2", "VSS"],
                   prow=["p1", "MP0", "VDD", "MP1", "p1", "MP2", "Y"],
                   function="!((A1 & A2) | B)", shared=("p", "p1"))


def oai21(name: str = "ugs_oai21_1", wn: int | None = None, wp: int | None = None,
          wb: int = OAI21_WB) -> Circuit:
    length = template().gate_length
    t = template()
    wn = t.nmos_max_w if wn is None else wn
    wp = t.pmos_max_w if wp is None else wp
    devices = [
        Device("MN0", "n", "n1", "A1", "VSS", wn, length),
        Device("MN1", "n", "n1", "A2", "VSS", wn, length),
        Device("MN2", "n", "Y", "B", "n1", wn, length),
        Device("MP0", "p", "p1", "A1", "VDD", wp, length),
        Device("MP1", "p", "Y", "A2", "p1", wp, length),
        Device("MP2", "p", "Y", "B", "VDD", wb, length),
    ]
    return _gate21(name, devices,
                   nrow=["n1", "MN0", "VSS", "MN1", "n1", "MN2", "Y"],
                   prow=["VDD", "MP0", "p1", "MP1", "Y", "MP2", "VDD"],
                   function="!((A1 | A2) & B)", shared=("n", "n1"))


def nand3(name: str = "ugs_nand3_1", wn: int = NAND3_WN, wp: int = NAND3_WP) -> Circuit:
    """NAND3 in five sites: A next to VSS, C next to Y, gates on tracks 1 to 3 with their pads, Y on track 4.

    The pMOS outputs at columns 1 and 3 meet on a lane in the gap below the pMOS row, which the
    narrow pMOS leaves wide enough to pass under the VDD contact of column 2.
    """
    length = template().gate_length
    devices = [
        Device("MN0", "n", "n1", "A", "VSS", wn, length),
        Device("MN1", "n", "n2", "B", "n1", wn, length),
        Device("MN2", "n", "Y", "C", "n2", wn, length),
        Device("MP0", "p", "Y", "A", "VDD", wp, length),
        Device("MP1", "p", "Y", "B", "VDD", wp, length),
        Device("MP2", "p", "Y", "C", "VDD", wp, length),
    ]
    pins = [Pin("A", "input", 1), Pin("B", "input", 2), Pin("C", "input", 3), Pin("Y", "output", 4)]

    def routes(g):
        t = g.t
        strip, half = t.cont // 2, t.m1_width // 2
        x = t.track_x(pins[-1].track)
        top = g.strip_bottom_p() - t.m1_space
        bottom = top - t.m1_width
        n_lane = _lane(g, "n", g.col_x(3) - strip, x + half, "Y")
        return [n_lane,
                ("m1", x - half, n_lane[2], x + half, top, "Y"),
                ("m1", g.col_x(1) - strip, bottom, x + half, top, "Y"),
                ("m1", g.col_x(1) - strip, bottom, g.col_x(1) + strip, g.strip_bottom_p(), "Y"),
                ("m1", g.col_x(3) - strip, bottom, g.col_x(3) + strip, g.strip_bottom_p(), "Y")]

    return Circuit(
        name=name,
        pins=pins,
        devices=devices,
        gates=["A", "B", "C"],
        nrow=["VSS", "MN0", "n1", "MN1", "n2", "MN2", "Y"],
        prow=["VDD", "MP0", "Y", "MP1", "VDD", "MP2", "Y"],
        function={"Y": "!(A & B & C)"},
        sites=5,
        routes=routes,
        pads={k: (None, None, True) for k in range(3)},
    )
