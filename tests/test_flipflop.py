from __future__ import annotations

import contextlib
import functools
import io
import re
from pathlib import Path

import pytest

from ugateslice.liberty import __main__ as cli
from ugateslice.liberty import characterise as ch
from ugateslice.liberty import decks, flipflop, reader
from ugateslice.liberty.cells import cell_table
from ugateslice.sim import ngspice
from ugateslice.study import constraint_sweep as sweep

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "flipflop"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = ROOT / "lib" / "ugateslice_typ_1p20V_27C.lib"
ENERGY_DECK = ROOT / "benches" / "check" / "clock_energy_dffsr_a.sp"
CELL = "ugs_dffsr_a"
TYP = ngspice.corners()["typ_1p20V_27C"]
VDD = TYP.vdd
FF = cell_table([CELL])[CELL].flip_flop
GRID = ch.grid()                # slews (ns) and loads (pF) of the kit's delay template


# ---- BISECTION ----

def _bisect(working: float, failing: float, ok) -> flipflop.Bisection:
    b = flipflop.Bisection(working, failing)
    while not b.done():
        x = b.midpoint()
        b.take(x, ok(x))
    return b


@pytest.mark.parametrize("working, failing, ok", [
    (1.0, -1.0, lambda x: x >= 0.3),        # working above failing
    (-1.0, 1.0, lambda x: x <= 0.3),        # working below failing
])
def test_bisection_converges_on_the_threshold(working, failing, ok):
    b = _bisect(working, failing, ok)
    assert b.halvings == flipflop.HALVINGS == 12
    assert ok(b.working) and not ok(b.failing)
    assert abs(b.working - b.failing) == pytest.approx(2.0 / 2 ** 12)
    assert abs(b.working - 0.3) <= 2.0 / 2 ** 12


def test_a_thirteenth_halving_is_refused():
    b = _bisect(1.0, -1.0, lambda x: x >= 0.3)
    with pytest.raises(ValueError, match="takes 12 halvings"):
        b.take(b.midpoint(), True)
    assert b.halvings == 12


def test_value_before_the_last_halving_is_refused():
    b = flipflop.Bisection(1.0, 0.0, halvings=11)
    s = flipflop.Search("setup", "D", "rise", 1, 1)
    with pytest.raises(ValueError, match="11 of 12 halvings"):
        flipflop.constraint_value(b, s)
    b.take(b.midpoint(), True)
    assert flipflop.constraint_value(b, s) == pytest.approx(0.5e9)


@pytest.mark.parametrize("offset", [0.0 + 1e-12, 0.25, 1.0])
def test_an_offset_other_than_the_midpoint_is_refused(offset):
    b = flipflop.Bisection(1.0, -1.0)
    with pytest.raises(ValueError, match="not the bracket's midpoint"):
        b.take(offset, True)
    assert (b.working, b.failing, b.halvings) == (1.0, -1.0, 0)


# ---- ENDS OF THE BRACKET ----

WHERE = "ugs_dffsr_a at typ_1p20V_27C: setup of D (rise) against CLK, slew entries 1 and 1"


@pytest.mark.parametrize("working_ok, failing_ok, message", [
    (True, True, "do not differ \\(both work\\)"),
    (False, False, "never works at any offset in the window \\(both ends fail\\)"),
    (False, True, "wrong way round"),
])
def test_ends_that_do_not_hold_a_constraint_fail(working_ok, failing_ok, message):
    with pytest.raises(flipflop.FlipFlopError, match=f"^{re.escape(WHERE)}: .*{message}"):
        flipflop.start(working_ok, failing_ok, WHERE)


def test_ends_that_differ_start():
    flipflop.start(True, False, WHERE)


# ---- THE RULE ----

REFERENCE_S = 100e-12


def _out(delay_s=105e-12, q=VDD, qn=0.0, kept=None) -> flipflop.Outcome:
    return flipflop.Outcome(delay_s, q, qn, kept)


@pytest.mark.parametrize("delay_s, ok", [
    (1.099 * REFERENCE_S, True),
    (1.10 * REFERENCE_S, True),
    (1.101 * REFERENCE_S, False),
])
def test_delay_against_the_pushout(delay_s, ok):
    assert flipflop.works(_out(delay_s), 1, REFERENCE_S, VDD) is ok


def test_working_end_has_no_reference():
    assert flipflop.works(_out(10 * REFERENCE_S), 1, None, VDD)


