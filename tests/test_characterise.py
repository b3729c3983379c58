from __future__ import annotations

import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ugateslice.liberty import __main__ as cli
from ugateslice.liberty import characterise as ch
from ugateslice.liberty import decks, extracted, logic, reader, writer
from ugateslice.liberty.cells import cell_table
from ugateslice.library import CELLS, CHARACTERISED
from ugateslice.sim import ngspice
from ugateslice.study import step

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "liberty"
TYPICAL = ROOT / "lib" / "ugateslice_typ_1p20V_27C.lib"
TYP = ngspice.corners()["typ_1p20V_27C"]


# ---- SLOWEST SIDE STATE ----

def test_slowest_picks_greater_in_both_orders():
    assert ch.slowest([1.0, 2.0]) == 1
    assert ch.slowest([2.0, 1.0]) == 0
    assert ch.slowest([1.0, 3.0, 2.0]) == 1


def test_slowest_keeps_first_of_equals():
    assert ch.slowest([2.0, 2.0]) == 0


def test_slowest_of_nothing_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.slowest([])


# ---- FUNCTIONS AND ARCS ----

def test_precedence_of_not_and_or():
    assert logic.evaluate("!A & B", {"A": 0, "B": 0}) == 0
    assert logic.evaluate("!A & B", {"A": 0, "B": 1}) == 1
    assert logic.evaluate("A | B & !C", {"A": 0, "B": 1, "C": 1}) == 0
    assert logic.evaluate("A ^ B | C", {"A": 1, "B": 1, "C": 1}) == 1


@pytest.mark.parametrize("expr", ["!(A & B", "A & & B", "A $ B", "A & D"])
def test_garbled_function_fails(expr):
    with pytest.raises(logic.FunctionError):
        logic.evaluate(expr, {"A": 1, "B": 0})


def test_side_states_of_aoi21():
    arcs = {a.pin: a for a in logic.arcs(["A1", "A2", "B"], "Y", "!((A1 & A2) | B)")}
    assert arcs["A1"].states == ({"A2": 1, "B": 0},)
    assert len(arcs["B"].states) == 3
    assert all(a.negative for a in arcs.values())


def test_non_unate_arc_refused():
    with pytest.raises(logic.FunctionError, match="not unate"):
        logic.arcs(["A", "B"], "Y", "A ^ B")


# ---- CELL TABLE ----

def test_flip_flop_pins_come_from_the_circuit():
    ff = cell_table(["ugs_dffsr_a"])["ugs_dffsr_a"].flip_flop
    assert (ff.clock, ff.data, ff.q, ff.qn, ff.preset, ff.clear) == ("CLK", "D", "Q", "Q_N", "SET_N", "RESET_N")
    assert set(ff.follows) == {("g2", False), ("g3", True)}


def test_unknown_cell_is_refused():
    with pytest.raises(ch.CharacteriseError, match="nokit_nand2 is not a cell of the library"):
        cell_table(["nokit_nand2"])


def test_every_cell_is_characterised():
    assert set(CHARACTERISED) == set(CELLS)
    assert list(cell_table(["ugs_nand3_1"])["ugs_nand3_1"].inputs) == ["A", "B", "C"]


# ---- EXTRACTED NETLISTS ----

def test_missing_extraction_names_file(tmp_path):
    with pytest.raises(extracted.NetlistError, match=r"ugs_nand2_1.spice is missing"):
        extracted.read("ugs_nand2_1", tmp_path)


def test_truncated_netlist_names_file():
    with pytest.raises(extracted.NetlistError, match=r"truncated/ugs_nor2_1.spice: no `.ends"):
        extracted.read("ugs_nor2_1", CASES / "truncated")


def test_garbled_netlist_names_file():
    with pytest.raises(extracted.NetlistError, match=r"garbled/ugs_nor2_1.spice, statement 4"):
        extracted.read("ugs_nor2_1", CASES / "garbled")


def test_extracted_netlist_read():
    net = extracted.read("ugs_nand2_1", ROOT / "build" / "extracted")
    assert net.ports == ["A", "B", "Y", "VDD", "VSS"]
    assert len(net.devices) == 4
    assert 0 < net.wiring_f("Y") < 5e-15


# ---- BUDGET AND WINDOWS ----

