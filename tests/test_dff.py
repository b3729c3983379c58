from __future__ import annotations

import dataclasses
import itertools
import shutil
import subprocess
from pathlib import Path

import pytest

from switch import SettleError, settle
from ugateslice.circuits import dff
from ugateslice.circuits.gates import nand3
from ugateslice.layout import dff as dff_layout
from ugateslice.layout.slice import FitError
from ugateslice.liberty import extracted
from ugateslice.template import template

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "dff"
OUTPUTS = ["g1", "g2", "g3", "g4", "Q", "Q_N"]


def devices_of(circuit) -> list[tuple[str, str, dict[str, str]]]:
    return [(d.name, d.model, {"drain": d.drain, "gate": d.gate, "source": d.source, "bulk": d.bulk})
            for d in circuit.devices]


def committed(cell: str) -> list[tuple[str, str, dict[str, str]]]:
    return extracted.read(cell, path=ROOT / "cells" / f"{cell}.spice").devices


# ---- NAND3 ----

def test_nand3_truth_table():
    devices = devices_of(nand3())
    for a, b, c in itertools.product((0, 1), repeat=3):
        values = settle(devices, {"A": a, "B": b, "C": c})
        assert values["Y"] == 1 - (a & b & c), (a, b, c)


def test_nand3_stack_from_vss_is_a_b_c():
    assert dff.read_stacks(devices_of(nand3()), ["Y"]) == {"Y": ("A", "B", "C")}


# ---- FLIP-FLOP FUNCTION ----

def run(devices, steps: list[dict[str, int]]) -> list[tuple[int, int]]:
    """(Q, Q_N) after each step; a step changes the inputs it names."""
    inputs = {"D": 0, "CLK": 0, "SET_N": 0, "RESET_N": 0}
    state: dict = {}
    seen = []
    for step in steps:
        inputs |= step
        state = settle(devices, inputs, state)
        seen.append((state["Q"], state["Q_N"]))
    return seen


SEQUENCE = [
    ({}, (1, 1)),                              # preset and clear both low
    ({"SET_N": 1}, (0, 1)),                    # clear alone
    ({"RESET_N": 1}, (0, 1)),                  # held
    ({"D": 1}, (0, 1)),                        # D moves with the clock low
    ({"CLK": 1}, (1, 0)),                      # rising edge takes D = 1
    ({"D": 0}, (1, 0)),                        # D moves with the clock high
    ({"CLK": 0}, (1, 0)),
    ({"CLK": 1}, (0, 1)),                      # rising edge takes D = 0
    ({"D": 1}, (0, 1)),
    ({"SET_N": 0}, (1, 0)),                    # preset with the clock high
    ({"SET_N": 1}, (1, 0)),
    ({"CLK": 0}, (1, 0)),
    ({"D": 0}, (1, 0)),
    ({"RESET_N": 0}, (0, 1)),                  # clear with the clock low
    ({"CLK": 1}, (0, 1)),                      # no edge is taken while cleared
    ({"RESET_N": 1}, (0, 1)),
    ({"CLK": 0, "D": 1}, (0, 1)),
    ({"CLK": 1}, (1, 0)),
]


@pytest.mark.parametrize("configuration", dff.CONFIGURATIONS)
@pytest.mark.parametrize("source", ["circuit", "schematic"])
def test_flip_flop_follows_its_truth_table(configuration, source):
    cell = f"ugs_dffsr_{configuration}"
    devices = devices_of(dff.dffsr(configuration)) if source == "circuit" else committed(cell)
    steps = [step for step, _ in SEQUENCE]
    assert run(devices, steps) == [want for _, want in SEQUENCE]


def test_cut_feedback_is_seen_by_the_truth_table():
    devices = [(n, m, dict(t, gate="Q_floating") if n.startswith("G5_") and t["gate"] == "Q_N" else t)
               for n, m, t in devices_of(dff.dffsr("a"))]
    steps = [step for step, _ in SEQUENCE]
    assert run(devices, steps) != [want for _, want in SEQUENCE]


