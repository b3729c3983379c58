from __future__ import annotations

from ..template import template
from .netlist import Circuit, Device, Pin
from .routes import output_jog

# The nMOS stack takes the nMOS row maximum, as in ugs_nand2_1. The pMOS takes 0.66 um, the
# widest that leaves room in the gap for the two levels of cross-coupling.
LATCH_WN, LATCH_WP = 740, 660


def rslatch_b(name: str = "ugs_rslatch_b", wn: int = LATCH_WN, wp: int = LATCH_WP) -> Circuit:
    """Configuration B of Kim and Dutton (section II.B), with each feedback input on the nMOS next to the output."""
    length = template().gate_length
    devices = [
        Device("MN0", "n", "n1", "S_N", "VSS", wn, length),
        Device("MN1", "n", "Q", "Q_N", "n1", wn, length),      # feedback next to the output
        Device("MN2", "n", "Q_N", "Q", "n2", wn, length),      # feedback next to the output
        Device("MN3", "n", "n2", "R_N", "VSS", wn, length),
        Device("MP0", "p", "Q", "S_N", "VDD", wp, length),
        Device("MP1", "p", "Q", "Q_N", "VDD", wp, length),
        Device("MP2", "p", "Q_N", "Q", "VDD", wp, length),
        Device("MP3", "p", "Q_N", "R_N", "VDD", wp, length),
    ]

    t = template()
    # the two wiring levels of the gap: Q_N's at the gate-contact row, Q's one poly pad and
    # Gat.b above it, since the two straps' pads overlap in x
    y_qn = t.pc_y
    y_q = y_qn + 2 * (t.cont // 2 + t.cont_poly_enc) + t.poly_space

    def routes(g):
        t = g.t
        half, strip = t.cont // 2, t.cont // 2
        pad = half + t.cont_poly_enc
        strap = t.gate_length // 2
        end = t.cont_m1_end
        # a gate contact beside the output column, Gat.b clear of the neighbouring gate line
        off = t.gate_pitch // 2 - t.gate_length // 2 - t.poly_space - pad
        off = -off
        x_q = g.col_x(2) + off           # Q's contact, right of column 2
        x_qn = g.col_x(3) - off          # Q_N's contact, left of column 3
        r = []
        # bars as tall as the Metal1 of the via on them, so no notch forms beside the via
        bar_q = t.via1 // 2 + t.via1_m1_enc          # Q's via has its end caps beside it
        bar_qn = t.via1 // 2 + t.via1_m1_end         # Q_N's above and below
        # Q: nMOS column 2 up through the gap, a bar to the pMOS column 1 at Q's level
        r.append(("m1", g.col_x(2) - strip, g.strip_top_n() - end, g.col_x(2) + strip, y_q + bar_q, "Q"))
        r.append(("m1", g.col_x(1) - strip, y_q - bar_q, x_q + half + end, y_q + bar_q, "Q"))
        r.append(("m1", g.col_x(1) - strip, y_q - bar_q, g.col_x(1) + strip, g.strip_bottom_p(), "Q"))
        # Q to gate Q (column 3): contact, pad and a poly strap under Q_N's column
        r.append(("pc", x_q - half, y_q - half, x_q + half, y_q + half, "Q"))
        r.append(("poly", x_q - pad, y_q - pad, x_q + pad, y_q + pad, "Q"))
        r.append(("poly", x_q, y_q - strap, g.gate_x(3) + strap, y_q + strap, "Q"))
        # Q_N: nMOS column 3 up to Q_N's level, a bar to the pMOS column 4
        r.append(("m1", g.col_x(3) - strip, g.strip_top_n() - end, g.col_x(3) + strip, y_qn + bar_qn, "Q_N"))
        r.append(("m1", x_qn - half, y_qn - bar_qn, g.col_x(4) + strip, y_qn + bar_qn, "Q_N"))
        r.append(("m1", g.col_x(4) - strip, y_qn - bar_qn, g.col_x(4) + strip, g.strip_bottom_p(), "Q_N"))
        # Q_N to gate Q_N (column 1): contact with end caps above and below (clear of Q's column)
        r.append(("pc", x_qn - half, y_qn - half, x_qn + half, y_qn + half, "Q_N"))
        r.append(("m1", x_qn - half, y_qn - half - end, x_qn + half, y_qn + half + end, "Q_N"))
        r.append(("poly", x_qn - pad, y_qn - pad, x_qn + pad, y_qn + pad, "Q_N"))
        r.append(("poly", g.gate_x(1) - strap, y_qn - strap, x_qn, y_qn + strap, "Q_N"))
        return r

    c = Circuit(
        name=name,
        pins=[Pin("S_N", "input", 1), Pin("R_N", "input", 6, via_wide=True),
              Pin("Q", "output", 2, via_wide=True), Pin("Q_N", "output", 4)],
        devices=devices,
        gates=["S_N", "Q_N", None, "Q", "R_N"],
        nrow=["VSS", "MN0", "n1", "MN1", "Q", "|", "Q_N", "MN2", "n2", "MN3", "VSS"],
        prow=["VDD", "MP0", "Q", "MP1", "VDD", "|", "VDD", "MP2", "Q_N", "MP3", "VDD"],
        function={"Q": "!(S_N & Q_N)", "Q_N": "!(R_N & Q)"},
        sites=7,
        routes=routes,
    )
    # R_N's contact moves right until its upright Metal1 keeps M1.b from Q_N's pMOS column
    r_off = t.cont // 2 + t.m1_space + t.cont // 2 - t.gate_pitch // 2
    # S_N's contact moves left of its gate, so its Metal1 reaches the kit's minimum area
    s_off = -(t.gate_pitch // 2 - t.cont // 2 - t.cont_m1_end) - t.cont // 2
    c.pads = {0: (s_off, y_qn, False), 4: (r_off, y_q, True)}
    c.pin_y = lambda g: {"S_N": y_qn, "Q_N": y_qn, "Q": y_q, "R_N": y_q}
    return c


def rslatch_a(name: str = "ugs_rslatch_a", wn: int = LATCH_WN, wp: int = LATCH_WP) -> Circuit:
    """Configuration A, with each feedback input on the nMOS next to VSS and the set or reset device
    above it as a cascode.
    """
    length = template().gate_length
    devices = [
        Device("MN0", "n", "Q", "S_N", "n1", wn, length),
        Device("MN1", "n", "n1", "Q_N", "VSS", wn, length),    # feedback next to VSS
        Device("MN2", "n", "n2", "Q", "VSS", wn, length),      # feedback next to VSS
        Device("MN3", "n", "Q_N", "R_N", "n2", wn, length),
        Device("MP0", "p", "Q", "S_N", "VDD", wp, length),
        Device("MP1", "p", "Q", "Q_N", "VDD", wp, length),
        Device("MP2", "p", "Q_N", "Q", "VDD", wp, length),
        Device("MP3", "p", "Q_N", "R_N", "VDD", wp, length),
    ]

    t = template()
    half = t.cont // 2
    pad = half + t.cont_poly_enc
    bar = half + t.cont_m1_end               # bars enclose their contacts with end caps above and below
    via_wide = t.via1 // 2 + t.via1_m1_enc
    # Q's level keeps the S_N contact's Metal1 at M1.b above the output jogs and S_N's via clear
    # of the nMOS strips. Q_N's level is one poly pad and Gat.b higher, because the two feedback
    # pads nearly meet in x.
    jog_top = t.nmos_bottom + wn - t.cont_act_enc + t.cont_m1_end
    y_q = max(jog_top + t.m1_space + bar, jog_top + t.m1_space + via_wide)
    y_q = -(-y_q // t.grid) * t.grid
    y_qn = y_q + 2 * pad + t.poly_space
    # a contact beside an output strip keeps M1.b from it
    beside = t.cont // 2 + t.m1_space + half

    def routes(g):
        r = output_jog(g, "Q", g.col_x(1), g.col_x(0), in_nmos_row=True)
        r += output_jog(g, "Q_N", g.col_x(3), g.col_x(4), in_nmos_row=True)
        x_q = g.col_x(3) - beside             # Q's gate contact, left of Q_N's strip
        x_qn = g.col_x(1) + beside            # Q_N's gate contact, right of Q's strip
        strip = t.cont // 2
        # Q: a bar from its strip to the contact on gate Q, with a poly pad over the gate line
        r.append(("m1", g.col_x(1) - strip, y_q - bar, x_q + half, y_q + bar, "Q"))
        r.append(("pc", x_q - half, y_q - half, x_q + half, y_q + half, "Q"))
        r.append(("poly", x_q - pad, y_q - pad, max(x_q + pad, g.gate_x(2) + t.gate_length // 2), y_q + pad, "Q"))
        # Q_N: the mirror image, one level up
        r.append(("m1", x_qn - half, y_qn - bar, g.col_x(3) + strip, y_qn + bar, "Q_N"))
        r.append(("pc", x_qn - half, y_qn - half, x_qn + half, y_qn + half, "Q_N"))
        r.append(("poly", min(x_qn - pad, g.gate_x(1) - t.gate_length // 2), y_qn - pad, x_qn + pad, y_qn + pad, "Q_N"))
        return r

    c = Circuit(
        name=name,
        pins=[Pin("S_N", "input", 0, via_wide=True), Pin("R_N", "input", 5, via_wide=True),
              Pin("Q", "output", 2, via_wide=True), Pin("Q_N", "output", 3, via_wide=True)],
        devices=devices,
        gates=["S_N", "Q_N", "Q", "R_N"],
        nrow=["Q", "MN0", "n1", "MN1", "VSS", "MN2", "n2", "MN3", "Q_N"],
        prow=["VDD", "MP0", "Q", "MP1", "VDD", "MP2", "Q_N", "MP3", "VDD"],
        function={"Q": "!(S_N & Q_N)", "Q_N": "!(R_N & Q)"},
        sites=6,
        routes=routes,
    )
    # S_N's and R_N's contacts move away from the output strips beside their gates
    s_off = -(beside - t.gate_pitch // 2)
    c.pads = {0: (s_off, y_q, True), 3: (-s_off, y_qn, True)}
    c.pin_y = lambda g: {"S_N": y_q, "Q": y_q, "Q_N": y_qn, "R_N": y_qn}
    return c
