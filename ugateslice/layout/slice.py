from __future__ import annotations

import math
from dataclasses import dataclass

from ..circuits.netlist import Circuit
from ..template import Template, ceil_grid, template, um
from .shapes import Layout, Port


class FitError(ValueError):
    """A circuit that does not fit the template. The message names the cell, the row and the shortfall."""


@dataclass(frozen=True)
class Geometry:
    """Coordinates a cell's routes are written in."""
    t: Template
    width: int
    ngates: int
    ntop: int            # top of the tallest nMOS Activ
    pbot: int            # bottom of the tallest pMOS Activ
    first_col: int | None = None

    @property
    def col0(self) -> int:
        if self.first_col is not None:
            return self.first_col
        return self.width // 2 - self.ngates * self.t.gate_pitch // 2

    def col_x(self, j: int) -> int:
        return self.col0 + j * self.t.gate_pitch

    def gate_x(self, k: int) -> int:
        return self.col_x(k) + self.t.gate_pitch // 2

    def strip_top_n(self) -> int:
        return self.ntop - self.t.cont_act_enc + self.t.cont_m1_end

    def strip_bottom_p(self) -> int:
        return self.pbot + self.t.cont_act_enc - self.t.cont_m1_end


def _parse_row(c: Circuit, row: list[str], kind: str) -> list[tuple[str, str | None, str]]:
    """(left net, device or None for a break, right net) per gate column."""
    if len(row) != 2 * len(c.gates) + 1:
        raise ValueError(f"{c.name}: {kind} row has {len(row)} entries, needs {2 * len(c.gates) + 1}")
    out = []
    for k, gate in enumerate(c.gates):
        left, dev, right = row[2 * k], row[2 * k + 1], row[2 * k + 2]
        if dev == "|" or dev is None:
            out.append((left, None, right))
            continue
        d = c.device(dev)
        if d.kind != kind:
            raise ValueError(f"{c.name}: {dev} is {d.kind}MOS but stands in the {kind}MOS row")
        if d.gate != gate:
            raise ValueError(f"{c.name}: {dev} gate {d.gate} stands in the column of gate {gate}")
        if {d.drain, d.source} != {left, right}:
            raise ValueError(f"{c.name}: {dev} joins {d.drain}/{d.source}, the row gives {left}/{right}")
        out.append((left, dev, right))
    placed = [dev for _, dev, _ in out if dev]
    missing = {d.name for d in c.devices if d.kind == kind} - set(placed)
    if missing or len(placed) != len(set(placed)):
        raise ValueError(f"{c.name}: {kind}MOS row places {placed}, the circuit has {sorted(missing)} unplaced")
    return out


def check_fit(c: Circuit, t: Template) -> None:
    for d in c.devices:
        if d.w_nm % t.grid or d.l_nm % t.grid:
            raise FitError(f"{c.name}: device {d.name} W {d.w_nm} nm, L {d.l_nm} nm: not on the {t.grid} nm grid")
        room = t.nmos_max_w if d.kind == "n" else t.pmos_max_w
        if d.w_nm > room:
            row = "nMOS" if d.kind == "n" else "pMOS"
            raise FitError(f"{c.name}: {row} row, device {d.name} needs W {um(d.w_nm)} um, the row holds "
                           f"{um(room)} um: short by {um(d.w_nm - room)} um")
    span = len(c.gates) * t.gate_pitch + 2 * t.sd_extension + 2 * t.side_margin
    if span > t.width(c.sites):
        raise FitError(f"{c.name}: device row needs {um(span)} um of width, {c.sites} sites hold "
                       f"{um(t.width(c.sites))} um: short by {um(span - t.width(c.sites))} um")
    if c.col0 is not None:
        left = c.col0 - t.sd_extension
        right = c.col0 + len(c.gates) * t.gate_pitch + t.sd_extension
        if left < t.side_margin or right > t.width(c.sites) - t.side_margin:
            raise FitError(f"{c.name}: device row placed from {um(left)} to {um(right)} um leaves less than "
                           f"{um(t.side_margin)} um to a side of the {um(t.width(c.sites))} um slice")
    for p in c.pins:
        if not 0 <= p.track < c.sites:
            raise FitError(f"{c.name}: pin {p.name} on track {p.track}, the slice has tracks 0..{c.sites - 1}")


