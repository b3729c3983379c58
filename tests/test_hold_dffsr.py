from __future__ import annotations

from pathlib import Path

import pytest

from ugateslice.sim import ngspice
from ugateslice.sim.ngspice import RunError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "hold"
CASES = Path(__file__).resolve().parent / "cases" / "hold"
READINGS = ("clocked_one", "clocked_zero", "set", "reset")
STATES = {"one": ("clocked_one", "set"), "zero": ("clocked_zero", "reset")}
FIGURES = (["states_held", "one_held", "zero_held"] + [f"{r}_held" for r in READINGS]
           + [f"{r}_{out}_v" for r in READINGS for out in ("q", "qn")])

# run.log of the bench on good_dffsr_a at typ_1p20V_27C, without its node table
LOG = """
Circuit: * hold of the d flip-flop ugs_dffsr_a: clock in 1 and 0, set, reset, each followed by a hold

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 4266

  Measurements for Transient Analysis

clocked_one_q_v     =  1.200215e+00
clocked_one_qn_v    =  5.122595e-05
clocked_zero_q_v    =  -1.516388e-04
clocked_zero_qn_v   =  1.200012e+00
set_q_v             =  1.199866e+00
set_qn_v            =  -1.334430e-05
reset_q_v           =  1.416154e-04
reset_qn_v          =  1.199964e+00
clocked_one_held    =  1.00000e+00
clocked_zero_held   =  1.00000e+00
set_held            =  1.00000e+00
reset_held          =  1.00000e+00
one_held            =  1.00000e+00
zero_held           =  1.00000e+00
states_held         =  2.00000e+00

Total analysis time (seconds) = 2.05348
"""
STATES_LINE = "states_held         =  2.00000e+00\n"


def _deck(netlist: Path, config: str = "a") -> ngspice.Deck:
    return ngspice.read_deck(BENCHES / f"hold_dffsr_{config}.sp", FIGURES, [], netlist)


def _hold(netlist: Path, tmp_path: Path, corner: str = "typ_1p20V_27C", config: str = "a") -> dict:
    """The bench's deck file as it stands, with the netlist and the runner's models for the corner."""
    c = ngspice.corners()[corner]
    return ngspice.run(_deck(netlist, config), c.temp, "hold", ngspice.models_header(c),
                       base=BENCHES, runs=tmp_path).values


def _lost(values: dict) -> list[str]:
    """The states that the log names as lost; each must agree with its two readings and the count."""
    assert all(values[f"{r}_held"] in (0, 1) for r in READINGS)
    lost = []
    for state, readings in STATES.items():
        held = all(values[f"{r}_held"] == 1 for r in readings)
        assert values[f"{state}_held"] == held
        if not held:
            lost.append(state)
    assert values["states_held"] == 2 - len(lost)
    return lost


def _failed(values: dict) -> list[str]:
    return [r for r in READINGS if values[f"{r}_held"] == 0]


# ---- WORKING FLIP-FLOPS ----

@pytest.mark.parametrize("corner", ["typ_1p20V_m40C", "typ_1p20V_27C", "typ_1p20V_150C"])
def test_flip_flop_a_holds_both_states(tmp_path, corner):
    values = _hold(CASES / "good_dffsr_a.spice", tmp_path, corner)
    assert values["states_held"] == 2
    assert _lost(values) == []


@pytest.mark.parametrize("corner", ["typ_1p20V_m40C", "slow_1p08V_125C"])
def test_flip_flop_b_holds_both_states(tmp_path, corner):
    values = _hold(CASES / "good_dffsr_b.spice", tmp_path, corner, config="b")
    assert values["states_held"] == 2
    assert _lost(values) == []


@pytest.mark.parametrize("config", ["a", "b"])
def test_committed_schematic_holds_both_states(tmp_path, config):
    values = _hold(ROOT / "cells" / f"ugs_dffsr_{config}.spice", tmp_path, "typ_1p20V_150C", config=config)
    assert values["states_held"] == 2


# ---- BROKEN FLIP-FLOPS ----

@pytest.mark.parametrize("corner", ["typ_1p20V_m40C", "typ_1p20V_150C"])
def test_cut_feedback_loses_a_state(tmp_path, corner):
    values = _hold(CASES / "cut_dffsr_a.spice", tmp_path, corner)
    assert values["states_held"] < 2
    assert "zero" in _lost(values)


