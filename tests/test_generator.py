from __future__ import annotations

import dataclasses
import itertools
import os
import re
from pathlib import Path

import pytest

from switch import SettleError, settle

from ugateslice import kit, library
from ugateslice.circuits import gates
from ugateslice.layout import column
from ugateslice.layout import slice as slice_layout
from ugateslice.layout.slice import FitError
from ugateslice.template import template, um
from ugateslice.views import __main__ as views_main

GATES = [gates.nand2, gates.nor2, gates.aoi21, gates.oai21, gates.inv, gates.buf]


@pytest.mark.parametrize("make", GATES)
def test_devices_fit_their_rows(make):
    t = template()
    c = make()
    lay = slice_layout.build(c)
    for d in c.devices:
        assert 0 < d.w_nm <= (t.nmos_max_w if d.kind == "n" else t.pmos_max_w), d
    # the drawn diffusion stays in its row: NW.d below the well edge for n, NW.c above it for p
    n_top = t.nwell_edge - kit.rule_nm("NW_d")
    p_bottom = t.nwell_edge + kit.rule_nm("NW_c")
    for r in lay.on("ndiff"):
        assert t.nmos_bottom <= r.y0 and r.y1 <= n_top, r
    for r in lay.on("pdiff"):
        assert p_bottom <= r.y0 and r.y1 <= t.pmos_top, r
    # each device body (the unnamed diffusion of a gate column) is as tall as the device's W
    bodies_n = sorted(r.y1 - r.y0 for r in lay.on("ndiff") if not r.net)
    bodies_p = sorted(r.y1 - r.y0 for r in lay.on("pdiff") if not r.net)
    assert bodies_n == sorted(d.w_nm for d in c.devices if d.kind == "n")
    assert bodies_p == sorted(d.w_nm for d in c.devices if d.kind == "p")


@pytest.mark.parametrize("make", GATES)
def test_signal_pins_are_on_their_tracks(make):
    t = template()
    c = make()
    lay = slice_layout.build(c)
    signals = [p for p in lay.ports if p.use == "signal"]
    assert [p.name for p in signals] == [p.name for p in c.pins]
    for port, pin in zip(signals, c.pins):
        assert port.rect.layer == "m2"
        x = (port.rect.x0 + port.rect.x1) // 2
        assert (port.rect.x0 + port.rect.x1) % 2 == 0
        assert t.on_track(x), f"{port.name} at x {x} nm is off the tracks"
        assert x == t.track_x(pin.track)


@pytest.mark.parametrize("make", GATES)
def test_all_rects_on_the_grid(make):
    t = template()
    lay = slice_layout.build(make())
    for r in lay.rects:
        for v in (r.x0, r.y0, r.x1, r.y1):
            assert v % t.grid == 0, r


@pytest.mark.parametrize("make", GATES)
def test_rails_span_the_width_inside_the_slice(make):
    t = template()
    lay = slice_layout.build(make())
    ports = {p.name: p for p in lay.ports}
    vss, vdd = ports["VSS"].rect, ports["VDD"].rect
    assert (vss.layer, vss.x0, vss.y0, vss.x1, vss.y1) == ("m1", 0, 0, lay.width, t.rail_width)
    assert (vdd.layer, vdd.x0, vdd.y0, vdd.x1, vdd.y1) == ("m1", 0, lay.height - t.rail_width, lay.width, lay.height)
    # only the well reaches past the edges (NW.e); everything else stays inside
    for r in lay.rects:
        if r.layer == "nwell":
            continue
        assert 0 <= r.x0 and r.x1 <= lay.width and 0 <= r.y0 and r.y1 <= lay.height, r


# --- bad input: "The generator given a circuit whose devices do not fit the template stops with a
# message naming the cell, the device row and the shortfall in um, and writes no partial layout"

