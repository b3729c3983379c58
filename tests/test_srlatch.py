from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from ugateslice.liberty import characterise as ch
from ugateslice.liberty import logic, reader, srlatch, writer
from ugateslice.sim import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "liberty"
TYPICAL = ROOT / "lib" / "ugateslice_typ_1p20V_27C.lib"
TYP = ngspice.corners()["typ_1p20V_27C"]
NAND_PAIR = {"Q": "!(S_N & Q_N)", "Q_N": "!(R_N & Q)"}
LATCH = logic.SRLatch("S_N", "R_N", "Q", "Q_N")


# ---- THE LATCH FROM ITS FUNCTIONS ----

def test_nand_pair_read_as_set_reset_latch():
    assert logic.sr_latch(["S_N", "R_N"], ["Q", "Q_N"], NAND_PAIR) == LATCH


def test_outputs_listed_the_other_way_round():
    assert logic.sr_latch(["S_N", "R_N"], ["Q_N", "Q"], NAND_PAIR) == logic.SRLatch("R_N", "S_N", "Q_N", "Q")


def test_gate_without_feedback_is_no_latch():
    assert logic.sr_latch(["A", "B"], ["Y"], {"Y": "!(A & B)"}) is None


@pytest.mark.parametrize("function", [
    {"Q": "!(S_N | Q_N)", "Q_N": "!(R_N | Q)"},        # the NOR pair
    {"Q": "!(S_N & Q_N)", "Q_N": "!(S_N & Q)"},        # one input sets both
    {"Q": "!(S_N & R_N & Q_N)", "Q_N": "!(R_N & Q)"},  # two inputs on one gate
])
def test_other_feedback_refused(function):
    with pytest.raises(logic.FunctionError):
        logic.sr_latch(["S_N", "R_N"], ["Q", "Q_N"], function)


def test_garbled_latch_function_fails():
    with pytest.raises(logic.FunctionError):
        logic.sr_latch(["S_N", "R_N"], ["Q", "Q_N"], {"Q": "!(S_N & Q_N", "Q_N": "!(R_N & Q)"})


def test_events_rise_and_fall_each_output_once_per_input():
    found = {(e.pin, e.loaded): e.rises for e in srlatch.events(LATCH)}
    assert found == {("S_N", "Q"): True, ("S_N", "Q_N"): False, ("R_N", "Q_N"): True, ("R_N", "Q"): False}
    assert all(e.prepare != e.pin and e.other != e.loaded for e in srlatch.events(LATCH))


# ---- TABLES FROM ONE GRID POINT ----

VDD = 1.2


def _done(y_end: float = None, z_end: float = None, states: dict | None = None):
    """Runs of every event at one grid point, each output settled unless told otherwise."""
    loads = [1e-15]
    values_of, jobs = {}, {}
    prefix = "t/typ/ugs_test/"
    for e in srlatch.events(LATCH):
        k = f"{srlatch.tag(e)}_0_0"
        y_final, z_final = (VDD, 0.0) if e.rises else (0.0, VDD)
        edge = srlatch.edge(e)
        v = {f"cell_{edge}_{k}": 50e-12, f"{edge}_transition_{k}": 40e-12, f"other_delay_{k}": 60e-12}
        for n in (0, 1):
            v[f"loaded_at_end_{k}_{n}"] = y_final if y_end is None else y_end
            v[f"other_at_end_{k}_{n}"] = z_final if z_end is None else z_end
            v[f"supply_charge_{k}_{n}"] = -10e-15 if n == 0 else 1e-15
            v[f"input_charge_{k}_{n}"] = 2e-15 * VDD * (1 if n == 0 else -1)
            v[f"supply_current_at_end_{k}_{n}"] = -(2e-10 if n == 0 else 1e-10) / VDD     # the leakage
        name = f"{prefix}arc_{srlatch.tag(e)}"
        w = srlatch.window(20e-12, 10e-12)
        jobs[name] = SimpleNamespace(name=name, windows={(0, 0): w})
        values_of[name] = SimpleNamespace(values=v, folder="runs")
    leak = {"leak_held_q1": 1e-10, "leak_set": 2e-10, "leak_both": 3e-10, "leak_held_q0": 1e-10,
            "leak_reset": 2e-10, "state_held_q1": VDD, "state_set": VDD, "state_both": 0.0,
            "state_held_q0": -VDD, "state_reset": -VDD} | (states or {})
    values_of[prefix + "leakage_q1"] = SimpleNamespace(values={k: v for k, v in leak.items() if "q0" not in k
                                                               and "reset" not in k}, folder="runs")
    values_of[prefix + "leakage_q0"] = SimpleNamespace(values={k: v for k, v in leak.items() if "q0" in k
                                                               or "reset" in k}, folder="runs")
    r = ch.CellResult("ugs_test", TYP, ["S_N", "R_N"], ["Q", "Q_N"], NAND_PAIR, 10.0, [0.02], [0.001])
    return r, values_of, prefix, jobs, loads


