from __future__ import annotations

from pathlib import Path

import pytest

from ugateslice.sim import ngspice
from ugateslice.sim.ngspice import RunError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "hold"
CASES = Path(__file__).resolve().parent / "cases" / "hold"
FIGURES = ["states_held", "set_held", "reset_held", "set_q_v", "set_qn_v", "reset_q_v", "reset_qn_v"]


def _hold(netlist: Path, tmp_path: Path, corner: str = "typ_1p20V_27C", config: str = "a") -> dict:
    """The bench's deck file as it stands, with the netlist and the runner's models for the corner."""
    deck = ngspice.read_deck(BENCHES / f"hold_rslatch_{config}.sp", FIGURES, [], netlist)
    c = ngspice.corners()[corner]
    return ngspice.run(deck, c.temp, "hold", ngspice.models_header(c), base=BENCHES, runs=tmp_path).values


def _named(values: dict) -> list[str]:
    """The states that the log names as lost; the count must agree with them."""
    lost = [s for s in ("set", "reset") if values[f"{s}_held"] == 0]
    assert values["states_held"] == 2 - len(lost)
    assert all(values[f"{s}_held"] in (0, 1) for s in ("set", "reset"))
    return lost


# ---- WORKING LATCHES ----

@pytest.mark.parametrize("corner", ["typ_1p20V_m40C", "typ_1p20V_27C", "typ_1p20V_150C"])
def test_latch_a_holds_both_states(tmp_path, corner):
    values = _hold(CASES / "good_a.spice", tmp_path, corner)
    assert values["states_held"] == 2
    assert _named(values) == []


def test_latch_b_schematic_holds_both_states(tmp_path):
    values = _hold(ROOT / "cells" / "ugs_rslatch_b.spice", tmp_path, "typ_1p20V_150C", config="b")
    assert values["states_held"] == 2


# ---- BROKEN LATCHES ----

@pytest.mark.parametrize("corner", ["typ_1p20V_m40C", "typ_1p20V_150C"])
def test_cut_cross_coupling_loses_a_state(tmp_path, corner):
    values = _hold(CASES / "cut_a.spice", tmp_path, corner)
    assert values["states_held"] < 2
    assert _named(values)


def test_cut_with_charge_on_its_floating_gate_loses_a_state_at_cold(tmp_path):
    # the slowest leakage; a hold of 1 ms passed this latch at -40 C without the shunt
    values = _hold(CASES / "cut_coupled_a.spice", tmp_path, "typ_1p20V_m40C")
    assert values["states_held"] < 2
    assert _named(values)


def test_q_shorted_to_q_n_holds_no_state(tmp_path):
    values = _hold(CASES / "short_q_qn_a.spice", tmp_path)
    assert values["states_held"] == 0
    assert _named(values) == ["set", "reset"]


def test_q_shorted_to_vss_loses_set(tmp_path):
    values = _hold(CASES / "short_q_vss_a.spice", tmp_path)
    assert values["states_held"] < 2
    assert "set" in _named(values)


# ---- LIMIT OF THE HELD TEST ----

@pytest.mark.parametrize("case, set_held, reset_held", [
    ("set_inside", 1, 0),
    ("set_q_low", 0, 0),
    ("set_qn_high", 0, 0),
    ("reset_inside", 0, 1),
    ("reset_q_high", 0, 0),
    ("reset_qn_low", 0, 0),
])
def test_held_band_edge(tmp_path, case, set_held, reset_held):
    values = _hold(CASES / f"forced_{case}.spice", tmp_path)
    assert (values["set_held"], values["reset_held"]) == (set_held, reset_held)
    assert values["states_held"] == set_held + reset_held


# ---- MISSING INPUTS ----

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RunError, match="netlist missing"):
        _hold(CASES / "none.spice", tmp_path)


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(RunError, match="exited with"):
        _hold(CASES / "good_a.spice", tmp_path, config="b")
    assert "unknown subckt" in (tmp_path / "hold" / "run.log").read_text()


def test_missing_deck_fails():
    with pytest.raises(RunError, match="deck missing"):
        ngspice.read_deck(BENCHES / "hold_rslatch_c.sp", FIGURES, [], CASES / "good_a.spice")


# ---- THE TWO DECKS ----

def test_decks_differ_only_in_the_cell():
    a = (BENCHES / "hold_rslatch_a.sp").read_text()
    b = (BENCHES / "hold_rslatch_b.sp").read_text()
    assert "ugs_rslatch_a" in a
    assert a.replace("ugs_rslatch_a", "ugs_rslatch_b") == b