def test_wide_nmos_names_cell_row_and_shortfall():
    t = template()
    with pytest.raises(FitError) as exc:
        slice_layout.build(gates.nand2(wn=900))
    msg = str(exc.value)
    assert "ugs_nand2_1" in msg
    assert "nMOS row" in msg
    assert f"{um(900 - t.nmos_max_w)} um" in msg
    assert "0.16 um" in msg


def test_wide_pmos_names_cell_row_and_shortfall():
    t = template()
    with pytest.raises(FitError) as exc:
        slice_layout.build(gates.nor2(wp=1200))
    msg = str(exc.value)
    assert "ugs_nor2_1" in msg
    assert "pMOS row" in msg
    assert f"{um(1200 - t.pmos_max_w)} um" in msg
    assert "0.08 um" in msg


def test_too_few_sites_names_the_width_shortfall():
    t = template()
    c = gates.nand2()
    span = len(c.gates) * t.gate_pitch + 2 * t.sd_extension + 2 * t.side_margin
    sites = -(-span // t.site_width) - 1
    assert sites >= 1
    c = dataclasses.replace(c, sites=sites)
    with pytest.raises(FitError) as exc:
        slice_layout.build(c)
    msg = str(exc.value)
    assert "ugs_nand2_1" in msg
    assert f"{um(span - t.width(sites))} um" in msg


def test_device_at_the_limit_fits_and_one_grid_step_past_does_not():
    t = template()
    slice_layout.build(gates.nand2(wn=t.nmos_max_w))
    slice_layout.build(gates.nor2(wp=t.pmos_max_w))
    with pytest.raises(FitError) as exc:
        slice_layout.build(gates.nand2(wn=t.nmos_max_w + t.grid))
    assert "nMOS row" in str(exc.value) and f"{um(t.grid)} um" in str(exc.value)
    assert "0.005 um" in str(exc.value)
    with pytest.raises(FitError) as exc:
        slice_layout.build(gates.nor2(wp=t.pmos_max_w + t.grid))
    assert "pMOS row" in str(exc.value) and "0.005 um" in str(exc.value)


def _add_wide_cell(monkeypatch) -> str:
    """A cell that does not fit, after the library's good ones, so their views are made first."""
    name = "ugs_nand2_wide"
    monkeypatch.setitem(library.CELLS, name, lambda: gates.nand2(name, wn=900))
    return name


def test_write_all_writes_nothing_when_a_cell_does_not_fit(monkeypatch, tmp_path):
    name = _add_wide_cell(monkeypatch)
    with pytest.raises(FitError, match=name):
        views_main.write_all(tmp_path)
    assert [p for p in tmp_path.rglob("*") if p.is_file()] == []


def test_main_reports_the_cell_and_returns_1(monkeypatch, tmp_path, capsys):
    name = _add_wide_cell(monkeypatch)
    assert views_main.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    errors = [line for line in (captured.out + captured.err).splitlines() if line.startswith("error:")]
    assert errors and any(name in line and "nMOS row" in line for line in errors), captured
    assert [p for p in tmp_path.rglob("*") if p.is_file()] == []


def test_row_plan_that_misplaces_a_device_names_it():
    c = gates.nand2()
    c = dataclasses.replace(c, nrow=["VSS", "MN1", "n1", "MN0", "Y"])
    with pytest.raises(ValueError, match="MN1"):
        slice_layout.build(c)


def test_row_plan_that_leaves_a_device_out_names_it():
    c = gates.nand2()
    c = dataclasses.replace(c, prow=["VDD", "MP0", "Y", "|", "VDD"])
    with pytest.raises(ValueError, match="MP1"):
        slice_layout.build(c)


def test_width_off_the_grid_is_refused():
    # 502 nm fits the row but lies off the kit's 5 nm grid; the drawing would be off grid too
    with pytest.raises(FitError, match="not on the 5 nm grid"):
        slice_layout.build(gates.nand2(wn=502))


def test_aoi21_row_plan_that_misplaces_a_device_names_it():
    c = dataclasses.replace(gates.aoi21(), prow=["p1", "MP0", "VDD", "MP1", "p1", "MP2", "VDD"])
    with pytest.raises(ValueError, match="MP2"):
        slice_layout.build(c)


def test_wide_oai21_b_names_cell_row_and_shortfall():
    t = template()
    with pytest.raises(FitError) as exc:
        slice_layout.build(gates.oai21(wb=t.pmos_max_w + 100))
    msg = str(exc.value)
    assert "ugs_oai21_1" in msg and "pMOS row" in msg and "MP2" in msg and "0.1 um" in msg


@pytest.mark.parametrize("make", [gates.aoi21, gates.oai21])
def test_three_input_gates_fill_five_sites(make):
    t = template()
    c = make()
    span = len(c.gates) * t.gate_pitch + 2 * t.sd_extension + 2 * t.side_margin
    assert t.width(c.sites - 1) < span <= t.width(c.sites)
    assert sorted(p.track for p in c.pins) == [1, 2, 3, 4]


# ---- CONTACT TRIM, STEPPED COLUMNS, PADS ON THEIR TRACKS ----

@pytest.mark.parametrize("make, kind", [(gates.aoi21, "p"), (gates.oai21, "n")])
def test_trimmed_contact_leaves_its_lane_m1_space(make, kind):
    t = template()
    c = make()
    lay = slice_layout.build(c)
    (_, column), trim = next(iter(c.trim.items()))
    x = slice_layout.Geometry(t, lay.width, len(c.gates), 0, 0).col_x(column)
    lane_net = "p1" if kind == "p" else "n1"
    lane = [r for r in lay.on("m1") if r.net == lane_net and r.x0 < x < r.x1]
    strip = [r for r in lay.on("m1") if r.x0 < x < r.x1 and r.x1 - r.x0 == t.cont and r.net in ("VDD", "VSS")]
    assert len(lane) == 1 and len(strip) == 1
    gap = strip[0].y0 - lane[0].y1 if kind == "p" else lane[0].y0 - strip[0].y1
    assert gap == t.m1_space


def test_contact_trimmed_below_one_cut_is_refused():
    t = template()
    c = gates.aoi21()
    c = dataclasses.replace(c, trim={("p", 1): t.pmos_max_w - 2 * t.cont_act_enc - t.cont + t.grid})
    with pytest.raises(FitError, match=r"ugs_aoi21_1: pMOS column 1 \(VDD\) trimmed"):
        slice_layout.build(c)


def test_column_between_unequal_devices_keeps_gat_d_and_act_c():
    # aoi21's Y column 2 joins A2's nMOS (0.74 um) and B's (0.30 um)
    t = template()
    c = gates.aoi21()
    lay = slice_layout.build(c)
    b_top = t.nmos_bottom + c.device("MN2").w_nm
    b_gate = next(r for r in lay.on("poly") if r.net == "B" and r.y1 - r.y0 > t.height // 2)
    a2_gate = next(r for r in lay.on("poly") if r.net == "A2" and r.y1 - r.y0 > t.height // 2)
    above = [r for r in lay.on("ndiff") if r.net == "Y" and r.y1 > b_top]
    assert above
    for r in above:
        assert b_gate.x0 - r.x1 >= kit.rule_nm("Gat_d")
        assert r.x1 - a2_gate.x1 >= kit.rule_nm("Act_c")
    for cut in (r for r in lay.on("ndc") if r.net == "Y"):
        assert cut.y1 + t.cont_act_enc <= b_top


@pytest.mark.parametrize("make", [gates.aoi21, gates.oai21])
def test_pad_on_its_track_meets_the_metal1_area(make):
    t = template()
    c = make()
    lay = slice_layout.build(c)
    for k, gate in enumerate(c.gates):
        pc = next(r for r in lay.on("pc") if r.net == gate)
        via = next(r for r in lay.on("via1") if r.net == gate)
        assert (pc.x0 + pc.x1) // 2 == (via.x0 + via.x1) // 2 == t.track_x(next(p.track for p in c.pins if p.name == gate))
        holding = [r for r in lay.on("m1") if r.net == gate and r.x0 <= via.x0 and via.x1 <= r.x1
                   and r.x0 <= pc.x0 and pc.x1 <= r.x1 and r.y0 <= pc.y0 and pc.y1 <= r.y1]
        assert any((r.x1 - r.x0) * (r.y1 - r.y0) >= t.m1_min_area for r in holding), gate


# ---- INVERTER AND BUFFER ----

def _devices(devices) -> list[tuple[str, str, dict[str, str]]]:
    return [(d.name, d.model, {"drain": d.drain, "gate": d.gate, "source": d.source, "bulk": d.bulk})
            for d in devices]


def _misses(devices, inputs: list[str], expected) -> list[tuple[int, ...]]:
    """Input rows where Y settles to another value than `expected`, or is driven to both rails."""
    misses = []
    for row in itertools.product((0, 1), repeat=len(inputs)):
        try:
            values = settle(_devices(devices), dict(zip(inputs, row)))
        except SettleError:
            misses.append(row)
            continue
        if values.get("Y") != expected(*row):
            misses.append(row)
    return misses


@pytest.mark.parametrize("make, expected", [(gates.inv, lambda a: 1 - a), (gates.buf, lambda a: a)])
def test_inverter_and_buffer_truth_tables(make, expected):
    assert _misses(make().devices, ["A"], expected) == []


def test_inverter_with_gate_and_drain_swapped_misses_its_table():
    c = gates.inv()
    swapped = [dataclasses.replace(d, drain="A", gate="Y") if d.name == "MN0" else d for d in c.devices]
    assert _misses(swapped, ["A"], lambda a: 1 - a) == [(1,)]


@pytest.mark.parametrize("device", ["MN1", "MP1"])
def test_buffer_with_a_second_stage_gate_on_a_misses_its_table(device):
    c = gates.buf()
    swapped = [dataclasses.replace(d, gate="A") if d.name == device else d for d in c.devices]
    assert _misses(swapped, ["A"], lambda a: a) == [(0,), (1,)]


def test_buffer_inner_net_joins_both_stages():
    c = gates.buf()
    first = {d.drain for d in c.devices if d.gate == "A"}
    second = {d.gate for d in c.devices if d.drain == "Y"}
    assert first == second == {"A_N"}
    assert "A_N" not in c.ports


@pytest.mark.parametrize("make", [gates.inv, gates.buf])
def test_helpers_leave_tracks_for_both_column_straps(make):
    t = template()
    lay = slice_layout.build(make())
    col = column.stack("ugs_col3_probe", lay, 3)
    vss = next(r for r in col.rects if r.layer == "m2" and r.net == "VSS" and (r.y0, r.y1) == (0, col.height))
    vdd = next(r for r in col.rects if r.layer == "m4" and r.net == "VDD")
    assert column.free_track(lay) not in {p.track for p in make().pins}
    assert (vss.x0 + vss.x1) // 2 == t.track_x(column.free_track(lay))
    assert (vdd.x0 + vdd.x1) // 2 != (vss.x0 + vss.x1) // 2


def _magic_small_well_nm() -> int:
    """The shrink by which the kit's Magic GDS reader tells a small deep-well island, read from its cifin."""
    path = Path(os.environ["PDK_ROOT"]) / kit.KIT / "libs.tech/magic/ihp-sg13g2-cifin.tech"
    found = re.search(r"templayer large_dnwell DNWELL\s+and NWELL\s+shrink (\d+)", path.read_text())
    assert found, f"no large_dnwell shrink in {path}"
    return int(found.group(1))


def test_inverter_well_survives_magics_gds_reader():
    # a well no wider than twice the reader's shrink is read back as a pnp around the pMOS
    t = template()
    shrink = _magic_small_well_nm()
    for make in (gates.inv, gates.buf):
        lay = slice_layout.build(make())
        well = next(r for r in lay.on("nwell"))
        assert well.x1 - well.x0 > 2 * shrink
    assert t.width(3) + 2 * t.nwell_overhang <= 2 * shrink
