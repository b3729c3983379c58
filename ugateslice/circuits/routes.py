from __future__ import annotations


def output_jog(g, net: str, x_from: int, x_to: int, in_nmos_row: bool) -> list[tuple]:
    """Metal1 from the uncontacted middle column of one row to the contacted output of the other.

    The output strip of the other row's contacted column continues through the gap over the
    series node (which has no contact), and a 0.29 um jog joins it to the output contact of
    this row. The pin's via sits on the jog.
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


def jog_centre(g, in_nmos_row: bool) -> int:
    t = g.t
    jog_h = t.via1 + 2 * t.via1_m1_end
    return g.strip_top_n() - jog_h // 2 if in_nmos_row else g.strip_bottom_p() + jog_h // 2