def _tables(**kw):
    r, done, prefix, jobs, loads = _done(**kw)
    ch._latch_tables(r, LATCH, done, prefix, jobs, [20e-12], loads)
    return r


def test_latch_tables_in_place():
    r = _tables()
    arcs = {(t.pin, t.output): t for t in r.timing}
    assert arcs[("S_N", "Q")].timing_type == "preset" and arcs[("R_N", "Q")].timing_type == "clear"
    assert arcs[("S_N", "Q_N")].timing_type == "clear" and arcs[("R_N", "Q_N")].timing_type == "preset"
    assert arcs[("S_N", "Q")].negative and not arcs[("S_N", "Q_N")].negative
    assert arcs[("S_N", "Q")].cell_rise == [[0.05]] and arcs[("S_N", "Q")].cell_fall is None
    assert arcs[("R_N", "Q")].cell_fall == [[0.05]] and arcs[("R_N", "Q")].cell_rise is None
    # charge over swing: 2 fF on the falling edge, and on the rising edge
    assert r.capacitance["S_N"] == pytest.approx((0.002, 0.002))


def test_event_energy_once_on_the_rising_output():
    r = _tables()
    arcs = {(t.pin, t.output): t for t in r.timing}
    w = srlatch.window(20e-12, 10e-12)
    # 10 fC from VDD, less the set state's leakage over the window and the 1 fF load's C V^2
    expected = (VDD * 10e-15 - 2e-10 * (w.t1 - w.t0) - 1e-15 * VDD * VDD) * 1e12
    assert arcs[("S_N", "Q")].rise_power[0][0] == pytest.approx(expected)
    assert arcs[("S_N", "Q_N")].rise_power is None and arcs[("S_N", "Q_N")].fall_power is None
    assert arcs[("R_N", "Q_N")].rise_power[0][0] == pytest.approx(expected)
    assert arcs[("R_N", "Q")].fall_power is None
    # the released input: 1 fC returned to VDD, less the held state's leakage
    assert r.input_energy["S_N"][0] == pytest.approx((-VDD * 1e-15 - 1e-10 * (w.t2 - w.t1)) * 1e12)


def test_output_just_inside_settled():
    _tables(y_end=None)
    r, done, prefix, jobs, loads = _done()
    name = f"{prefix}arc_s_n_q"
    done[name].values["loaded_at_end_s_n_q_0_0_0"] = VDD * (1 - 0.0099)
    ch._latch_tables(r, LATCH, done, prefix, jobs, [20e-12], loads)


def test_output_just_outside_unsettled_fails():
    r, done, prefix, jobs, loads = _done()
    done[f"{prefix}arc_s_n_q"].values["loaded_at_end_s_n_q_0_0_0"] = VDD * (1 - 0.0101)
    with pytest.raises(ch.CharacteriseError, match="not settled"):
        ch._latch_tables(r, LATCH, done, prefix, jobs, [20e-12], loads)


def test_supply_tail_just_inside_settled():
    r, done, prefix, jobs, loads = _done()
    done[f"{prefix}arc_s_n_q"].values["supply_current_at_end_s_n_q_0_0_1"] = -(1e-10 / VDD + 9.9e-9)
    ch._latch_tables(r, LATCH, done, prefix, jobs, [20e-12], loads)


def test_supply_tail_just_outside_fails():
    r, done, prefix, jobs, loads = _done()
    done[f"{prefix}arc_r_n_q"].values["supply_current_at_end_r_n_q_0_0_0"] = -(2e-10 / VDD + 10.1e-9)
    with pytest.raises(ch.CharacteriseError, match="window 0: the supply draws"):
        ch._latch_tables(r, LATCH, done, prefix, jobs, [20e-12], loads)


def test_other_output_unsettled_fails():
    r, done, prefix, jobs, loads = _done()
    done[f"{prefix}arc_r_n_q_n"].values["other_at_end_r_n_q_n_0_0_1"] = 0.6
    with pytest.raises(ch.CharacteriseError, match="window 1"):
        ch._latch_tables(r, LATCH, done, prefix, jobs, [20e-12], loads)