@pytest.mark.parametrize("delay_s", [None, 0.0, -1e-12])
def test_missing_or_negative_delay_fails(delay_s):
    assert not flipflop.works(_out(delay_s), 1, REFERENCE_S, VDD)
    assert not flipflop.works(_out(delay_s), 1, None, VDD)


MV = 1e-3


@pytest.mark.parametrize("value, q, qn, ok", [
    (1, VDD - 0.1 * VDD + MV, 0.0, True),
    (1, VDD - 0.1 * VDD - MV, 0.0, False),
    (1, VDD, 0.1 * VDD - MV, True),
    (1, VDD, 0.1 * VDD + MV, False),
    (0, 0.1 * VDD - MV, VDD, True),
    (0, 0.1 * VDD + MV, VDD, False),
    (0, 0.0, 0.9 * VDD + MV, True),
    (0, 0.0, 0.9 * VDD - MV, False),
])
def test_output_against_its_rail(value, q, qn, ok):
    assert flipflop.works(_out(q=q, qn=qn), value, REFERENCE_S, VDD) is ok


def _kept(value: int, n: int, v: float) -> tuple:
    """Both outputs at their rails throughout, except entry n of (Q least, Q most, Q_N least, Q_N most)."""
    q, qn = value * VDD, (1 - value) * VDD
    kept = [q, q, qn, qn]
    kept[n] = v
    return tuple(kept)


@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("n, toward", [(0, -1), (1, 1), (2, -1), (3, 1)])
def test_removal_least_and_greatest(value, n, toward):
    rail = (value if n < 2 else 1 - value) * VDD
    q, qn = value * VDD, (1 - value) * VDD
    for step, ok in ((0.1 * VDD - MV, True), (0.1 * VDD + MV, False)):
        for sign in (toward, -toward):
            o = flipflop.Outcome(None, q, qn, _kept(value, n, rail + sign * step))
            assert flipflop.works(o, value, None, VDD) is ok, (step, sign)


def test_removal_ends_off_its_rail_fails():
    o = flipflop.Outcome(None, VDD - 0.1 * VDD - MV, 0.0, _kept(1, 0, VDD))
    assert not flipflop.works(o, 1, None, VDD)


def _setup_trial() -> flipflop.Trial:
    slews = [x * 1e-9 for x in GRID[0]]
    s = flipflop.Search("setup", FF.data, "rise", 1, 1)
    return flipflop.trial(s, FF, 100e-12, slews, 1e-15, VDD)


@pytest.mark.parametrize("q_s, qn_s", [(50e-12, 80e-12), (80e-12, 50e-12)])
def test_later_output_counts(q_s, qn_s):
    values = {"q_delay_0": q_s, "q_n_delay_0": qn_s, "q_end_0": VDD, "qn_end_0": 0.0}
    assert flipflop.outcome(_setup_trial(), FF, values, 0).delay_s == 80e-12


@pytest.mark.parametrize("missing", ["q_delay_0", "q_n_delay_0"])
def test_output_that_never_crosses_has_no_delay(missing):
    values = {"q_delay_0": 50e-12, "q_n_delay_0": 80e-12, "q_end_0": VDD, "qn_end_0": 0.0}
    values[missing] = None
    o = flipflop.outcome(_setup_trial(), FF, values, 0)
    assert o.delay_s is None
    assert not flipflop.works(o, 1, REFERENCE_S, VDD)


# ---- THE WIDEST PULSE OVER SIDE STATES ----

def _work() -> ch._FlipFlopWork:
    slews_ns, loads_pf = GRID
    return ch._FlipFlopWork(CELL, TYP, FF, "unused.spice", [], [x * 1e-9 for x in slews_ns],
                            [x * 1e-12 for x in loads_pf], "unused", flipflop.CONSTRAINT_SLEWS)


def _constraints(width_ps) -> dict:
    """Every search bisected to a value in ps from width_ps(search), or else from its slew entries."""
    w = _work()
    for s in w.searches:
        ps = width_ps(s) if s.kind == "width" else 100 * s.slew + s.clock_slew
        w.bisections[s.tag()] = flipflop.Bisection(ps * 1e-12, 0.0, halvings=flipflop.HALVINGS)
    r = ch.CellResult(CELL, TYP, [], [], {}, 0.0, [], [])
    w._constraints(r)
    return {(k.pin, k.timing_type): k for k in r.constraints}