def test_cut_with_charge_on_its_floating_gate_loses_a_state_at_cold(tmp_path):
    # the slowest leakage; a hold of 1 ms passed this flip-flop at -40 C
    values = _hold(CASES / "cut_coupled_dffsr_a.spice", tmp_path, "typ_1p20V_m40C")
    assert values["states_held"] < 2
    assert _lost(values) == ["zero"]


def test_q_n_stuck_high_loses_one(tmp_path):
    values = _hold(CASES / "stuck_qn_high_dffsr_a.spice", tmp_path)
    assert _lost(values) == ["one"]
    assert _failed(values) == ["clocked_one", "set"]
    assert values["set_qn_v"] >= 0.9 * ngspice.corners()["typ_1p20V_27C"].vdd


def test_clock_gate_open_while_clk_is_low_loses_one(tmp_path):
    # D falls during the holds of the one state, and g3 passes it on
    values = _hold(CASES / "transparent_dffsr_a.spice", tmp_path)
    assert _lost(values) == ["one"]
    assert _failed(values) == ["clocked_one", "set"]


def test_q_shorted_to_q_n_holds_no_state(tmp_path):
    values = _hold(CASES / "short_q_qn_dffsr_a.spice", tmp_path)
    assert values["states_held"] == 0
    assert _failed(values) == list(READINGS)


@pytest.mark.parametrize("corner", [
    "typ_1p20V_m40C",
    pytest.param("typ_1p20V_150C", marks=pytest.mark.xfail(strict=True, reason=(
        "Q floats high in the one state, and at 150 C the two off pMOS of g5 out-leak its nMOS "
        "stack and the shunt, so Q stays near 1.13 V and the bench counts the state held"))),
])
def test_missing_q_pullup_loses_one(tmp_path, corner):
    values = _hold(CASES / "no_q_pullup_dffsr_a.spice", tmp_path, corner)
    assert _lost(values) == ["one"]


# ---- LIMIT OF THE HELD TEST ----

@pytest.mark.parametrize("case, lost", [
    ("one_inside", ["zero"]),
    ("one_q_low", ["one", "zero"]),
    ("one_qn_high", ["one", "zero"]),
    ("zero_inside", ["one"]),
    ("zero_q_high", ["one", "zero"]),
    ("zero_qn_low", ["one", "zero"]),
    ("both_high", ["one", "zero"]),
])
def test_held_band_edge(tmp_path, case, lost):
    assert _lost(_hold(CASES / f"forced_dffsr_{case}.spice", tmp_path)) == lost


# ---- MISSING INPUTS ----

@pytest.mark.parametrize("netlist, config, message, logged", [
    ("none.spice", "a", "netlist missing", None),
    ("good_dffsr_a.spice", "b", "exited with", "unknown subckt"),
])
def test_unusable_netlist_fails(tmp_path, netlist, config, message, logged):
    with pytest.raises(RunError, match=message):
        _hold(CASES / netlist, tmp_path, config=config)
    if logged is not None:
        assert logged in (tmp_path / "hold" / "run.log").read_text()


# ---- PARSER ----

def test_log_parses():
    values = ngspice.check_log(LOG, _deck(CASES / "good_dffsr_a.spice"), 27, Path("run.log"))
    assert values["states_held"] == 2
    assert _lost(values) == []


def test_log_without_states_held_fails():
    assert STATES_LINE in LOG
    log = LOG.replace(STATES_LINE, "")
    with pytest.raises(RunError, match="measure missing: states_held"):
        ngspice.check_log(log, _deck(CASES / "good_dffsr_a.spice"), 27, Path("run.log"))


@pytest.mark.parametrize("garbled", ["2.0000Oe+00", "nan", ""])
def test_log_with_garbled_states_held_fails(garbled):
    log = LOG.replace(STATES_LINE, f"states_held         =  {garbled}\n")
    with pytest.raises(RunError, match="states_held"):
        ngspice.check_log(log, _deck(CASES / "good_dffsr_a.spice"), 27, Path("run.log"))


# ---- THE TWO DECKS ----

def test_decks_differ_only_in_the_cell():
    a = (BENCHES / "hold_dffsr_a.sp").read_text()
    b = (BENCHES / "hold_dffsr_b.sp").read_text()
    assert "ugs_dffsr_a" in a
    assert a.replace("ugs_dffsr_a", "ugs_dffsr_b") == b
