from __future__ import annotations

import os
import re
from collections import Counter
from pathlib import Path

import pytest

from ugateslice import kit, library
from ugateslice.circuits import dff, gates
from ugateslice.layout import column, magic, row
from ugateslice.layout import slice as slice_layout
from ugateslice.layout.shapes import Layout, Port
from ugateslice.layout.slice import FitError
from ugateslice.template import template, um
from ugateslice.views import lef, spice, verilog

CASES = Path(__file__).resolve().parent / "cases" / "writers"
LEF_LAYER = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4"}


def _nm(text: str) -> int:
    return int(round(float(text) * 1000))


def _lef(text: str) -> dict:
    """The parts of a one-macro LEF these tests read: header, pins (with their rects) and OBS rects."""
    macro = re.search(r"^MACRO (\S+)$(.*?)^END \1$", text, re.M | re.S)
    assert macro, "no MACRO ... END block"
    body = macro.group(2)
    out = {"name": macro.group(1), "body": body, "pins": {}, "obs": []}
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;$", body, re.M)
    out["size"] = (_nm(size.group(1)), _nm(size.group(2))) if size else None
    cls = re.search(r"^  CLASS (\S+) ;$", body, re.M)
    out["class"] = cls.group(1) if cls else None

    def rects(block: str) -> list[tuple]:
        found, layer = [], None
        for line in block.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                assert words[-1] == ";", line
                found.append((layer, *(_nm(w) for w in words[1:5])))
        return found

    for m in re.finditer(r"^  PIN (\S+)$(.*?)^  END \1$", body, re.M | re.S):
        block = m.group(2)
        fields = dict(re.findall(r"^    (DIRECTION|USE|SHAPE) (\S+) ;$", block, re.M))
        out["pins"][m.group(1)] = {**fields, "rects": rects(block)}
    obs = re.search(r"^  OBS$(.*?)^  END$", body, re.M | re.S)
    out["obs"] = rects(obs.group(1)) if obs else None
    return out


def _magic_types() -> set[str]:
    """Every type name and alias of the kit's Magic tech file (its `types` section)."""
    path = Path(os.environ["PDK_ROOT"]) / kit.KIT / "libs.tech/magic/ihp-sg13g2.tech"
    section = re.search(r"^types\s*$(.*?)^end\s*$", path.read_text(), re.M | re.S).group(1)
    names = set()
    for line in section.splitlines():
        words = line.split()
        if len(words) == 2 and not words[0].startswith("#"):
            names.update(words[1].split(","))
    return names


def _lef_layers() -> set[str]:
    path = Path(os.environ["PDK_ROOT"]) / kit.KIT / kit.TECH_LEF
    return set(re.findall(r"^LAYER\s+(\S+)\s*$", path.read_text(), re.M))


# ---- SPICE ----

def test_spice_subckt_of_nand2():
    c = gates.nand2()
    lines = spice.subckt(c).splitlines()
    assert lines[0].startswith("* ") and "ugateslice.views.spice" in lines[0]
    assert lines[1] == f".subckt {c.name} A B Y VDD VSS"
    assert lines[-1] == ".ends"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 4
    by_name = {words[0]: words for words in devices}
    for d in c.devices:
        words = by_name[f"X{d.name}"]
        assert words[1:4] == [d.drain, d.gate, d.source]
        assert words[4] == ("VSS" if d.kind == "n" else "VDD")
        assert words[5] == ("sg13_lv_nmos" if d.kind == "n" else "sg13_lv_pmos")
        params = dict(w.split("=") for w in words[6:])
        assert params["w"].endswith("u") and _nm(params["w"][:-1]) == d.w_nm
        assert params["l"].endswith("u") and _nm(params["l"][:-1]) == d.l_nm


@pytest.mark.parametrize("make", [gates.aoi21, gates.oai21])
def test_spice_subckt_of_three_input_gates(make):
    c = make()
    lines = spice.subckt(c).splitlines()
    assert lines[1] == f".subckt {c.name} A1 A2 B Y VDD VSS"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 6
    assert all(words[-1] == "m=1" for words in devices)
    widths = {words[0]: _nm(words[6].removeprefix("w=").removesuffix("u")) for words in devices}
    assert widths == {f"X{d.name}": d.w_nm for d in c.devices}