@pytest.mark.parametrize("widths", [(100, 200), (200, 100)])
def test_widest_clock_pulse_over_side_states(widths):
    found = _constraints(lambda s: widths[s.side] + (1 if s.edge == "fall" else 0) if s.pin == FF.clock else 50)
    k = found[(FF.clock, "min_pulse_width")]
    assert k.rise == pytest.approx([0.200] * 3)
    assert k.fall == pytest.approx([0.201] * 3)


@pytest.mark.parametrize("widest", [0, 3])
def test_widest_preset_pulse_over_side_states(widest):
    found = _constraints(lambda s: 300 if s.side == widest else 100 + s.side)
    k = found[(FF.preset, "min_pulse_width")]
    assert k.rise is None
    assert k.fall == pytest.approx([0.300] * 3)


def test_constraint_grid_runs_constrained_slew_then_clock_slew():
    k = _constraints(lambda s: 1)[(FF.data, "setup_rising")]
    expected = [[0.0, 0.001, 0.006], [0.1, 0.101, 0.106], [0.6, 0.601, 0.606]]
    assert [row == pytest.approx(e) for row, e in zip(k.rise, expected)] == [True] * 3


# ---- LIBERTY OF THE CIRCUIT ----

def _cell(lib, name: str):
    cells = [c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == name]
    assert len(cells) == 1, f"{TYPICAL} holds {len(cells)} cells named {name}"
    return cells[0]


def _text(value) -> str:
    return str(value).strip('"')


def test_ff_group_is_the_circuit():
    cell = _cell(reader.read(TYPICAL), CELL)
    [ff] = cell.get_groups("ff")
    assert [_text(a) for a in ff.args] == ["IQ", "IQN"]
    assert {k: _text(ff[k]) for k in ("clocked_on", "next_state", "preset", "clear", "clear_preset_var1",
                                       "clear_preset_var2")} == {
        "clocked_on": "CLK", "next_state": "D", "preset": "!SET_N", "clear": "!RESET_N",
        "clear_preset_var1": "H", "clear_preset_var2": "H"}
    functions = {_text(p.args[0]): _text(p["function"]) for p in cell.get_groups("pin") if p.get("function")}
    assert functions == {"Q": "IQ", "Q_N": "IQN"}


def test_views_read_the_liberty_with_the_flip_flop():
    assert reader.specify_point(TYPICAL) == (GRID[0][1], GRID[1][1])
    assert (FF.clock, FF.q) in reader.specify_delays(TYPICAL)[CELL]


# ---- SECOND SIMULATION: SETUP AND HOLD ----

@pytest.mark.parametrize("verdicts", [
    [(-2, False), (-1, False), (0, True), (1, True), (2, True)],
    [(2, True), (1, True), (0, True), (-1, False), (-2, False)],
])
def test_least_working_offset_in_both_orders(verdicts):
    assert sweep.least_working([(x * 1e-12, ok) for x, ok in verdicts], "here") == 0.0


def test_least_working_offset_skips_a_lone_working_offset():
    verdicts = [(-3, False), (-2, True), (-1, False), (0, True), (1, True)]
    assert sweep.least_working([(x * 1e-12, ok) for x, ok in verdicts], "here") == 0.0


