"""Series-parallel CMOS gates of the library, as circuit objects with their row plans."""
from __future__ import annotations

from .. import kit
from ..template import template
from .netlist import Circuit, Device, Pin

L_NM = 130          # the lv devices' drawn length (architecture R2); one table for later hv variants

# Sizes (nm), from the sizing decks in benches/sizing (README section 5 names the run):
# the series stack takes its row's maximum, the parallel devices the width at which rise
# equals fall at fan-out 4 of the gate itself, tt 27 C.
NAND2_WN, NAND2_WP = 740, 700
NOR2_WN, NOR2_WP = 300, 1120


def _output_jog(g, net: str, x_from: int, x_to: int, in_nmos_row: bool) -> list[tuple]:
    """Metal1 from the uncontacted middle column of one row to the contacted output of the other.

    The output strip of the other row's contacted column continues through the gap over the
    series node (which has no contact), and a 0.29 um jog joins it to the output contact of
    this row; the pin's via sits on the jog.
    """
    t = g.t
    jog_h = t.via1 + 2 * t.via1_m1_end
    strip = t.cont // 2
    if in_nmos_row:
        top = g.strip_top_n()
        jog = (top - jog_h, top)
        vertical = ("m1", x_from - strip, jog[0], x_from + strip, g.strip_bottom_p(), net)
    else:
        bottom = g.strip_bottom_p()
        jog = (bottom, bottom + jog_h)
        vertical = ("m1", x_from - strip, g.strip_top_n(), x_from + strip, jog[1], net)
    return [vertical, ("m1", min(x_from, x_to) - strip, jog[0], max(x_from, x_to) + strip, jog[1], net)]


def _jog_centre(g, in_nmos_row: bool) -> int:
    t = g.t
    jog_h = t.via1 + 2 * t.via1_m1_end
    return g.strip_top_n() - jog_h // 2 if in_nmos_row else g.strip_bottom_p() + jog_h // 2


def _pad_offsets() -> tuple[int, int]:
    """Gate-contact offsets that keep each pad's Metal1 M1.b clear of the output strip in the middle column."""
    t = template()
    pad_m1_half = t.cont // 2 + t.cont_m1_end
    strip_half = t.cont // 2
    # the output strip sits half a gate pitch from each gate; the pad moves away from it
    off = strip_half + t.m1_space + pad_m1_half - t.gate_pitch // 2
    off = -(-off // t.grid) * t.grid
    return -off, off


def nand2(name: str = "ugs_nand2_1", wn: int = NAND2_WN, wp: int = NAND2_WP) -> Circuit:
    left, right = _pad_offsets()
    devices = [
        Device("MN0", "n", "n1", "A", "VSS", wn, L_NM),
        Device("MN1", "n", "Y", "B", "n1", wn, L_NM),
        Device("MP0", "p", "Y", "A", "VDD", wp, L_NM),
        Device("MP1", "p", "Y", "B", "VDD", wp, L_NM),
    ]

    def routes(g):
        return _output_jog(g, "Y", g.col_x(1), g.col_x(2), in_nmos_row=True)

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
        sizing=SIZING["nand2"],
    )
    c.pin_y = lambda g: {"Y": _jog_centre(g, in_nmos_row=True)}
    return c


def nor2(name: str = "ugs_nor2_1", wn: int = NOR2_WN, wp: int = NOR2_WP) -> Circuit:
    left, right = _pad_offsets()
    devices = [
        Device("MN0", "n", "Y", "A", "VSS", wn, L_NM),
        Device("MN1", "n", "Y", "B", "VSS", wn, L_NM),
        Device("MP0", "p", "p1", "A", "VDD", wp, L_NM),
        Device("MP1", "p", "Y", "B", "p1", wp, L_NM),
    ]

    def routes(g):
        return _output_jog(g, "Y", g.col_x(1), g.col_x(2), in_nmos_row=False)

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
        sizing=SIZING["nor2"],
    )
    c.pin_y = lambda g: {"Y": _jog_centre(g, in_nmos_row=False)}
    return c


SIZING = {
    "nand2": "nMOS stack 0.74 um (the nMOS row maximum); pMOS 0.70 um, where rise equals fall at fan-out 4",
    "nor2": "pMOS stack 1.12 um (the pMOS row maximum); nMOS 0.30 um, the narrowest that holds a contact "
            "(rise still exceeds fall there by 2 ps at fan-out 4)",
}