def build(c: Circuit) -> Layout:
    t = template()
    check_fit(c, t)
    nrow = _parse_row(c, c.nrow, "n")
    prow = _parse_row(c, c.prow, "p")
    width, height = t.width(c.sites), t.height
    wn = max(d.w_nm for d in c.devices if d.kind == "n")
    wp = max(d.w_nm for d in c.devices if d.kind == "p")
    g = Geometry(t, width, len(c.gates), t.nmos_bottom + wn, t.pmos_top - wp, c.col0)
    lay = Layout(c.name, width, height)

    # rails, tap rows and NWell
    lay.add("m1", 0, 0, width, t.rail_width, "VSS")
    lay.add("m1", 0, height - t.rail_width, width, height, "VDD")
    lay.add("ptap", 0, 0, width, t.tap_height, "VSS")
    lay.add("ntap", 0, height - t.tap_height, width, height, "VDD")
    half = t.cont // 2
    for k in range(c.sites):
        x = t.track_x(k)
        lay.add("ptapc", x - half, t.tap_cont_y, x + half, t.tap_cont_y + t.cont, "VSS")
        lay.add("ntapc", x - half, height - t.tap_cont_y - t.cont, x + half, height - t.tap_cont_y, "VDD")
    lay.add("nwell", -t.nwell_overhang, t.nwell_edge, width + t.nwell_overhang, height + t.nwell_overhang, "VDD")

    # A net seen in only one S/D column and on no port is a series node, left uncontacted.
    seen: dict[str, int] = {}
    for row in (nrow, prow):
        nets = [row[0][0]] + [r for _, _, r in row]
        for net in nets:
            seen[net] = seen.get(net, 0) + 1
    ports = set(c.ports)

    for kind, row in (("n", nrow), ("p", prow)):
        diff, cont = ("ndiff", "ndc") if kind == "n" else ("pdiff", "pdc")
        # y extent of each device column
        for k, (left, dev, right) in enumerate(row):
            if dev is None:
                continue
            d = c.device(dev)
            y0, y1 = (t.nmos_bottom, t.nmos_bottom + d.w_nm) if kind == "n" else (t.pmos_top - d.w_nm, t.pmos_top)
            lay.add(diff, g.col_x(k), y0, g.col_x(k + 1), y1)
        # S/D columns, one each side of a device and two at a break
        def span(w: int) -> tuple[int, int]:
            return (t.nmos_bottom, t.nmos_bottom + w) if kind == "n" else (t.pmos_top - w, t.pmos_top)

        columns: dict[int, tuple[str, dict[str, int]]] = {}
        for k, (left, dev, right) in enumerate(row):
            if dev is None:
                continue
            # the device stands right of column k and left of column k + 1
            for j, net, side in ((k, left, "right"), (k + 1, right, "left")):
                if j in columns and columns[j][0] != net:
                    raise ValueError(f"{c.name}: column {j} of the {kind}MOS row is both {columns[j][0]} and {net}")
                columns.setdefault(j, (net, {}))[1][side] = c.device(dev).w_nm
        for j, (net, widths) in sorted(columns.items()):
            x = g.col_x(j)
            y0, y1 = span(max(widths.values()))
            n0, n1 = span(min(widths.values()))
            if (n0, n1) == (y0, y1):
                lay.add(diff, x - t.sd_extension, y0, x + t.sd_extension, y1, net)
            else:
                # Past the narrower device the column keeps Gat.d from that device's gate and
                # reaches no further, which leaves the wider one more than Act.c. The contact
                # stays within the narrower device.
                reach = t.gate_pitch // 2 - t.gate_length // 2 - t.poly_act_space
                wide_left = widths["left"] > widths["right"]
                lay.add(diff, x - t.sd_extension, n0, x + t.sd_extension, n1, net)
                lay.add(diff, x - t.sd_extension if wide_left else x - reach, y0,
                        x + reach if wide_left else x + t.sd_extension, y1, net)
            if seen.get(net, 0) < 2 and net not in ports:
                continue
            cut0, cut1 = y0 + t.cont_act_enc, y1 - t.cont_act_enc
            trim = c.trim.get((kind, j), 0)
            if kind == "n":
                cut1 -= trim
            else:
                cut0 += trim
            m0, m1_ = cut0 - t.cont_m1_end, cut1 + t.cont_m1_end
            cut0, cut1 = max(cut0, n0 + t.cont_act_enc), min(cut1, n1 - t.cont_act_enc)
            if cut1 - cut0 < t.cont:
                raise FitError(f"{c.name}: {kind}MOS column {j} ({net}) trimmed by {um(trim)} um leaves "
                               f"{um(max(cut1 - cut0, 0))} um for its contact, which needs {um(t.cont)} um")
            lay.add(cont, x - half, cut0, x + half, cut1, net)
            if net == "VSS" and kind == "n":
                m0 = 0
            if net == "VDD" and kind == "p":
                m1_ = height
            lay.add("m1", x - half, m0, x + half, m1_, net)

    # poly: one vertical line per gate column, through both rows
    for k, gate in enumerate(c.gates):
        if gate is None:
            continue
        gx = g.gate_x(k)
        lay.add("poly", gx - t.gate_length // 2, t.nmos_bottom - t.poly_endcap,
                gx + t.gate_length // 2, t.pmos_top + t.poly_endcap, gate)

    # gate contacts in the gap, each joined on Metal1 to its pin's via
    pins = {p.name: p for p in c.pins}
    pad_half = half + t.cont_poly_enc
    for k, (dx, y, upright) in c.pads.items():
        gate = c.gates[k]
        gx = g.gate_x(k)
        if dx is None and gate not in pins:
            raise ValueError(f"{c.name}: the pad of gate {gate} is placed on its pin's track, and {gate} has no pin")
        cx = t.track_x(pins[gate].track) if dx is None else gx + dx
        cy = t.pc_y if y is None else y
        if cy - half - t.cont_poly_act_space < g.ntop or cy + half + t.cont_poly_act_space > g.pbot:
            raise FitError(f"{c.name}: gate contact of {gate} lies within {um(t.cont_poly_act_space)} um of Activ")
        lay.add("poly", min(gx - t.gate_length // 2, cx - pad_half), cy - pad_half,
                max(gx + t.gate_length // 2, cx + pad_half), cy + pad_half, gate)
        lay.add("pc", cx - half, cy - half, cx + half, cy + half, gate)
        if upright:
            lay.add("m1", cx - half, cy - half - t.cont_m1_end, cx + half, cy + half + t.cont_m1_end, gate)
        else:
            lay.add("m1", cx - half - t.cont_m1_end, cy - half, cx + half + t.cont_m1_end, cy + half, gate)
        if gate in pins and t.track_x(pins[gate].track) == cx:
            # Pad and via share one Metal1 rectangle, a square of the kit's minimum area where the
            # gap allows, else as tall as M1.b from the rows' strips allows and wide enough.
            room = min(cy - g.strip_top_n(), g.strip_bottom_p() - cy) - t.m1_space
            rise = min(ceil_grid(math.isqrt(t.m1_min_area), 2 * t.grid) // 2, room)
            run = ceil_grid(-(-t.m1_min_area // (2 * rise)), 2 * t.grid) // 2
            lay.add("m1", cx - run, cy - rise, cx + run, cy + rise, gate)
        elif gate in pins:
            # the join to the via is no taller than the pad or the via's Metal1, so no notch forms
            p = pins[gate]
            tx = t.track_x(p.track)
            via_h = t.via1 // 2 + (t.via1_m1_enc if p.via_wide else t.via1_m1_end)
            pad_h = half + (t.cont_m1_end if upright else 0)
            bar = min(via_h, pad_h)
            lay.add("m1", min(tx, cx), cy - bar, max(tx, cx), cy + bar, gate)

    for layer, x0, y0, x1, y1, net in (c.routes(g) if c.routes else []):
        lay.add(layer, x0, y0, x1, y1, net)

    # pins: a via on the track, Metal2 long enough for the kit's minimum area
    via_half = t.via1 // 2 + t.via1_m2_enc
    m2_len = max(t.via1 + 2 * t.via1_m2_end, -(-t.m2_min_area // t.m2_width))
    m2_len = -(-m2_len // (2 * t.grid)) * 2 * t.grid
    pin_y = c.pin_y(g) if c.pin_y else {}
    for index, p in enumerate(c.pins, start=1):
        tx = t.track_x(p.track)
        py = pin_y.get(p.name, t.pc_y)
        ex, ey = (t.via1_m1_end, t.via1_m1_enc) if p.via_wide else (t.via1_m1_enc, t.via1_m1_end)
        lay.add("m1", tx - t.via1 // 2 - ex, py - t.via1 // 2 - ey, tx + t.via1 // 2 + ex, py + t.via1 // 2 + ey, p.name)
        lay.add("via1", tx - via_half, py - via_half, tx + via_half, py + via_half, p.name)
        m2 = lay.add("m2", tx - t.m2_width // 2, py - m2_len // 2, tx + t.m2_width // 2, py + m2_len // 2, p.name)
        lay.ports.append(Port(p.name, m2, p.direction, "signal", index))
    n = len(c.pins)
    lay.ports.append(Port("VDD", lay.rects[1], "inout", "power", n + 1))
    lay.ports.append(Port("VSS", lay.rects[0], "inout", "ground", n + 2))
    return lay
