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
# One device a row: the pMOS, the slower, takes its row maximum as a series stack does, and the
# nMOS the width at which rise equals fall at fan-out 4. In the buffer the second stage is the
# inverter, and the first stage's nMOS is swept at fan-out 4 of the buffer.
INV_WN = 650         # the inverter, and the buffer's second stage
BUF_WN1 = 700        # the buffer's first stage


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


def inv(name: str = "ugs_inv_1", wn: int = INV_WN, wp: int | None = None) -> Circuit:
    """Inverter in four sites: A's pad on track 1 left of the gate, Y on track 2, tracks 0 and 3 free.

    Three sites would hold the devices and pins, but their NWell (1.92 um) would vanish under the
    kit's Magic GDS reader, which shrinks and grows the well by 1.14 um, and the pMOS would then
    be read back as a pnpMPA.
    """
    t = template()
    wp = t.pmos_max_w if wp is None else wp
    devices = [
        Device("MN0", "n", "Y", "A", "VSS", wn, t.gate_length),
        Device("MP0", "p", "Y", "A", "VDD", wp, t.gate_length),
    ]
    pins = [Pin("A", "input", 1), Pin("Y", "output", 2)]

    def routes(g):
        return _output_by_track(g, "Y", 1, 1, pins[-1].track)

    return Circuit(
        name=name,
        pins=pins,
        devices=devices,
        gates=["A"],
        nrow=["VSS", "MN0", "Y"],
        prow=["VDD", "MP0", "Y"],
        function={"Y": "!A"},
        sites=4,
        routes=routes,
        pads={0: (None, None, False)},
    )


def buf(name: str = "ugs_buf_1", wn1: int = BUF_WN1, wn: int = INV_WN, wp: int | None = None) -> Circuit:
    """Buffer of two inverters in four sites, joined by the inner net A_N. Tracks 1 and 2 stay free.

    A_N leaves its outer column along both rows' edges, past the trimmed supply contacts of the
    middle column, to its gate contact left of the second gate. A's pad sits on track 0 and Y
    leaves its column by way of track 3.
    """
    t = template()
    wp = t.pmos_max_w if wp is None else wp
    devices = [
        Device("MN0", "n", "A_N", "A", "VSS", wn1, t.gate_length),
        Device("MN1", "n", "Y", "A_N", "VSS", wn, t.gate_length),
        Device("MP0", "p", "A_N", "A", "VDD", wp, t.gate_length),
        Device("MP1", "p", "Y", "A_N", "VDD", wp, t.gate_length),
    ]
    pins = [Pin("A", "input", 0), Pin("Y", "output", 3)]
    # A_N's contact keeps M1.b from Y's lanes, which begin at the output column's contact
    inner_dx = t.gate_pitch // 2 - t.cont - t.m1_space

    def routes(g):
        strip, half = g.t.cont // 2, g.t.m1_width // 2
        x = g.gate_x(1) + inner_dx
        n_lane = _lane(g, "n", g.col_x(0) - strip, x + half, "A_N")
        p_lane = _lane(g, "p", g.col_x(0) - strip, x + half, "A_N")
        return [n_lane, ("m1", x - half, n_lane[2], x + half, p_lane[4], "A_N"), p_lane,
                *_output_by_track(g, "Y", 2, 2, pins[-1].track)]

    return Circuit(
        name=name,
        pins=pins,
        devices=devices,
        gates=["A", "A_N"],
        nrow=["A_N", "MN0", "VSS", "MN1", "Y"],
        prow=["A_N", "MP0", "VDD", "MP1", "Y"],
        function={"Y": "A"},
        sites=4,
        routes=routes,
        pads={0: (None, None, False), 1: (inner_dx, None, True)},
        trim={("n", 1): _lane_trim(), ("p", 1): _lane_trim()},
    )