def test_budget_just_met_and_just_past():
    budget = ch.TRANSIENTS_PER_PIN * 2
    ch.check_budget("ugs_nand2_1", "typ_1p20V_27C", budget, 2)
    with pytest.raises(ch.CharacteriseError, match="over the budget"):
        ch.check_budget("ugs_nand2_1", "typ_1p20V_27C", budget + 1, 2)


def _one_point(settled_v: float, negative: bool = True) -> tuple:
    a = logic.Arc("A", "Y", negative, ({"B": 1},))
    pt = decks.Point(0, 0, 0)
    w = decks.window(20e-12, 10e-12, 10e-12)
    values = {f"{k}_0_0_0": 1e-12 for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    values |= {f"{k}_0_0_0_{e}": 1e-12 for k in ("supply_charge", "input_charge") for e in (0, 1)}
    values["output_at_end_0_0_0_0"] = settled_v
    values["output_at_end_0_0_0_1"] = 1.2
    values |= {f"supply_current_at_end_0_0_0_{e}": 0.0 for e in (0, 1)}
    return values, a, {pt: w}


def test_unsettled_output_fails():
    values, a, windows = _one_point(0.2)
    with pytest.raises(ch.CharacteriseError, match="not settled"):
        ch._tables(values, a, 0, [20e-12], [1e-15], windows, 1.2, (0.0, 0.0))


def test_settled_output_just_inside():
    values, a, windows = _one_point(0.0119)
    ch._tables(values, a, 0, [20e-12], [1e-15], windows, 1.2, (0.0, 0.0))


LEAK_W = (1.2e-9, 2.4e-9)       # 1 nA and 2 nA at 1.2 V, after each edge


@pytest.mark.parametrize("drawn_na", [1 + 9.9, 1 - 9.9])
def test_supply_tail_just_inside(drawn_na):
    values, a, windows = _one_point(0.0)
    values["supply_current_at_end_0_0_0_0"] = -drawn_na * 1e-9
    values["supply_current_at_end_0_0_0_1"] = -2e-9
    ch._tables(values, a, 0, [20e-12], [1e-15], windows, 1.2, LEAK_W)


@pytest.mark.parametrize("window, drawn_na", [(0, 1 + 10.1), (0, 1 - 10.1), (1, 2 + 10.1), (1, 2 - 10.1)])
def test_supply_tail_just_outside_fails(window, drawn_na):
    values, a, windows = _one_point(0.0)
    values["supply_current_at_end_0_0_0_0"] = -1e-9
    values["supply_current_at_end_0_0_0_1"] = -2e-9
    values[f"supply_current_at_end_0_0_0_{window}"] = -drawn_na * 1e-9
    with pytest.raises(ch.CharacteriseError, match=f"window {window}: the supply draws"):
        ch._tables(values, a, 0, [20e-12], [1e-15], windows, 1.2, LEAK_W)


def test_load_energy_taken_from_the_rising_edge_only():
    values, a, windows = _one_point(0.0)
    values["supply_charge_0_0_0_0"] = -1e-16      # output falls in window 0
    values["supply_charge_0_0_0_1"] = -2e-14      # output rises in window 1
    t = ch._tables(values, a, 0, [20e-12], [10e-15], windows, 1.2, (0.0, 0.0))
    assert t["fall_power"][0][0] == pytest.approx(1.2e-16 * 1e12)
    assert t["rise_power"][0][0] == pytest.approx((2.4e-14 - 10e-15 * 1.44) * 1e12)


# ---- BAD INPUT STOPS EVERY LIBERTY ----

def _stale(out: Path) -> Path:
    out.mkdir()
    stale = out / "ugateslice_typ_1p20V_27C.lib"
    stale.write_text("stale\n")
    return stale


def test_truncated_netlist_writes_no_liberty(tmp_path, capsys):
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(ROOT / "build" / "extracted" / "ugs_nand2_1.spice", folder)
    shutil.copy(CASES / "truncated" / "ugs_nor2_1.spice", folder)
    stale = _stale(tmp_path / "lib")
    rc = cli.main([str(tmp_path / "lib"), "--extracted", str(folder), "--corners", "typ_1p20V_27C"])
    assert rc == 1
    assert "ugs_nor2_1.spice" in capsys.readouterr().err
    assert not stale.exists() and not list((tmp_path / "lib").glob("*.lib"))


def test_corner_without_models_writes_no_liberty(tmp_path, monkeypatch, capsys):
    corners = dict(ngspice.corners())
    corners["typ_1p20V_27C"] = ngspice.Corner("typ_1p20V_27C", "zz", 1.2, 27.0)
    monkeypatch.setattr(ngspice, "corners", lambda *a: corners)
    stale = _stale(tmp_path / "lib")
    assert cli.main([str(tmp_path / "lib"), "--corners", "typ_1p20V_27C"]) == 1
    assert "cornerMOSlv.lib" in capsys.readouterr().err
    assert not stale.exists()


def test_unsettled_cell_writes_no_liberty(tmp_path, capsys):
    # fighting_device/ugs_nor2_1.spice: an always-on pMOS (0.3 um by 0.5 um) on Y holds the low output
    # tens of millivolts above VSS
    stale = _stale(tmp_path / "lib")
    rc = cli.main([str(tmp_path / "lib"), "--extracted", str(CASES / "fighting_device"), "--corners",
                   "typ_1p20V_27C", "--cells", "ugs_nand2_1", "ugs_nor2_1", "-j", "4"])
    assert rc == 1
    assert "ugs_nor2_1 at typ_1p20V_27C" in capsys.readouterr().err
    assert not stale.exists() and not list((tmp_path / "lib").glob("*.lib"))


# ---- LIBERTY WRITER AND READER ----

def _result() -> ch.CellResult:
    r = ch.CellResult("ugs_test_1", TYP, ["A", "B"], ["Y"], {"Y": "!(A & B)"}, 7.0, [0.01, 0.1], [0.001, 0.01])
    r.timing.append(ch.TimingArc("A", "Y", True, "B",
                                 cell_rise=[[1, 2], [3, 4]], rise_transition=[[5, 6], [7, 8]],
                                 cell_fall=[[9, 10], [11, 12]], fall_transition=[[13, 14], [15, 16]],
                                 rise_power=[[0.1, 0.2], [0.3, 0.4]], fall_power=[[0.5, 0.6], [0.7, 0.8]]))
    r.capacitance = {"A": (0.002, 0.003), "B": (0.004, 0.005)}
    r.leakage = [("!A & !B", 10.0), ("!A & B", 20.0), ("A & !B", 30.0), ("A & B", 40.0)]
    return r


def test_liberty_tables_in_place(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(writer.library("typ_1p20V_27C", [_result()]))
    lib = parse_liberty(path.read_text())
    assert float(lib["slew_lower_threshold_pct_rise"]) == 20
    assert float(lib["input_threshold_pct_fall"]) == 50
    cell = lib.get_groups("cell")[0]
    y = [p for p in cell.get_groups("pin") if p.args == ["Y"]][0]
    timing = y.get_groups("timing")[0]
    assert str(timing["when"]).strip('"') == "B"
    assert timing.get_groups("cell_rise")[0].get_array("values")[1][0] == 3
    assert timing.get_groups("cell_fall")[0].get_array("values")[0][1] == 10
    a = [p for p in cell.get_groups("pin") if p.args == ["A"]][0]
    assert float(a["rise_capacitance"]) == 0.002 and float(a["fall_capacitance"]) == 0.003
    assert float(cell["cell_leakage_power"]) == 25
    assert reader.specify_delays(path)["ugs_test_1"][("A", "Y")] == (4, 12)


def test_one_input_cell_has_no_when(tmp_path):
    [arc] = logic.arcs(["A"], "Y", "!A")
    r = ch.CellResult("ugs_test_1", TYP, ["A"], ["Y"], {"Y": "!A"}, 3.0, [0.01, 0.1], [0.001, 0.01])
    r.timing.append(ch.TimingArc("A", "Y", True, logic.when(arc.states[0]),
                                 cell_rise=[[1, 2], [3, 4]], rise_transition=[[5, 6], [7, 8]],
                                 cell_fall=[[9, 10], [11, 12]], fall_transition=[[13, 14], [15, 16]],
                                 rise_power=[[0.1, 0.2], [0.3, 0.4]], fall_power=[[0.5, 0.6], [0.7, 0.8]]))
    r.capacitance = {"A": (0.002, 0.003)}
    r.leakage = [(logic.when(s), 10.0 * (n + 1)) for n, s in enumerate(logic.all_states(["A"]))]
    path = tmp_path / "inv.lib"
    path.write_text(writer.library("typ_1p20V_27C", [r]))
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    [y] = [p for p in cell.get_groups("pin") if p.args == ["Y"]]
    assert y.get_groups("timing")[0].get("when") is None
    assert y.get_groups("internal_power")[0].get("when") is None
    assert [str(g["when"]).strip('"') for g in cell.get_groups("leakage_power")] == ["!A", "A"]


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(writer.library("typ_1p20V_27C", [_result()])[:900])
    with pytest.raises(reader.LibertyError, match="cut.lib: not readable Liberty"):
        reader.specify_delays(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(reader.LibertyError, match="Liberty file missing"):
        reader.specify_delays(tmp_path / "none.lib")


# ---- HAND CHECK ----

# At the fastest slew and the largest load the delay is the load's RC time. R is the integral
# of dV / I over the output's first half swing (a DC sweep of the extracted devices), C is the
# load and the extracted wiring on Y.
def test_nand2_delay_against_rc_estimate(tmp_path):
    lines = (CASES / "nand2_drive.sp").read_text().splitlines()
    deck = ngspice.Deck(lines[0].lstrip("* "), "\n".join(lines[1:]) + "\n", ["k_fall", "k_rise"])
    k = ngspice.run(deck, TYP.temp, "drive", ngspice.models_header(TYP), base=CASES, runs=tmp_path).values

    lib = parse_liberty(TYPICAL.read_text())
    cell = [c for c in lib.get_groups("cell") if c.args == ["ugs_nand2_1"]][0]
    timing = [t for t in cell.get_groups("pin")[-1].get_groups("timing") if str(t["related_pin"]).strip('"') == "A"][0]
    load_f = float(lib.get_groups("lu_table_template")[0].get_array("index_2")[0][-1]) * 1e-12
    fall_s = float(timing.get_groups("cell_fall")[0].get_array("values")[0][-1]) * 1e-9
    rise_s = float(timing.get_groups("cell_rise")[0].get_array("values")[0][-1]) * 1e-9

    c_f = load_f + extracted.read("ugs_nand2_1", ROOT / "build" / "extracted").wiring_f("Y")
    fall_est, rise_est = k["k_fall"] * c_f, k["k_rise"] * c_f
    # each edge within 10%: a factor of two fails
    assert fall_s == pytest.approx(fall_est, rel=0.10)
    assert rise_s == pytest.approx(rise_est, rel=0.10)
    # rise over fall within 3%: swapped edges invert the ratio, which moves it by 14% here
    ratio, ratio_est = rise_s / fall_s, rise_est / fall_est
    assert ratio == pytest.approx(ratio_est, rel=0.03)
    assert abs((1 / ratio) / ratio_est - 1) > 0.06


# ---- A CELL WITH AN INNER STAGE ----

# The agreement the Liberty keeps with a re-simulation: within 5% or 2 ps, whichever is wider.
AGREE_SHARE = 0.05
AGREE_S = 2e-12


def test_inner_stage_only_where_an_inner_net_drives_the_output():
    folder = ROOT / "build" / "extracted"
    assert ch.inner_stage(extracted.read("ugs_buf_1", folder), ["A"], "Y")
    for cell, inputs in (("ugs_inv_1", ["A"]), ("ugs_nand2_1", ["A", "B"]), ("ugs_aoi21_1", ["A1", "A2", "B"])):
        assert not ch.inner_stage(extracted.read(cell, folder), inputs, "Y"), cell


def test_output_that_nothing_drives_fails():
    net = extracted.Extracted("case", Path("case.spice"), ["A", "Y", "VDD", "VSS"],
                              [("X0", "sg13_lv_nmos", {"drain": "n1", "gate": "A", "source": "VSS", "bulk": "VSS"})])
    with pytest.raises(ch.CharacteriseError, match="no transistor drives Y"):
        ch.inner_stage(net, ["A"], "Y")


BUF_ARC = logic.arcs(["A"], "Y", "A")[0]        # positive: the output rises first


@pytest.mark.parametrize("k_rise, k_fall", [(1e4, 2e4), (2e4, 1e4)])
def test_lateness_just_past_and_just_short_of_the_estimate(k_rise, k_fall):
    c_f = 1e-15
    values = {"cell_rise_0_0_0": k_rise * c_f + 1e-15, "cell_fall_0_0_0": k_fall * c_f - 1e-15,
              "cell_rise_0_1_0": k_rise * c_f + 5e-12, "cell_fall_0_1_0": k_fall * c_f + 7e-12}
    late = ch.lateness(values, BUF_ARC, [k_rise], [k_fall], c_f, 2, "case")
    assert late[0][0] == (pytest.approx(1e-15, abs=1e-18), 0.0)
    assert late[0][1] == (pytest.approx(5e-12, abs=1e-18), pytest.approx(7e-12, abs=1e-18))


def test_lateness_of_a_negative_arc_takes_the_fall_first():
    a = logic.arcs(["A"], "Y", "!A")[0]
    late = ch.lateness({"cell_fall_0_0_0": 30e-12, "cell_rise_0_0_0": 50e-12}, a, [1e4], [2e4], 1e-15, 1, "case")
    assert late[0][0] == (pytest.approx(20e-12), pytest.approx(30e-12))


@pytest.mark.parametrize("delay", [0.0, -1e-12])
def test_lateness_of_a_probe_without_a_delay_fails(delay):
    with pytest.raises(ch.CharacteriseError, match="probe"):
        ch.lateness({"cell_rise_0_0_0": delay, "cell_fall_0_0_0": 1e-11}, BUF_ARC, [1e4], [1e4], 1e-15, 1, "case")


def test_lateness_of_a_probe_missing_a_measure_fails():
    with pytest.raises(ch.CharacteriseError, match="no cell_fall_0_0_0"):
        ch.lateness({"cell_rise_0_0_0": 1e-11}, BUF_ARC, [1e4], [1e4], 1e-15, 1, "case")


def test_forced_points_reach_as_much_further_as_the_output_is_late():
    w = decks.window(18.6e-12, 4e-12, 5e-12)
    plain = decks._fine(w, 4e-12, 5e-12)
    assert decks._fine(w, 4e-12, 5e-12, 0.0, 0.0) == plain
    late = decks._fine(w, 4e-12, 5e-12, 36e-12, 30e-12)
    assert all(b > a for a, b in zip(late, late[1:]))
    first = [t for t in late if t < w.t1]
    second = [t for t in late if t >= w.t1]
    step = (w.ramp + 2 * 4e-12) / decks.FINE_STEPS
    assert first[1] - first[0] == pytest.approx(step)            # the step is the span's, unchanged
    # the last point lies within half a step of the reach
    assert first[-1] - w.t0 == pytest.approx(w.ramp + 2 * 4e-12 + 36e-12, abs=step / 2)
    assert second[-1] - w.t1 == pytest.approx(w.ramp + 2 * 5e-12 + 30e-12, abs=step / 2)
    assert max(t for t in plain if t < w.t1) - w.t0 == pytest.approx(w.ramp + 2 * 4e-12, abs=step / 2)


# ugs_buf_1's output moves only after its inner inverter, later than the output stage alone
# would move it. Its transition at the least slew and load, where the edge is shortest, is
# compared with the same point of the characteriser's deck run with a fine step.
@pytest.mark.parametrize("corner", sorted(ngspice.corners()))
def test_buffer_least_transition_against_fine_step(corner, tmp_path, monkeypatch):
    c = ngspice.corners()[corner]
    header = ngspice.models_header(c)
    net = extracted.read("ugs_buf_1", ROOT / "build" / "extracted")
    path = str(net.path.resolve())
    k = ngspice.run(decks.drive("ugs_buf_1", path, net.ports, ["A"], "Y", [BUF_ARC], c.vdd), c.temp, "drive",
                    header, runs=tmp_path).values
    slews_ns, loads_pf = ch.grid()
    # the reference step of `make step-check`
    monkeypatch.setattr(decks, "MAX_STEP_S", step.REFERENCE_STEP_S)
    monkeypatch.setattr(decks, "FINE_STEPS", step.REFERENCE_FINE_STEPS)
    deck, _ = decks.arc("ugs_buf_1", path, net.ports, ["A"], "Y", BUF_ARC, [slews_ns[0] * 1e-9], [loads_pf[0] * 1e-12],
                        [k["k_a_0_r"]], [k["k_a_0_f"]], net.wiring_f("Y"), c.vdd)
    fine = ngspice.run(deck, c.temp, "fine", header, runs=tmp_path).values

    lib = parse_liberty((ROOT / "lib" / f"ugateslice_{corner}.lib").read_text())
    cell = [g for g in lib.get_groups("cell") if g.args == ["ugs_buf_1"]][0]
    timing = [p for p in cell.get_groups("pin") if p.args == ["Y"]][0].get_groups("timing")[0]
    misses = []
    for edge in ("rise", "fall"):
        table = timing.get_groups(f"{edge}_transition")[0].get_array("values")
        liberty_s = float(table[0][0]) * 1e-9
        fine_s = fine[f"{edge}_transition_0_0_0"]
        if abs(liberty_s - fine_s) > max(AGREE_SHARE * fine_s, AGREE_S):
            misses.append(f"{edge}_transition: Liberty {liberty_s * 1e12:.2f} ps, fine step {fine_s * 1e12:.2f} ps")
    assert not misses, f"{corner}: " + "; ".join(misses)


# ---- FLIP-FLOP LIBERTY ----

def _flip_flop_result() -> ch.CellResult:
    from ugateslice.liberty.flipflop import FlipFlopPins
    ff = FlipFlopPins("CLK", "D", "Q", "Q_N", "RESET_N", "SET_N")
    r = ch.CellResult("ugs_test_ff", TYP, ["D", "CLK", "SET_N", "RESET_N"], ["Q", "Q_N"], {}, 54.0,
                      [0.01, 0.1], [0.001, 0.01])
    r.flip_flop = ff
    grid = [[1, 2], [3, 4]]
    r.timing = [ch.TimingArc("CLK", "Q", False, "", grid, grid, [[5, 6], [7, 8]], grid, grid, None,
                             timing_type="rising_edge", sense="non_unate"),
                ch.TimingArc("SET_N", "Q", True, "", grid, grid, None, None, grid, None, timing_type="preset")]
    r.constraint_slews_ns = [0.01, 0.1]
    r.constraints = [ch.Constraint("D", "CLK", "setup_rising", [[0.1, 0.2], [0.3, 0.4]], [[0.5, 0.6], [0.7, 0.8]]),
                     ch.Constraint("SET_N", "CLK", "recovery_rising", [[-0.1, -0.2], [-0.3, -0.4]], None),
                     ch.Constraint("CLK", "CLK", "min_pulse_width", [0.21, 0.22], [0.31, 0.32])]
    r.capacitance = {p: (0.002, 0.003) for p in r.inputs}
    r.pin_power = {"CLK": ([0.001, 0.002], [0.015, 0.016])}
    r.leakage = [("D & CLK & SET_N & RESET_N & Q & !Q_N", 500.0), ("!D & CLK & SET_N & RESET_N & !Q & Q_N", 600.0)]
    return r


def test_flip_flop_liberty_groups_in_place(tmp_path):
    path = tmp_path / "ff.lib"
    path.write_text(writer.library("typ_1p20V_27C", [_flip_flop_result()]))
    lib = parse_liberty(path.read_text())
    cell = lib.get_groups("cell")[0]
    ff = cell.get_groups("ff")[0]
    assert [str(a).strip('"') for a in ff.args] == ["IQ", "IQN"]
    assert str(ff["clocked_on"]).strip('"') == "CLK" and str(ff["next_state"]).strip('"') == "D"
    assert str(ff["preset"]).strip('"') == "!SET_N" and str(ff["clear"]).strip('"') == "!RESET_N"
    assert str(ff["clear_preset_var1"]) == "H" and str(ff["clear_preset_var2"]) == "H"
    pins = {p.args[0]: p for p in cell.get_groups("pin")}
    assert str(pins["CLK"]["clock"]) == "true"
    assert str(pins["Q"]["function"]).strip('"') == "IQ" and str(pins["Q_N"]["function"]).strip('"') == "IQN"
    setup = pins["D"].get_groups("timing")[0]
    assert str(setup["timing_type"]) == "setup_rising"
    assert setup.get_groups("fall_constraint")[0].get_array("values")[1][0] == 0.7
    checks = reader.specify_checks(path)["ugs_test_ff"]
    assert ("setup_rising", "D", "CLK", "rise", 0.4) in checks
    assert ("recovery_rising", "SET_N", "CLK", "rise", -0.4) in checks
    assert ("min_pulse_width", "CLK", "CLK", "fall", 0.32) in checks
    delays = reader.specify_delays(path)["ugs_test_ff"]
    assert delays[("CLK", "Q")] == (4, 8) and delays[("SET_N", "Q")] == (4, 4)


def test_flip_flop_constraint_table_without_the_specify_entry_fails(tmp_path):
    r = _flip_flop_result()
    r.constraints[0] = ch.Constraint("D", "CLK", "setup_rising", [[0.1]], None)
    path = tmp_path / "ff.lib"
    path.write_text(writer.library("typ_1p20V_27C", [r]))
    with pytest.raises(reader.LibertyError, match="setup_rising of D"):
        reader.specify_checks(path)
