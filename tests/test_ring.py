from __future__ import annotations

import dataclasses
import re

import pytest

from ugateslice import library
from ugateslice.circuits import gates
from ugateslice.circuits import ring as ring_circuit
from ugateslice.circuits.ring import RingError
from ugateslice.layout import ring as ring_layout
from ugateslice.layout.shapes import Layout, Rect
from ugateslice.layout.slice import FitError
from ugateslice.template import template
from ugateslice.views import lef, spice

PORTS = ["EN", "SET_N", "RESET_N", "RING", "OUT", "VDD", "VSS"]


@pytest.fixture(scope="module")
def circuits():
    return {cell: make() for cell, make in library.CELLS.items()}


@pytest.fixture(scope="module")
def layouts(circuits):
    return {cell: library.draw(c)[0] for cell, c in circuits.items()}


def _ring(circuits, gate="ugs_nand2_1", **kw):
    return ring_circuit.ring("ring_test", circuits[gate], circuits, **kw)


def _with_function(circuit, expr):
    c = dataclasses.replace(circuit)
    c.function = {"Y": expr}
    return c


# ---- INVERTING COUNT ----

@pytest.mark.parametrize("stages", [19, 21])
def test_an_even_loop_is_refused_with_its_count(circuits, stages):
    with pytest.raises(RingError, match=f"the loop has {stages + 1} inverting stages, an even count"):
        _ring(circuits, stages=stages)


@pytest.mark.parametrize("name", list(library.RINGS))
def test_the_rings_have_twenty_stages_and_an_odd_loop(circuits, name):
    r = library.ring_circuit(name, circuits)
    assert len([i for i in r.instances if i.role == "stage"]) == ring_circuit.STAGES == 20
    assert r.inverting == 21
    assert len(r.loop) == 21


def test_a_gate_that_cannot_invert_is_refused(circuits):
    and2 = _with_function(circuits["ugs_nand2_1"], "A & B")
    cells = dict(circuits)
    cells[and2.name] = and2
    with pytest.raises(RingError, match="no level of B lets A invert"):
        ring_circuit.ring("ring_and2", and2, cells)


# ---- TIES ----

@pytest.mark.parametrize("gate, level", [("ugs_nand2_1", 1), ("ugs_nor2_1", 0)])
def test_side_input_takes_its_non_controlling_level(circuits, gate, level):
    assert ring_circuit.non_controlling(circuits[gate], "A") == {"B": level}
    r = _ring(circuits, gate)
    assert r.switching == "A" and r.ties == {"B": level}
    for inst in r.loop[:-1]:
        assert inst.nets["B"] == ("VDD" if level else "VSS"), inst.name


def test_ties_follow_the_function_and_not_the_cell_name(circuits):
    # a NAND2 circuit that claims a NOR2 function is tied low
    fake = _with_function(circuits["ugs_nand2_1"], "!(A | B)")
    assert ring_circuit.non_controlling(fake, "A") == {"B": 0}


def test_the_first_inverting_side_state_is_taken_from_all_low_up(circuits):
    # B of AOI21 inverts with A1 A2 at 00, 01 and 10; all low comes first in either listing
    aoi = circuits["ugs_aoi21_1"]
    assert ring_circuit.non_controlling(aoi, "B") == {"A1": 0, "A2": 0}
    swapped = dataclasses.replace(aoi)
    swapped.pins = [aoi.pins[1], aoi.pins[0], *aoi.pins[2:]]
    assert ring_circuit.non_controlling(swapped, "B") == {"A2": 0, "A1": 0}
    assert ring_circuit.non_controlling(aoi, "A1") == {"A2": 1, "B": 0}


@pytest.mark.parametrize("gate, level", [("ugs_nand2_1", 0), ("ugs_nor2_1", 1)])
def test_a_tie_at_the_controlling_level_is_refused(circuits, gate, level):
    with pytest.raises(RingError, match="controlling level"):
        _ring(circuits, gate, ties={"B": level})


def test_ties_that_name_other_pins_or_levels_are_refused(circuits):
    with pytest.raises(RingError, match="exactly the side inputs"):
        _ring(circuits, ties={"C": 1})
    with pytest.raises(RingError, match="a tie is 0 or 1"):
        _ring(circuits, ties={"B": 2})


def test_a_switching_pin_that_is_no_input_is_refused(circuits):
    with pytest.raises(RingError, match="Y is no input"):
        _ring(circuits, switching="Y")


def test_a_garbled_function_fails(circuits):
    bad = _with_function(circuits["ugs_nand2_1"], "!(A &")
    with pytest.raises(RingError, match="cannot read its function"):
        ring_circuit.non_controlling(bad, "A")


# ---- CONNECTIVITY ----

@pytest.mark.parametrize("name", list(library.RINGS))
def test_the_loop_closes_through_every_stage_and_the_enable(circuits, name):
    r = library.ring_circuit(name, circuits)
    stages = [i for i in r.instances if i.role == "stage"]
    enable = r.instance("enable")
    assert stages[0].nets[r.switching] == "RING"
    for a, b in zip(stages, stages[1:]):
        assert b.nets[r.switching] == a.nets["Y"], b.name
    assert enable.nets["A"] == stages[-1].nets["Y"]
    assert enable.nets["B"] == "EN" and enable.nets["Y"] == "RING"
    assert enable.cell == "ugs_nand2_1"
    outputs = [i.nets["Y"] for i in r.loop]
    assert len(set(outputs)) == len(outputs)