def test_settle_refuses_a_fight():
    devices = [("MN", "sg13_lv_nmos", {"drain": "Y", "gate": "A", "source": "VSS", "bulk": "VSS"}),
               ("MP", "sg13_lv_pmos", {"drain": "Y", "gate": "B", "source": "VDD", "bulk": "VDD"})]
    with pytest.raises(SettleError, match="both rails"):
        settle(devices, {"A": 1, "B": 0})


def test_settle_refuses_an_oscillation():
    # a ring of three inverters never settles
    devices = []
    for a, y in (("n1", "n2"), ("n2", "n3"), ("n3", "n1")):
        devices += [(f"MN{a}", "sg13_lv_nmos", {"drain": y, "gate": a, "source": "VSS", "bulk": "VSS"}),
                    (f"MP{a}", "sg13_lv_pmos", {"drain": y, "gate": a, "source": "VDD", "bulk": "VDD"})]
    with pytest.raises(SettleError, match="still change"):
        settle(devices, {}, {"n1": 0, "n2": 0, "n3": 0})


# ---- STACK ORDER ----

def test_configuration_a_puts_each_feedback_next_to_vss():
    for output, feedback, others in dff.FIRST_STAGE:
        gate = next(g for g in dff.stacks("a") if g.output == output)
        assert gate.stack == (feedback, *others)


def test_configuration_b_puts_each_feedback_next_to_the_output():
    for output, feedback, others in dff.FIRST_STAGE:
        gate = next(g for g in dff.stacks("b") if g.output == output)
        assert gate.stack == (*others, feedback)


def test_configurations_share_the_output_latch():
    a, b = dff.stacks("a"), dff.stacks("b")
    assert a[4:] == b[4:]
    assert all(x.stack != y.stack for x, y in zip(a[:4], b[:4]))


def test_unknown_configuration_is_refused():
    with pytest.raises(ValueError, match="configuration 'c'"):
        dff.stacks("c")


def wanted(configuration: str) -> dict[str, tuple[str, ...]]:
    return {g.output: g.stack for g in dff.stacks(configuration)}


@pytest.mark.parametrize("configuration", dff.CONFIGURATIONS)
def test_committed_schematic_has_the_stack_order(configuration):
    devices = committed(f"ugs_dffsr_{configuration}")
    assert dff.read_stacks(devices, OUTPUTS) == wanted(configuration)


@pytest.mark.parametrize("configuration", dff.CONFIGURATIONS)
def test_extracted_layout_has_the_stack_order(configuration):
    # build/extracted holds signoff's extraction of the GDS, which `make test` makes first
    devices = extracted.read(f"ugs_dffsr_{configuration}").devices
    assert dff.read_stacks(devices, OUTPUTS) == wanted(configuration)


@pytest.mark.parametrize("configuration, gate", [("a", "g2"), ("b", "g3")])
def test_swapped_stack_in_the_netlist_fails(tmp_path, configuration, gate):
    cell = f"ugs_dffsr_{configuration}"
    copy = tmp_path / f"{cell}.spice"
    shutil.copy(ROOT / "cells" / f"{cell}.spice", copy)
    subprocess.run(["patch", "-s", str(copy), str(CASES / f"{cell}_{gate}_swapped.patch")], check=True)
    found = dff.read_stacks(extracted.read(cell, path=copy).devices, OUTPUTS)
    assert found != wanted(configuration)
    assert [o for o in OUTPUTS if found[o] != wanted(configuration)[o]] == [gate]


def test_branching_chain_is_refused():
    devices = devices_of(nand3()) + [("MX", "sg13_lv_nmos", {"drain": "n1", "gate": "E", "source": "VSS",
                                                             "bulk": "VSS"})]
    with pytest.raises(ValueError, match="branches or breaks at n1"):
        dff.read_stacks(devices, ["Y"])


def test_chain_that_never_reaches_vss_is_refused():
    devices = [d for d in devices_of(nand3()) if d[0] != "MN0"]
    with pytest.raises(ValueError, match="branches or breaks at n1"):
        dff.read_stacks(devices, ["Y"])


# ---- LAYOUT ----