def test_lost_held_state_fails():
    with pytest.raises(ch.CharacteriseError, match="held_q0"):
        _tables(states={"state_held_q0": 0.0})


# ---- LIBERTY OF A LATCH ----

def _latch_result() -> ch.CellResult:
    """The tables of one grid point, widened to 2 x 2 so that the specify point exists."""
    r = _tables()
    r.slews_ns, r.loads_pf = [0.02, 0.1], [0.001, 0.01]
    for t in r.timing:
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power"):
            table = getattr(t, kind)
            if table is not None:
                setattr(t, kind, [[table[0][0]] * 2, [table[0][0], table[0][0] * 2]])
    r.input_energy = {p: values * 2 for p, values in r.input_energy.items()}
    return r


def test_latch_liberty_groups(tmp_path):
    path = tmp_path / "latch.lib"
    path.write_text(writer.library("typ_1p20V_27C", [_latch_result()]))
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    latch = cell.get_groups("latch")[0]
    assert str(latch["preset"]).strip('"') == "!S_N" and str(latch["clear"]).strip('"') == "!R_N"
    pins = {p.args[0]: p for p in cell.get_groups("pin")}
    assert str(pins["Q"]["function"]).strip('"') == "IQ" and str(pins["Q_N"]["function"]).strip('"') == "IQN"
    timing = {str(t["related_pin"]).strip('"'): t for t in pins["Q"].get_groups("timing")}
    assert timing["S_N"]["timing_type"] == "preset" and timing["R_N"]["timing_type"] == "clear"
    assert not timing["S_N"].get_groups("cell_fall") and timing["S_N"].get_groups("cell_rise")
    assert len(pins["Q_N"].get_groups("internal_power")) == 1
    assert pins["S_N"].get_groups("internal_power")
    assert reader.specify_delays(path)["ugs_test"][("S_N", "Q")] == (0.1, 0.1)


# ---- SECOND SIMULATION ----

# One set of ugs_rslatch_a at the grid's second slew and second load, from a deck of its own
# (pulse sources, one transient). The table entries it checks are the event's energy on Q and
# the energy of S_N released.
def test_latch_energy_against_second_simulation(tmp_path):
    lines = (CASES / "rslatch_energy.sp").read_text().splitlines()
    deck = ngspice.Deck(lines[0].lstrip("* "), "\n".join(lines[1:]) + "\n", ["q_set", "q_release", "q_end"])
    v = ngspice.run(deck, TYP.temp, "energy", ngspice.models_header(TYP), base=CASES, runs=tmp_path).values
    assert v["q_end"] > 0.99 * TYP.vdd

    lib = parse_liberty(TYPICAL.read_text())
    assert float(lib.get_groups("lu_table_template")[0].get_array("index_2")[0][1]) == pytest.approx(0.0234)
    cell = [c for c in lib.get_groups("cell") if c.args == ["ugs_rslatch_a"]][0]
    pins = {p.args[0]: p for p in cell.get_groups("pin")}
    set_pj = float(pins["Q"].get_groups("internal_power")[0].get_groups("rise_power")[0].get_array("values")[1][1])
    release_pj = float(pins["S_N"].get_groups("internal_power")[0].get_groups("rise_power")[0]
                       .get_array("values")[0][1])

    set_est = (-TYP.vdd * v["q_set"] - 23.4e-15 * TYP.vdd ** 2) * 1e12
    release_est = -TYP.vdd * v["q_release"] * 1e12
    # the event within 3%: counting it on both outputs, or leaving out the load's C V^2, fails
    assert set_pj == pytest.approx(set_est, rel=0.03)
    # the release, averaged over the loads of both events in the table, within 10%
    assert release_pj == pytest.approx(release_est, rel=0.10)


# ---- VERILOG OF A LATCH ----

def test_latch_verilog_holds_a_state_and_has_no_feedback_assign():
    from ugateslice.circuits.latch import rslatch_a
    from ugateslice.views import verilog
    text = verilog.array("ugs_row_x", [rslatch_a(), rslatch_a()])
    assert "always @(S_N_1 or R_N_1)" in text and "assign Q_N_1 = q_n_1_state;" in text
    assert "2'b01: {q_0_state, q_n_0_state} = 2'b10;" in text
    assert "!(S_N" not in text