# ---- LEF ----

def test_lef_of_nand2_slice():
    t = template()
    lay = slice_layout.build(gates.nand2())
    text = lef.write(lay)
    assert text.splitlines()[0].startswith("# ") and "ugateslice.views.lef" in text.splitlines()[0]
    parsed = _lef(text)
    assert parsed["name"] == "ugs_nand2_1"
    assert parsed["class"] == "BLOCK"
    assert parsed["size"] == (4 * t.site_width, t.height)
    assert re.search(r"^  SIZE 1\.92 BY 3\.78 ;$", parsed["body"], re.M)
    pins = parsed["pins"]
    assert list(pins) == ["A", "B", "Y", "VDD", "VSS"]
    assert pins["VDD"]["USE"] == "POWER" and {r[0] for r in pins["VDD"]["rects"]} == {"Metal1"}
    assert pins["VSS"]["USE"] == "GROUND" and {r[0] for r in pins["VSS"]["rects"]} == {"Metal1"}
    for name in ("A", "B", "Y"):
        assert pins[name]["USE"] == "SIGNAL"
        assert pins[name]["rects"] and {r[0] for r in pins[name]["rects"]} == {"Metal2"}
    assert pins["A"]["DIRECTION"] == "INPUT" and pins["Y"]["DIRECTION"] == "OUTPUT"
    assert parsed["obs"], "no OBS section, or an empty one"
    assert {"Metal1", "Metal2"} <= _lef_layers()

    drawn = Counter((LEF_LAYER[r.layer], r.x0, r.y0, r.x1, r.y1) for r in lay.on(*LEF_LAYER))
    written = Counter(parsed["obs"])
    for p in pins.values():
        written.update(p["rects"])
    assert written == drawn


def _small_layout() -> Layout:
    lay = Layout("ugs_small", 960, 3780)
    pin = lay.add("m2", 140, 1340, 340, 2060, "A")
    lay.add("m1", 400, 1000, 560, 2000, "n1")
    lay.ports.append(Port("A", pin, "input", "signal", 1))
    return lay


def test_lef_of_a_small_layout_is_the_expected_text():
    expected = (CASES / "small.lef").read_text()
    assert expected.startswith("# ")
    expected = expected.split("\n", 1)[1]    # the case file's own first line says what it is for
    assert lef.write(_small_layout()) == expected


# ---- MAGIC TCL ----

def test_magic_tcl_paints_every_rect_in_kit_layer_names():
    lay = slice_layout.build(gates.nand2())
    text = magic.tcl(lay, "ugateslice.layout.slice")
    lines = text.splitlines()
    assert lines[0].startswith("# ") and "ugateslice.layout.slice" in lines[0]

    box = re.compile(r"^box (-?[0-9.]+)um (-?[0-9.]+)um (-?[0-9.]+)um (-?[0-9.]+)um$")
    painted = Counter()
    labels = []
    for i, line in enumerate(lines):
        m = box.match(line)
        if not m:
            continue
        coords = tuple(_nm(v) for v in m.groups())
        nxt = lines[i + 1].split()
        if nxt[0] == "paint":
            painted[(nxt[1], *coords)] += 1
        elif nxt[0] == "label":
            labels.append((coords, lines[i + 1], lines[i + 2]))
    assert painted == Counter((r.layer, r.x0, r.y0, r.x1, r.y1) for r in lay.rects)
    kit_types = _magic_types()
    assert {layer for layer, *_ in painted} <= kit_types
    assert {"ndiff", "pdiff", "poly", "ndc", "pdc", "ptap", "ntap", "m1", "via1", "m2"} <= kit_types

    assert len(labels) == len(lay.ports)
    for p, (coords, label, make) in zip(lay.ports, labels):
        assert coords == (p.rect.x0, p.rect.y0, p.rect.x1, p.rect.y1)
        assert label == f"label {p.name} c {p.rect.layer}"
        assert make == f"port make {p.index}"

    gds = f"gds write build/gds/{lay.name}.gds"
    assert gds in lines
    last_draw = max(i for i, line in enumerate(lines) if line.split()[:1] in (["paint"], ["label"], ["port"]))
    assert lines.index(gds) > last_draw
    assert [line for line in lines[lines.index(gds) + 1:] if line] == [f"save build/mag/{lay.name}.mag",
                                                                       "quit -noprompt"]


