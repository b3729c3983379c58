"""The slice template (R1): every slice number, derived from kit.py.

All lengths are integer nm on the kit's 5 nm grid. The README's template table is written
from table_rows(); a test holds the two equal.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from . import kit

# The one choice of the template that no kit rule fixes: where the NWell edge sits between
# the rows. 1.70 um splits the 1.86 um of device height into a 0.74 um nMOS row and a
# 1.12 um pMOS row (fit study, README section 4).
NWELL_EDGE_NM = 1700


def ceil_grid(value: int, grid: int) -> int:
    return -(-value // grid) * grid


@dataclass(frozen=True)
class Template:
    grid: int
    site_width: int
    height: int
    m1_pitch: int
    m1_width: int
    m2_pitch: int
    m2_width: int
    track_offset: int
    rail_width: int
    tap_cont_y: int
    tap_height: int
    gate_length: int
    gate_pitch: int
    sd_extension: int
    side_margin: int
    nmos_bottom: int
    pmos_top: int
    nwell_edge: int
    nwell_overhang: int
    pc_y: int
    nmos_max_w: int
    pmos_max_w: int
    # contact, via and enclosure values the drawing uses, from the kit
    cont: int
    cont_act_enc: int
    cont_poly_enc: int
    cont_m1_end: int
    cont_gate_space: int
    cont_poly_act_space: int
    poly_endcap: int
    poly_act_space: int
    poly_space: int
    act_space: int
    m1_space: int
    m1_min_area: int
    via1: int
    via1_m1_enc: int
    via1_m1_end: int
    via1_m2_enc: int
    via1_m2_end: int
    via1_space: int
    m2_min_area: int
    m2_space: int
    # Metal3 and Via2, for the flip-flops' lanes and a column's VDD via stacks
    m3_pitch: int
    m3_width: int
    m3_space: int
    m3_min_area: int
    via2: int
    via2_enc: int
    via2_end: int
    via2_space: int
    # Via3 and Metal4, which only a column's VDD strap uses
    via3: int
    via3_enc: int
    via3_end: int
    via3_space: int
    m4_pitch: int
    m4_width: int
    m4_space: int
    m4_min_area: int

    def track_x(self, k: int) -> int:
        """Centre of Metal2 port track k (x = offset + k pitch)."""
        return self.track_offset + k * self.m2_pitch

    def on_track(self, x_centre: int) -> bool:
        return (x_centre - self.track_offset) % self.m2_pitch == 0

    def half_space(self, space: int) -> int:
        """Half of a spacing rule, rounded up to the grid. A shape that keeps it from a slice's edge
        keeps the whole space from its mirror image in the neighbouring slice."""
        return ceil_grid(-(-space // 2), self.grid)

    def width(self, sites: int) -> int:
        return sites * self.site_width


@lru_cache(maxsize=None)
def template() -> Template:
    r = kit.rule_nm
    grid = kit.manufacturing_grid()
    site_w, site_h = kit.core_site()
    m1 = kit.routing_layer("Metal1")
    m2 = kit.routing_layer("Metal2")
    m3 = kit.routing_layer("Metal3")
    m4 = kit.routing_layer("Metal4")
    if site_h % m1["pitch"]:
        raise kit.KitError(f"CoreSite height {site_h} nm is not a whole number of Metal1 pitches")
    if m2["pitch"] != site_w:
        raise kit.KitError("Metal2 pitch differs from the CoreSite width; the track rule needs them equal")
    if m4["pitch"] != m2["pitch"] or m4["horizontal"]:
        raise kit.KitError("Metal4 is not vertical at the Metal2 pitch; a column's VDD strap stands on a Metal2 track")

    cont = r("Cnt_a")
    cont_act_enc = r("Cnt_c")
    m1_end = r("M1_c1")
    # tap contacts half of Cnt.b from the edge, so a mirrored neighbour's row keeps Cnt.b
    tap_cont_y = ceil_grid(-(-r("Cnt_b") // 2), grid)
    tap_height = tap_cont_y + cont + cont_act_enc
    rail_width = tap_cont_y + cont + r("V1_c")   # covers the tap contacts and a strap's via (V1.c)
    poly_endcap = r("Gat_c")
    poly_act_space = r("Gat_d")
    # a row keeps from the tap row: Act.b; its gates' end caps plus Gat.d; and the pSD rules
    # of a gate (pSD.j for nMOS from the ptap's pSD, which Magic grows by pSD.c1; pSD.i for
    # pMOS, whose pSD stops pSD.d1 short of the ntap)
    nmos_bottom = tap_height + max(r("Act_b"), poly_endcap + poly_act_space, r("pSD_c1") + r("pSD_j"))
    pmos_top = site_h - tap_height - max(r("Act_b"), poly_endcap + poly_act_space, r("pSD_d1") + r("pSD_i"))
    nmos_max_w = NWELL_EDGE_NM - r("NW_d") - nmos_bottom
    pmos_max_w = pmos_top - (NWELL_EDGE_NM + r("NW_c"))
    return Template(
        grid=grid,
        site_width=site_w,
        height=site_h,
        m1_pitch=m1["pitch"],
        m1_width=m1["width"],
        m2_pitch=m2["pitch"],
        m2_width=m2["width"],
        track_offset=m2["pitch"] // 2,
        rail_width=rail_width,
        tap_cont_y=tap_cont_y,
        tap_height=tap_height,
        gate_length=r("Gat_a"),
        gate_pitch=r("Gat_a") + 2 * r("Cnt_f") + cont,
        sd_extension=cont // 2 + cont_act_enc,
        side_margin=ceil_grid(r("Act_b") // 2 + r("Act_b") % 2, grid),
        nmos_bottom=nmos_bottom,
        pmos_top=pmos_top,
        nwell_edge=NWELL_EDGE_NM,
        nwell_overhang=r("NW_e"),
        pc_y=NWELL_EDGE_NM,
        nmos_max_w=nmos_max_w,
        pmos_max_w=pmos_max_w,
        cont=cont,
        cont_act_enc=cont_act_enc,
        cont_poly_enc=r("Cnt_d"),
        cont_m1_end=m1_end,
        cont_gate_space=r("Cnt_f"),
        cont_poly_act_space=r("Cnt_e"),
        poly_endcap=poly_endcap,
        poly_act_space=poly_act_space,
        poly_space=r("Gat_b"),
        act_space=r("Act_b"),
        m1_space=r("M1_b"),
        m1_min_area=int(round(kit.rules()["M1_d"] * 1e6)),
        via1=r("V1_a"),
        via1_m1_enc=r("V1_c"),
        via1_m1_end=r("V1_c1"),
        via1_m2_enc=r("Vn_c"),
        via1_m2_end=r("Vn_c1"),
        via1_space=r("V1_b"),
        m2_min_area=int(round(kit.rules()["Mn_d"] * 1e6)),
        m2_space=r("Mn_b"),
        m3_pitch=m3["pitch"],
        m3_width=m3["width"],
        m3_space=r("Mn_b"),
        m3_min_area=int(round(kit.rules()["Mn_d"] * 1e6)),
        via2=r("Vn_a"),
        via2_enc=r("Vn_c"),
        via2_end=r("Vn_c1"),
        via2_space=r("Vn_b"),
        via3=r("Vn_a"),
        via3_enc=r("Vn_c"),
        via3_end=r("Vn_c1"),
        via3_space=r("Vn_b"),
        m4_pitch=m4["pitch"],
        m4_width=m4["width"],
        m4_space=r("Mn_b"),
        m4_min_area=int(round(kit.rules()["Mn_d"] * 1e6)),
    )


def um(value_nm: int) -> str:
    """nm as um text with no trailing zeros beyond the 5 nm grid."""
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text not in ("-0", "") else "0"


def table_rows() -> list[tuple[str, str, str]]:
    """(item, value, derivation) rows of the README's template table."""
    t = template()
    return [
        ("height", f"{um(t.height)} um", f"the kit's CoreSite height, {t.height // t.m1_pitch} Metal1 pitches"),
        ("width", f"n x {um(t.site_width)} um", "the CoreSite width, equal to the Metal2 pitch"),
        ("Metal2 port tracks", f"x = {um(t.track_offset)} + k x {um(t.m2_pitch)} um", "half a Metal2 pitch from the left edge"),
        ("gate pitch", f"{um(t.gate_pitch)} um", "Gat.a + 2 Cnt.f + Cnt.a: a contacted pitch"),
        ("gate length", f"{um(t.gate_length)} um", "Gat.a"),
        ("VSS rail", f"Metal1, y 0 to {um(t.rail_width)} um", "tap contacts + V1.c, inside the slice"),
        ("VDD rail", f"Metal1, y {um(t.height - t.rail_width)} to {um(t.height)} um", "as VSS, mirrored"),
        ("ptap1 row", f"Activ y 0 to {um(t.tap_height)} um, contacts on every track from y {um(t.tap_cont_y)} um",
         "Cnt.b / 2 from the edge (mirrored neighbours), Cnt.a, Cnt.c"),
        ("ntap1 row", f"Activ y {um(t.height - t.tap_height)} to {um(t.height)} um, contacts on every track", "as ptap1"),
        ("nMOS row", f"Activ from y {um(t.nmos_bottom)} um, W up to {um(t.nmos_max_w)} um",
         "tap row + max(Act.b, Gat.c + Gat.d, pSD.c1 + pSD.j); NW.d below the well edge"),
        ("pMOS row", f"Activ up to y {um(t.pmos_top)} um, W up to {um(t.pmos_max_w)} um",
         "tap row + max(Act.b, Gat.c + Gat.d, pSD.d1 + pSD.i); NW.c above the well edge"),
        ("NWell", f"y {um(t.nwell_edge)} um to {um(t.nwell_overhang)} um past the top edge and each side", "NW.e around the ntap1 row"),
        ("pSD", "as Magic writes it from pdiff and ptap", "checked in the GDS by the kit's deck"),
        ("gate contacts", f"centred at y {um(t.pc_y)} um, between the rows", "Cnt.e from Activ, Cnt.d poly around"),
        ("Metal3 lanes", f"y = {um(t.m3_pitch // 2)} + k x {um(t.m3_pitch)} um, flip-flops only",
         "the Metal3 pitch of the tech LEF, half a pitch from the bottom edge"),
        ("Activ to side", f">= {um(t.side_margin)} um", "half of Act.b, so slices may also stand side by side"),
    ]


TABLE_BEGIN = "<!-- template table: generated by `python -m ugateslice.template`; a test holds it equal -->"
TABLE_END = "<!-- end of template table -->"


def markdown_table() -> str:
    lines = [TABLE_BEGIN, "", "| item | value | from |", "|---|---|---|"]
    lines += [f"| {a} | {b} | {c} |" for a, b, c in table_rows()]
    lines += ["", TABLE_END]
    return "\n".join(lines)


if __name__ == "__main__":
    import sys
    try:
        print(markdown_table())
    except kit.KitError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