@pytest.mark.parametrize("verdicts, message", [
    ([(0, True), (1, True)], "lies below the sweep"),
    ([(0, False), (1, False)], "holds no constraint"),
    ([(0, False), (1, True), (2, False)], "holds no constraint"),
    ([], "no swept offset"),
])
def test_sweep_that_does_not_hold_the_constraint_fails(verdicts, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.least_working([(x * 1e-12, ok) for x, ok in verdicts], "here")


def test_offsets_are_whole_steps_across_the_value():
    found = sweep.offsets(140.023e-12)
    assert len(found) == 2 * round(sweep.SPAN_S / sweep.STEP_S) + 1
    assert found[0] == pytest.approx(134e-12) and found[-1] == pytest.approx(146e-12)


@pytest.mark.parametrize("difference_ps, ok", [(2.0, True), (-2.0, True), (2.01, False), (-2.01, False)])
def test_agreement_just_inside_and_just_outside(difference_ps, ok):
    s = sweep.Swept("setup", "rise", 100e-12, (100 + difference_ps) * 1e-12, ())
    if ok:
        sweep.check_agreement(s, "here")
    else:
        with pytest.raises(sweep.SweepError, match="over 2 ps"):
            sweep.check_agreement(s, "here")


def test_liberty_without_the_flip_flop_fails(tmp_path):
    path = tmp_path / "nand.lib"
    path.write_text('library (x) {\n  cell (ugs_nand2_1) {\n    area : 1;\n  }\n}\n')
    with pytest.raises(sweep.SweepError, match="0 cells named ugs_dffsr_a"):
        sweep.liberty_value(path, CELL, FF, "setup", "rise")


def test_garbled_liberty_fails_the_sweep(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(TYPICAL.read_text()[:5000])
    with pytest.raises(reader.LibertyError, match="cut.lib: not readable Liberty"):
        sweep.liberty_value(path, CELL, FF, "setup", "rise")


def test_setup_and_hold_swept_agree_with_the_liberty(tmp_path):
    found = sweep.sweep(TYPICAL, runs=tmp_path, folder=EXTRACTED)
    assert [(s.kind, s.edge) for s in found] == list(sweep.SWEPT)
    for s in found:
        assert abs(s.difference_s) <= sweep.AGREE_S, s
        assert sum(1 for _, ok in s.verdicts if not ok) >= 1


# ---- SECOND SIMULATION: CLOCK PIN ENERGY ----

ENERGY_MEASURES = ["rise_pj", "fall_pj", "clock_pj", "rise_q_v", "rise_qn_v", "fall_q_v", "fall_qn_v",
                   "leak_low_a", "leak_high_a"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def _deck_params() -> dict[str, float]:
    """The deck's numeric .param values, and its capacitors by name."""
    found = {}
    for line in ENERGY_DECK.read_text().splitlines():
        words = line.split()
        pairs = re.findall(r"(\w+)=([0-9.]+)([fpnu]?)(?=\s|$)", line) if line.startswith(".param") else []
        if words and words[0] in ("cq", "cqn"):
            pairs = re.findall(r"^(\w+) \w+ 0 ([0-9.]+)([fpnu]?)$", line)
        for name, number, unit in pairs:
            found[name] = float(number) * SCALE.get(unit, 1.0)
    return found


def test_energy_deck_times_its_windows_as_the_characteriser():
    p = _deck_params()
    slews_ns, loads_pf = GRID
    assert p["slew"] == pytest.approx(slews_ns[reader.SPECIFY_POINT[0]] * 1e-9)
    assert p["cq"] == pytest.approx(loads_pf[0] * 1e-12) and p["cqn"] == p["cq"]
    assert p["window_after"] == pytest.approx(decks.MIN_WINDOW_S)
    assert p["reset_slew"] == pytest.approx(flipflop.PREPARE_SLEW_S)
    assert p["settle"] == pytest.approx(flipflop.PREPARE_SETTLE_S)
    assert p["t_release"] == pytest.approx(decks.START_S)
    assert p["t_hold"] == pytest.approx(flipflop.LEAKAGE_S)


def _liberty_clock_energy() -> float:
    cell = _cell(reader.read(TYPICAL), CELL)
    [pin] = [p for p in cell.get_groups("pin") if _text(p.args[0]) == FF.clock]
    [power] = pin.get_groups("internal_power")
    n = reader.SPECIFY_POINT[0]
    return sum(float(power.get_groups(k)[0].get_array("values")[0][n]) for k in ("rise_power", "fall_power"))


def test_clock_energy_deck_agrees_with_the_liberty(tmp_path):
    deck = ngspice.read_deck(ENERGY_DECK, ENERGY_MEASURES, [], EXTRACTED / f"{CELL}.spice")
    values = ngspice.run(deck, TYP.temp, "clock_energy", ngspice.models_header(TYP),
                         base=ENERGY_DECK.parent, runs=tmp_path).values
    for name in ("rise_q_v", "fall_q_v"):
        assert abs(values[name]) <= decks.SETTLED * VDD, name
    for name in ("rise_qn_v", "fall_qn_v"):
        assert abs(values[name] - VDD) <= decks.SETTLED * VDD, name
    for name in ("leak_low_a", "leak_high_a"):
        assert -1e-8 < values[name] < 0, name
    assert values["clock_pj"] == pytest.approx(values["rise_pj"] + values["fall_pj"], rel=1e-4)
    assert values["clock_pj"] == pytest.approx(_liberty_clock_energy(), rel=0.05)


# ---- A FLIP-FLOP THAT CANNOT BE CHARACTERISED WRITES NO LIBERTY ----

def _stale(out: Path) -> Path:
    out.mkdir()
    stale = out / "ugateslice_typ_1p20V_27C.lib"
    stale.write_text("stale\n")
    return stale


def _cli(out: Path, extracted: Path) -> int:
    return cli.main([str(out), "--cells", CELL, "--corners", "typ_1p20V_27C", "--extracted", str(extracted),
                     "-j", "2"])


@pytest.fixture(scope="module")
def never_captures(tmp_path_factory) -> tuple[int, str, Path, Path]:
    """The CLI on never_captures/ugs_dffsr_a.spice, whose g4 D devices have their gates on VSS, so
    that D = 1 is never stored: exit code, standard error, the stale Liberty and the output folder.

    Two slews, two loads and one constraint slew keep the first pool to about a quarter of its runs."""
    out = tmp_path_factory.mktemp("never_captures") / "lib"
    stale = _stale(out)
    slews_ns, loads_pf = GRID
    narrow = functools.partial(ch.characterise, points=(slews_ns[:2], [loads_pf[0], loads_pf[-1]]),
                               constraint_entries=(reader.SPECIFY_POINT[0],))
    err = io.StringIO()
    with pytest.MonkeyPatch.context() as m, contextlib.redirect_stderr(err):
        m.setattr(ch, "characterise", narrow)
        rc = _cli(out, CASES / "never_captures")
    return rc, err.getvalue(), stale, out


def test_flip_flop_that_never_captures_writes_no_liberty(never_captures):
    rc, err, stale, out = never_captures
    assert rc == 1
    assert "no Liberty written" in err
    assert not stale.exists() and not list(out.glob("*.lib"))


def test_flip_flop_that_never_captures_is_named(never_captures):
    first = never_captures[1].splitlines()[0]
    for word in (CELL, "typ_1p20V_27C", FF.clock, "rise"):
        assert re.search(rf"\b{re.escape(word)}\b", first), (word, first)
    assert re.search(rf"\b({FF.data}|{FF.q}|{FF.qn})\b", first), first


def test_missing_netlist_writes_no_liberty(tmp_path, capsys):
    (tmp_path / "extracted").mkdir()
    stale = _stale(tmp_path / "lib")
    assert _cli(tmp_path / "lib", tmp_path / "extracted") == 1
    assert f"{CELL}.spice is missing" in capsys.readouterr().err
    assert not stale.exists() and not list((tmp_path / "lib").glob("*.lib"))


def _logged(deck: ngspice.Deck, temp: float, garble: str | None) -> str:
    """A log as ngspice prints it, every measure at 1 ps, with `garble` in place of one number."""
    lines = [f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000"] * (deck.analyses or 1)
    for name in deck.measures + deck.optional:
        lines.append(f"{name:<20}=  {garble if name == 'q_end_0' and garble else '1.000000e-12'}")
    return "\n".join(lines) + "\n"


def test_garbled_trial_measure_fails_its_run():
    trial = _setup_trial()
    deck = flipflop.trial_deck(CELL, "unused.spice", ["D"], FF, [trial], 1e-15, VDD, "setup of ugs_dffsr_a")
    assert ngspice.check_log(_logged(deck, 27, None), deck, 27, Path("run.log"))["q_end_0"] == 1e-12
    with pytest.raises(ngspice.RunError, match="measure q_end_0 has no number"):
        ngspice.check_log(_logged(deck, 27, "1.2O0000e+00"), deck, 27, Path("run.log"))


def test_garbled_trial_measure_writes_no_liberty(tmp_path, monkeypatch, capsys):
    # Every run is read from a made-up log, and the constraint trials' logs carry one garbled number.
    def run(deck, temp, name, header, **_):
        garble = "1.2O0000e+00" if "round 0" in deck.title else None
        values = ngspice.check_log(_logged(deck, temp, garble), deck, temp, Path(name) / "run.log")
        return ngspice.Result(values, deck.analyses or 1, deck.analyses or 1, 0.0, Path(name))

    monkeypatch.setattr(ngspice, "run", run)
    stale = _stale(tmp_path / "lib")
    assert _cli(tmp_path / "lib", EXTRACTED) == 1
    err = capsys.readouterr().err
    assert "measure q_end_0 has no number" in err and "no Liberty written" in err
    assert not stale.exists() and not list((tmp_path / "lib").glob("*.lib"))