def test_magic_tcl_refuses_an_unknown_layer():
    lay = Layout("ugs_bad", 960, 3780)
    lay.add("m1", 0, 0, 960, 260, "VSS")
    lay.add("metal9", 0, 0, 480, 480)
    with pytest.raises(ValueError, match="metal9"):
        magic.tcl(lay, "test")


# ---- VERILOG ----

@pytest.mark.parametrize("make, inputs, expr", [(gates.nand2, "A, B", "!(A & B)"), (gates.nor2, "A, B", "!(A | B)"),
                                                 (gates.aoi21, "A1, A2, B", "!((A1 & A2) | B)"),
                                                 (gates.oai21, "A1, A2, B", "!((A1 | A2) & B)")])
def test_verilog_module(make, inputs, expr):
    c = make()
    lines = verilog.module(c).splitlines()
    assert lines[0].startswith("// ") and "ugateslice.views.verilog" in lines[0]
    assert f"module {c.name} ({inputs}, Y);" in lines
    assert f"  input {inputs};" in lines
    assert "  output Y;" in lines
    assert f"  assign Y = {expr};" in lines
    assert lines[-1] == "endmodule"


CHECKS = [("setup_rising", "D", "CLK", "rise", 0.12), ("setup_rising", "D", "CLK", "fall", 0.07),
          ("hold_rising", "D", "CLK", "rise", -0.01), ("hold_rising", "D", "CLK", "fall", 0.03),
          ("recovery_rising", "SET_N", "CLK", "rise", -0.005), ("removal_rising", "SET_N", "CLK", "rise", 0.034),
          ("min_pulse_width", "CLK", "CLK", "rise", 0.2), ("min_pulse_width", "CLK", "CLK", "fall", 0.27),
          ("min_pulse_width", "SET_N", "SET_N", "fall", 0.17)]


def test_flip_flop_timing_checks_take_the_greater_limit_and_keep_a_negative_one():
    lines = verilog.timing_checks(CHECKS)
    assert "    $setup(D, posedge CLK, 0.1200);" in lines
    assert "    $hold(posedge CLK, D, 0.0300);" in lines
    assert "    $recovery(posedge SET_N, posedge CLK, -0.0050);" in lines
    assert "    $removal(posedge SET_N, posedge CLK, 0.0340);" in lines
    assert "    $width(posedge CLK, 0.2000);" in lines and "    $width(negedge CLK, 0.2700);" in lines
    assert "    $width(negedge SET_N, 0.1700);" in lines


def test_worst_limit_in_both_orders():
    assert verilog.worst([0.1, 0.2]) == 0.2
    assert verilog.worst([0.2, 0.1]) == 0.2
    with pytest.raises(ValueError):
        verilog.worst([])


def test_flip_flop_module_carries_delays_and_checks():
    c = dff.dffsr_a()
    text = verilog.module(c, arcs={("CLK", "Q"): (0.35, 0.42)}, source="a library", checks=CHECKS)
    assert "    (CLK => Q) = (0.3500, 0.4200);" in text.splitlines()
    assert text.index("(CLK => Q)") < text.index("$setup") < text.index("endspecify")


# ---- COLUMNS ----

# what each drawn layer of a column joins: a via joins the metals below and above it
JOINS = {"m1": {"m1"}, "via1": {"m1", "m2"}, "m2": {"m2"}, "via2": {"m2", "m3"}, "m3": {"m3"},
         "via3": {"m3", "m4"}, "m4": {"m4"}}


def _nand2_column() -> tuple[Layout, Layout]:
    sl = slice_layout.build(gates.nand2())
    return sl, column.stack("ugs_col3_nand2", sl, 3)


