from __future__ import annotations

from pathlib import Path

import pytest

from ugateslice.sim import ngspice
from ugateslice.sim.ngspice import Deck, RunError

CASES = Path(__file__).resolve().parent / "cases" / "ngspice"
TYP = ngspice.corners()["typ_1p20V_27C"]


def _deck(name: str, measures=(), optional=()) -> Deck:
    lines = (CASES / name).read_text().splitlines()
    return Deck(lines[0].lstrip("* "), "\n".join(lines[1:]) + "\n", list(measures), list(optional))


def _run(deck: Deck, temp: float, tmp_path: Path, header: str | None = None, **kw) -> ngspice.Result:
    return ngspice.run(deck, temp, "t", header or ngspice.models_header(TYP), base=CASES, runs=tmp_path, **kw)


def _log(name: str) -> str:
    return (CASES / name).read_text()


# ---- TEMPERATURE ----

@pytest.mark.parametrize("temp", [27.0, -40.0])
def test_deck_without_temp_fails(tmp_path, monkeypatch, temp):
    real = ngspice.assemble
    monkeypatch.setattr(ngspice, "assemble", lambda *a, **k: ngspice.strip_temp(real(*a, **k)))
    with pytest.raises(RunError, match="no .temp"):
        _run(_deck("nand2_tran.sp", ["d_fall"]), temp, tmp_path)


def test_header_temp_replaced_by_requested(tmp_path):
    header = ngspice.models_header(TYP) + ".temp 27\n"
    result = _run(_deck("nand2_tran.sp", ["d_fall"], ["second_fall"]), -40.0, tmp_path, header)
    deck = (tmp_path / "t" / "deck.sp").read_text()
    assert [ln for ln in deck.splitlines() if ln.startswith(".temp")] == [".temp -40"]
    assert "Doing analysis at TEMP = -40.000000" in (tmp_path / "t" / "run.log").read_text()
    assert result.analyses == 1


def test_temp_in_include_counted(tmp_path):
    with pytest.raises(RunError, match="2 .temp lines"):
        _run(_deck("hidden_temp.sp", ["y_v"]), 27.0, tmp_path)


def test_deck_body_with_temp_refused():
    with pytest.raises(RunError, match="sets its own .temp"):
        ngspice.assemble(Deck("t", ".temp 27\n.end\n"), 27.0, "")


def test_log_with_other_temp_fails():
    with pytest.raises(RunError, match="TEMP = 27, not the requested -40"):
        ngspice.check_log(_log("wrong_temp.log"), Deck("t", "", ["d_fall", "d_rise"]), -40.0, Path("wrong_temp.log"))


def test_log_without_temp_fails():
    with pytest.raises(RunError, match="unproven"):
        ngspice.check_log(_log("no_temp_line.log"), Deck("t", "", ["d_fall"]), 27.0, Path("no_temp_line.log"))


def test_analysis_count_checked():
    with pytest.raises(RunError, match="1 analyses reported TEMP, the deck runs 2"):
        ngspice.check_log(_log("good.log"), Deck("t", "", ["d_fall"], ["period"], analyses=2), -40.0, Path("good.log"))


# ---- ERRORS AND MEASURES ----

def test_error_line_fails():
    with pytest.raises(RunError, match="unknown subckt"):
        ngspice.check_log(_log("error_line.log"), Deck("t", "", ["d_fall"]), -40.0, Path("error_line.log"))


def test_failed_optional_measure_is_absent():
    values = ngspice.check_log(_log("good.log"), Deck("t", "", ["d_fall"], ["period"]), -40.0, Path("good.log"))
    assert values == {"d_fall": pytest.approx(6.497272e-11), "period": None}


def test_failed_undeclared_measure_fails():
    with pytest.raises(RunError, match="out of interval"):
        ngspice.check_log(_log("good.log"), Deck("t", "", ["d_fall", "period"]), -40.0, Path("good.log"))


def test_garbled_value_fails():
    with pytest.raises(RunError, match="has no number"):
        ngspice.check_log(_log("garbled_value.log"), Deck("t", "", ["d_fall"]), -40.0, Path("garbled_value.log"))


def test_measure_printed_twice_fails():
    with pytest.raises(RunError, match="printed twice"):
        ngspice.check_log(_log("twice.log"), Deck("t", "", ["d_fall"]), -40.0, Path("twice.log"))


def test_missing_measure_fails_in_a_run(tmp_path):
    with pytest.raises(RunError, match="measure missing: d_rise"):
        _run(_deck("nand2_tran.sp", ["d_fall", "d_rise"], ["second_fall"]), 27.0, tmp_path)


def test_optional_measure_absent_in_a_run(tmp_path):
    result = _run(_deck("nand2_tran.sp", ["d_fall"], ["second_fall"]), 27.0, tmp_path)
    assert result.values["second_fall"] is None
    assert 10e-12 < result.values["d_fall"] < 200e-12


def test_undeclared_failing_measure_fails_in_a_run(tmp_path):
    with pytest.raises(RunError, match="second_fall"):
        _run(_deck("nand2_tran.sp", ["d_fall", "second_fall"]), 27.0, tmp_path)


# ---- GUARD AND CORNERS ----

def test_hung_run_is_killed_and_fails(tmp_path):
    with pytest.raises(RunError, match="killed after 1 s"):
        _run(_deck("slow.sp"), 27.0, tmp_path, guard_s=1)


def test_corner_without_models_names_the_file():
    corner = ngspice.Corner("zz_corner", "zz", 1.2, 27.0)
    with pytest.raises(RunError, match=r"no section mos_zz in .*cornerMOSlv.lib"):
        ngspice.models_header(corner)


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(RunError, match="corner file missing"):
        ngspice.corners(tmp_path / "none.toml")


def test_garbled_corner_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nvdd = 1.2\n')
    with pytest.raises(RunError, match="cannot read the corners"):
        ngspice.corners(path)