def test_lanes_keep_their_metal2_half_a_space_from_top_and_bottom():
    # the lanes at 0.21 and 3.57 um would bring a Via2's Metal2 end 0.065 um from an edge
    t = template()
    reach = t.via2 // 2 + t.via2_end
    ys = dff_layout.lanes()
    assert ys == [630 + k * t.m3_pitch for k in range(7)]
    for y in ys:
        assert 2 * (y - reach) >= t.m2_space and 2 * (t.height - y - reach) >= t.m2_space
    assert 2 * (t.m3_pitch // 2 - reach) < t.m2_space


@pytest.mark.parametrize("spans, lanes_of", [
    ({"p": (0, 1000), "q": (1210, 2000)}, {"p": 100, "q": 100}),
    ({"p": (0, 1000), "q": (1209, 2000)}, {"p": 100, "q": 200}),
    ({"q": (1210, 2000), "p": (0, 1000)}, {"p": 100, "q": 100}),
])
def test_lane_is_shared_only_past_the_metal3_space(spans, lanes_of):
    assert dff_layout.assign(spans, [100, 200], 210, "cell") == lanes_of


def test_nets_past_the_lanes_are_refused():
    with pytest.raises(FitError, match="net r finds no free Metal3 lane"):
        dff_layout.assign({"p": (0, 1000), "q": (0, 1000), "r": (0, 1000)}, [100, 200], 210, "cell")


@pytest.mark.parametrize("configuration", dff.CONFIGURATIONS)
def test_placement_takes_the_least_score_from_either_gate_order(configuration):
    ff = dff.dffsr(configuration)
    backwards = dataclasses.replace(ff, gates=ff.gates[::-1])
    best = min(dff_layout.score(order, ff) for order in itertools.permutations(g.name for g in ff.gates))
    for f in (ff, backwards):
        order = dff_layout.placement(f)
        assert sorted(order) == sorted(g.name for g in ff.gates)
        assert dff_layout.score(order, ff) == best
    assert dff_layout.score(("g1", "g2", "g3", "g4", "g5", "g6"), ff) > best


@pytest.mark.parametrize("configuration", dff.CONFIGURATIONS)
def test_outputs_are_labelled_on_their_driving_gate(configuration):
    ff = dff.dffsr(configuration)
    order = dff_layout.placement(ff)
    lay = dff_layout.build(ff)
    cell = nand3()
    width = template().width(cell.sites)
    y = template().track_x(next(p.track for p in cell.pins if p.name == "Y"))
    for port in lay.ports[4:6]:
        gate = order.index(next(g.name for g in ff.gates if g.output == port.name))
        x = gate * width + (width - y if gate == len(order) - 1 else y)      # the last slice is mirrored
        assert (port.rect.x0 + port.rect.x1) // 2 == x, port.name


@pytest.mark.parametrize("configuration", dff.CONFIGURATIONS)
def test_flip_flop_ports_and_metal3_stay_inside(configuration):
    lay = dff_layout.build(dff.dffsr(configuration))
    assert [p.name for p in lay.ports] == ["D", "CLK", "SET_N", "RESET_N", "Q", "Q_N", "VDD", "VSS"]
    for r in lay.on("m3"):
        assert 105 <= r.x0 and r.x1 <= lay.width - 105


def test_readme_gives_the_pin_tracks_of_the_layout():
    t = template()
    lines = (ROOT / "README.md").read_text().splitlines()
    start = lines.index("| pin | direction | Metal2 tracks in ugs_dffsr_a, labelled first | in ugs_dffsr_b |")
    rows = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        pin, direction, a, b = (c.strip() for c in line.strip("|").split("|"))
        rows[pin] = (direction, a, b)
    wanted = {}
    for configuration in dff.CONFIGURATIONS:
        for port in dff_layout.build(dff.dffsr(configuration)).ports[:6]:
            tracks = [((r.x0 + r.x1) // 2 - t.track_offset) // t.m2_pitch for r in (port.rect, *port.more)]
            wanted.setdefault(port.name, [port.direction]).append(", ".join(map(str, tracks)))
    assert rows == {pin: tuple(v) for pin, v in wanted.items()}