def _rails(col: Layout, net: str) -> list:
    port = next(p for p in col.ports if p.name == net)
    return sorted((r for r in (port.rect, *port.more) if r.layer == "m1"), key=lambda r: r.y0)


def _edge_vias(col: Layout, edge: column.RailEdge) -> Counter:
    """Vias of the edge's supply that lie within the rails at that edge, by layer."""
    t = template()
    y0, y1 = edge.y - t.rail_width, edge.y + t.rail_width
    return Counter(r.layer for r in col.rects
                   if r.layer in column.VIAS and r.net == edge.net and y0 <= r.y0 and r.y1 <= y1)


def _groups(col: Layout) -> dict[tuple, int]:
    """A group number for every metal and via shape, shared by shapes that touch on a common layer."""
    shapes = [r for r in col.rects if r.layer in JOINS]
    parent = list(range(len(shapes)))

    def root(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(shapes):
        for j in range(i):
            b = shapes[j]
            if JOINS[a.layer] & JOINS[b.layer] and a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1:
                parent[root(i)] = root(j)
    return {(r.layer, r.x0, r.y0, r.x1, r.y1): root(i) for i, r in enumerate(shapes)}


def test_column_of_three_nand2_slices():
    t = template()
    sl, col = _nand2_column()
    assert col.height == 3 * t.height
    assert um(col.height) == "11.34"
    assert col.width == sl.width
    assert [p.name for p in col.ports] == ["A_0", "B_0", "Y_0", "A_1", "B_1", "Y_1", "A_2", "B_2", "Y_2",
                                           "VDD", "VSS"]
    assert [p.index for p in col.ports] == list(range(1, 12))

    # slice 1 is slice 0 mirrored about its top edge, slice 2 is slice 0 moved up by two heights
    h, w = t.height, t.rail_width
    assert [(r.y0, r.y1) for r in _rails(col, "VDD")] == [(h - w, h), (h, h + w), (3 * h - w, 3 * h)]
    assert [(r.y0, r.y1) for r in _rails(col, "VSS")] == [(0, w), (2 * h - w, 2 * h), (2 * h, 2 * h + w)]
    drawn = Counter((r.layer, r.x0, r.y0, r.x1, r.y1) for r in col.rects)
    for r in sl.rects:
        assert drawn[(r.layer, r.x0, r.y0, r.x1, r.y1)] >= 1, r
        assert drawn[(r.layer, r.x0, 2 * h - r.y1, r.x1, 2 * h - r.y0)] >= 1, r
        assert drawn[(r.layer, r.x0, r.y0 + 2 * h, r.x1, r.y1 + 2 * h)] >= 1, r
    assert {r.layer for r in col.rects} <= _magic_types()


@pytest.mark.parametrize("name", list(library.COLUMNS))
def test_column_has_one_via_a_layer_on_each_rail_edge(name):
    t = template()
    cell, copies = library.COLUMNS[name]
    col = column.stack(name, library.draw(library.CELLS[cell]())[0], copies)
    assert copies == 3
    edges = column.rail_edges(copies, t.height)
    assert [(e.net, e.shared) for e in edges] == [("VSS", False), ("VDD", True), ("VSS", True), ("VDD", False)]
    for edge in edges:
        wanted = column.STACK[column.STRAP_LAYER[edge.net]]
        assert _edge_vias(col, edge) == Counter(wanted), (edge, _edge_vias(col, edge))
        if edge.shared:
            centres = {((r.y0 + r.y1) // 2) for r in col.rects if r.layer in wanted and r.net == edge.net
                       and abs(r.y0 - edge.y) < t.rail_width}
            assert centres == {edge.y}, edge


@pytest.mark.parametrize("name", ["ugs_col3_nand2", "ugs_col3_aoi21", "ugs_col3_rslatch_b"])
def test_straps_join_every_rail_of_their_net(name):
    cell, copies = library.COLUMNS[name]
    col = column.stack(name, library.draw(library.CELLS[cell]())[0], copies)
    group = _groups(col)
    roots = {}
    for net, layer in column.STRAP_LAYER.items():
        straps = [r for r in col.rects if r.net == net and r.layer == layer and (r.y0, r.y1) == (0, col.height)]
        assert len(straps) == 1, net
        roots[net] = {group[(r.layer, r.x0, r.y0, r.x1, r.y1)] for r in (*_rails(col, net), *straps)}
        assert len(roots[net]) == 1, f"{net} falls into {len(roots[net])} pieces"
    assert roots["VDD"] != roots["VSS"]


def test_a_second_via_on_a_shared_rail_edge_is_refused():
    # the placement of D20: one Via1 on each half of the merged VSS rail, 0.26 um apart
    t = template()
    _, col = _nand2_column()
    via = next(r for r in col.rects if r.layer == "via1" and r.net == "VSS" and r.y0 < 2 * t.height < r.y1)
    lower = via.moved(0, -t.rail_width // 2)
    upper = via.moved(0, t.rail_width // 2)
    col.rects.remove(via)
    assert column.clash([lower], col) == ""
    col.rects.append(lower)
    assert "via1 cut" in column.clash([upper], col) and "0.07 um" in column.clash([upper], col)
    col.rects.append(upper)
    assert _edge_vias(col, column.rail_edges(3, t.height)[2])["via1"] == 2


@pytest.mark.parametrize("short, track", [(0, 1), (5, 3)])
def test_vdd_via_stack_keeps_the_metal2_space(short, track):
    # Metal2 beside the VDD pad of track 1 at Mn.b, then 5 nm closer: the strap moves on
    t = template()
    sl = slice_layout.build(gates.aoi21())
    x = t.track_x(1) + t.m2_width // 2 + t.m2_space - short
    sl.add("m2", x, t.height - 600, x + t.m2_width, t.height - 400, "n9")
    col = column.stack("ugs_col3_near", sl, 3)
    vdd = next(r for r in col.rects if r.layer == "m4")
    assert (vdd.x0 + vdd.x1) // 2 == t.track_x(track)


def test_a_slice_with_no_room_for_the_vdd_strap_names_the_cell():
    # a Metal3 lane across the slice on its VDD rail, as a flip-flop's top lane would be
    t = template()
    sl = slice_layout.build(gates.aoi21())
    sl.add("m3", 0, t.height - t.rail_width, sl.width, t.height - t.rail_width + t.m3_width, "n9")
    with pytest.raises(FitError, match=r"ugs_col3_full: no Metal2 track of ugs_aoi21_1 takes the VDD strap"):
        column.stack("ugs_col3_full", sl, 3)


def test_column_lef_holds_every_metal_rect():
    _, col = _nand2_column()
    parsed = _lef(lef.write(col))
    assert parsed["size"] == (col.width, col.height)
    assert {r[0] for r in parsed["pins"]["VSS"]["rects"]} == {"Metal1", "Metal2"}
    assert {r[0] for r in parsed["pins"]["VDD"]["rects"]} == {"Metal1", "Metal2", "Metal3", "Metal4"}
    assert {"Metal3", "Metal4"} <= _lef_layers()
    drawn = Counter((LEF_LAYER[r.layer], r.x0, r.y0, r.x1, r.y1) for r in col.on(*LEF_LAYER))
    written = Counter(parsed["obs"])
    for p in parsed["pins"].values():
        written.update(p["rects"])
    assert written == drawn


def test_free_track_refuses_a_slice_full_of_pins():
    t = template()
    lay = Layout("ugs_full", 2 * t.site_width, t.height)
    for index, k in enumerate(range(2), start=1):
        x = t.track_x(k)
        pin = lay.add("m2", x - t.m2_width // 2, 1340, x + t.m2_width // 2, 2060, f"P{k}")
        lay.ports.append(Port(f"P{k}", pin, "input", "signal", index))
    with pytest.raises(ValueError, match="ugs_full"):
        column.free_track(lay)
    lay.ports.pop()
    lay.rects.pop()
    assert column.free_track(lay) == 1


@pytest.mark.parametrize("gap, free", [(0, 1), (-5, 2)])
def test_free_track_keeps_the_metal2_space_from_inner_wiring(gap, free):
    # Metal2 of no pin, as a flip-flop's wiring, takes its track; a strap keeps Mn.b from it
    t = template()
    lay = Layout("ugs_inner", 3 * t.site_width, t.height)
    lay.add("m2", t.track_x(0) - t.m2_width // 2, 0, t.track_x(0) + t.m2_width // 2, t.height, "n0")
    edge = t.track_x(1) - t.m2_width // 2 - t.m2_space - gap
    lay.add("m2", edge - t.m2_width, 0, edge, t.height, "n1")
    assert column.free_track(lay) == free


# ---- ROWS ----

def test_row_of_a_slice_and_its_mirror():
    t = template()
    sl = slice_layout.build(gates.nand2())
    r = row.place("ugs_row_nand2_nand2my", [(sl, False), (sl, True)])
    assert (r.width, r.height) == (2 * sl.width, sl.height)
    assert [p.name for p in r.ports] == ["A_0", "B_0", "Y_0", "A_1", "B_1", "Y_1", "VDD", "VSS"]
    ports = {p.name: p for p in r.ports}
    # the mirror's A sits as far from the row's right edge as slice 0's A from its left edge
    a0, a1 = ports["A_0"].rect, ports["A_1"].rect
    assert (a1.x0, a1.x1) == (r.width - a0.x1, r.width - a0.x0)
    assert (a1.y0, a1.y1) == (a0.y0, a0.y1)
    assert t.on_track((a1.x0 + a1.x1) // 2)
    for net, y in (("VDD", t.height - t.rail_width), ("VSS", 0)):
        rails = [ports[net].rect, *ports[net].more]
        assert sorted((q.x0, q.x1) for q in rails) == [(0, sl.width), (sl.width, r.width)]
        assert {q.y0 for q in rails} == {y}
    nets = {q.net for q in r.rects if q.net}
    assert {"A_0", "A_1", "Y_0", "Y_1", "VDD", "VSS"} <= nets
    assert "A" not in nets and "Y" not in nets


def test_row_places_a_second_cell_to_the_right():
    sl, other = slice_layout.build(gates.nand2()), slice_layout.build(gates.nor2())
    r = row.place("ugs_row_nand2_nor2", [(sl, False), (other, False)])
    ports = {p.name: p for p in r.ports}
    b = {p.name: p for p in other.ports}["B"].rect
    assert (ports["B_1"].rect.x0, ports["B_1"].rect.x1) == (b.x0 + sl.width, b.x1 + sl.width)


def test_row_refuses_unequal_heights_and_no_slices():
    sl = slice_layout.build(gates.nand2())
    short = Layout("ugs_short", sl.width, sl.height - template().m1_pitch)
    with pytest.raises(ValueError, match="unequal height"):
        row.place("ugs_row_bad", [(sl, False), (short, False)])
    with pytest.raises(ValueError, match="at least one slice"):
        row.place("ugs_row_empty", [])


def test_spice_array_names_each_slice():
    text = spice.array("ugs_row_x", [("ugs_nand2_1", ["A", "B", "Y", "VDD", "VSS"]),
                                     ("ugs_nor2_1", ["A", "B", "Y", "VDD", "VSS"])])
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by ugateslice.views.spice")
    assert lines[1] == ".subckt ugs_row_x A_0 B_0 Y_0 A_1 B_1 Y_1 VDD VSS"
    assert lines[2] == "X0 A_0 B_0 Y_0 VDD VSS ugs_nand2_1"
    assert lines[3] == "X1 A_1 B_1 Y_1 VDD VSS ugs_nor2_1"
    assert lines[4] == ".ends"


def test_verilog_array_renames_each_slice_of_its_own_cell():
    text = verilog.array("ugs_row_x", [gates.nand2(), gates.nor2()])
    assert "module ugs_row_x (A_0, B_0, Y_0, A_1, B_1, Y_1);" in text
    assert "  assign Y_0 = !(A_0 & B_0);" in text
    assert "  assign Y_1 = !(A_1 | B_1);" in text