@pytest.mark.parametrize("name", list(library.RINGS))
def test_the_divider_counts_from_the_tap(circuits, name):
    r = library.ring_circuit(name, circuits)
    tap = r.instance("tap")
    assert tap.cell == "ugs_inv_1"
    tap_in = next(p.name for p in circuits["ugs_inv_1"].pins if p.direction == "input")
    assert tap.nets[tap_in] == "RING"
    clock = tap.nets[next(p.name for p in circuits["ugs_inv_1"].pins if p.direction == "output")]
    flops = r.divider
    assert len(flops) == 6 and {f.cell for f in flops} == {"ugs_dffsr_a"}
    for f in flops:
        assert f.nets["CLK"] == clock, f.name
        assert f.nets["D"] == f.nets["Q_N"], f.name
        assert f.nets["SET_N"] == "SET_N" and f.nets["RESET_N"] == "RESET_N"
        clock = f.nets["Q_N"]
    buffer = r.instance("outbuf")
    assert buffer.cell == "ugs_buf_1"
    pins = {p.direction: p.name for p in circuits["ugs_buf_1"].pins}
    assert buffer.nets[pins["input"]] == flops[-1].nets["Q"]
    assert buffer.nets[pins["output"]] == "OUT"


def test_a_broken_loop_is_refused(circuits):
    r = _ring(circuits)
    instances = list(r.instances)
    k = next(n for n, i in enumerate(instances) if i.name == "stage5")
    instances[k] = dataclasses.replace(instances[k], nets={**instances[k].nets, "A": "s9"})
    with pytest.raises(RingError, match="drives 0 loop stages|drives 2 loop stages"):
        ring_circuit.loop_inversions("ring_test", instances, circuits, "A", {"B": 1})


# ---- PORTS ----

@pytest.mark.parametrize("name", list(library.RINGS))
def test_ports_in_the_bench_order_in_every_view(circuits, layouts, name):
    r = library.ring_circuit(name, circuits)
    assert list(r.ports) == PORTS
    text = spice.ring(r, {cell: c.ports for cell, c in circuits.items()})
    assert re.search(r"^\.subckt (\S+) (.*)$", text, re.M).groups() == (name, " ".join(PORTS))
    lay = ring_layout.build(r, layouts, circuits)
    assert [p.name for p in lay.ports] == PORTS
    assert [p.index for p in lay.ports] == list(range(1, 8))
    assert re.findall(r"^  PIN (\S+)$", lef.write(lay), re.M) == PORTS


def test_schematic_lines_follow_each_cells_port_order(circuits):
    r = _ring(circuits)
    lines = spice.ring(r, {cell: c.ports for cell, c in circuits.items()}).splitlines()
    assert "Xstage1 RING VDD s1 VDD VSS ugs_nand2_1" in lines
    assert "Xenable s20 EN RING VDD VSS ugs_nand2_1" in lines
    assert "Xdiv1 qn1 qn0 SET_N RESET_N q1 qn1 VDD VSS ugs_dffsr_a" in lines
    assert not any(" m=" in line for line in lines)


# ---- LAYOUT ----

@pytest.mark.parametrize("name", list(library.RINGS))
def test_column_is_as_wide_as_a_flip_flop_and_stacks_every_instance(circuits, layouts, name):
    t = template()
    r = library.ring_circuit(name, circuits)
    lay = ring_layout.build(r, layouts, circuits)
    assert lay.width == layouts["ugs_dffsr_a"].width
    assert lay.height == len(r.instances) * t.height


def _router(width=4800, height=3780):
    lay = Layout("probe", width, height)
    return lay, ring_layout.Router(lay)


def test_wiring_at_the_metal2_space_passes_and_5_nm_closer_fails():
    t = template()
    lay, route = _router()
    route.wire("a", 2, 500, 1500)
    x = t.track_x(2) + t.m2_width // 2 + t.m2_space
    lay.rects.append(Rect("m2", x, 500, x + t.m2_width, 1500, "b"))
    route.check()
    lay.rects.append(Rect("m2", x - 5, 1600, x + t.m2_width, 2500, "b"))
    route.wire("a", 2, 1600, 2500)
    with pytest.raises(FitError, match="closer than 0.21 um"):
        route.check()


def test_metal_of_the_same_net_may_touch():
    lay, route = _router()
    route.wire("a", 2, 500, 1500)
    route.wire("a", 2, 1400, 2500)
    route.check()


def test_metal3_within_half_a_space_of_a_side_fails():
    t = template()
    lay, route = _router()
    route.lane("a", 1050, [1, 3])
    route.check()
    lay, route = _router()
    route.lane("a", 1050, [0, 2])
    with pytest.raises(FitError, match="to a side"):
        route.check()
    assert t.track_x(0) - route.reach() < t.half_space(t.m3_space) <= t.track_x(1) - route.reach()


def test_cuts_at_their_space_pass_and_5_nm_closer_fail():
    t = template()
    lay, route = _router()
    pitch = t.via2 + t.via2_space
    route.via2("a", 2, 1000)
    route.via2("b", 2, 1000 + pitch)
    route.check()
    route.via2("c", 2, 1000 + 2 * pitch - 5)
    with pytest.raises(FitError, match="via2 cut"):
        route.check()
