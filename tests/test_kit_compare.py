from __future__ import annotations

import re
from pathlib import Path

import pytest

from ugateslice import kit
from ugateslice.liberty import characterise as ch
from ugateslice.liberty import extracted, logic, writer
from ugateslice.liberty.__main__ import cell_table
from ugateslice.sim import ngspice
from ugateslice.study import kit_compare as kc

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CORNERS = ngspice.corners()
TYP = CORNERS["typ_1p20V_27C"]
TOLERANCE = 0.05            # share of the characteriser's energy
HOLD_S = 1.5e-9             # time at each input level, long after the output has settled


def agrees(measured: float, expected: float) -> bool:
    return abs(measured - expected) <= TOLERANCE * abs(expected)


# ---- ENERGY OF ONE CYCLE, A SECOND SIMULATION ----

def _cycle_deck(net: extracted.Extracted, slew_s: float, load_f: float, vdd: float) -> tuple[ngspice.Deck, float]:
    ramp = slew_s / ((writer.SLEW_UPPER_PCT - writer.SLEW_LOWER_PCT) / 100)
    t0 = 50e-12
    t1 = t0 + ramp + HOLD_S
    t2 = t1 + ramp + HOLD_S
    wave = f"0 0 {t0:.6g} 0 {t0 + ramp:.6g} {vdd:g} {t1:.6g} {vdd:g} {t1 + ramp:.6g} 0"
    body = "\n".join([
        f".include {net.path.resolve()}",
        f"xdut {' '.join(p.lower() for p in net.ports)} {net.name}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"va a 0 pwl({wave})",
        "vb b 0 {vdd}",
        f"cload y 0 {load_f:.6g}",
        ".control",
        f"tran 0.1p {t2:.6g} 0 1p",
        f"meas tran q integ i(vvdd) from={t0:.6g} to={t2:.6g}",
        ".endc",
        ".end",
    ]) + "\n"
    return ngspice.Deck(f"{net.name}, one cycle of A with B high", body, ["q"], analyses=1), t1 - t0


def test_cycle_energy_matches_the_characteriser(tmp_path):
    lib, path = kc.kit_liberty()
    point = kc.bench_point(lib, path)
    cell = "ugs_nand2_1"
    [result] = ch.characterise(cell_table([cell]), [TYP], EXTRACTED, workers=2,
                               points=([point.slew_ns], [point.load_pf]), runs="test_kit_compare")
    [arc] = [a for a in result.timing if a.pin == "A"]
    internal_j = (arc.rise_energy[0][0] + arc.fall_energy[0][0]) * 1e-12

    net = extracted.read(cell, EXTRACTED)
    load_f = point.load_pf * 1e-12
    deck, high_s = _cycle_deck(net, point.slew_ns * 1e-9, load_f, TYP.vdd)
    run = ngspice.run(deck, TYP.temp, "cycle", ngspice.models_header(TYP), runs=tmp_path)
    leakage_w = dict(result.leakage)
    cycle_s = 2 * high_s
    leak_j = (leakage_w[logic.when({"A": 1, "B": 1})] * high_s
              + leakage_w[logic.when({"A": 0, "B": 1})] * (cycle_s - high_s)) * 1e-12
    supply_j = -TYP.vdd * run.values["q"]
    measured_j = supply_j - load_f * TYP.vdd ** 2 - leak_j

    assert supply_j > load_f * TYP.vdd ** 2
    assert agrees(measured_j, internal_j), f"cycle {measured_j * 1e15:.3f} fJ, characteriser {internal_j * 1e15:.3f} fJ"
    # the check must see a halved or doubled energy on either side
    assert TOLERANCE < 0.5
    for factor in (0.5, 2.0):
        assert not agrees(measured_j * factor, internal_j)
        assert not agrees(measured_j, internal_j * factor)


# ---- MISSING EXTRACTION ----

def test_missing_kit_extraction_names_the_file(tmp_path, capsys):
    empty = tmp_path / "extracted"
    empty.mkdir()
    out = tmp_path / "kit-comparison.md"
    assert kc.main([str(out), "--extracted", str(empty)]) == 1
    err = capsys.readouterr().err
    for name in ("sg13g2_nand2_1", "sg13g2_nor2_1"):
        assert str(empty / f"{name}.spice") in err
    assert not out.exists()


# ---- REPORT WRITER ----

# ours first, the kit second, with ours the greater in some rows and the smaller in others
MADE_UP = {
    "Delay, output rise (ps)": (120.0, 80.0),
    "Delay, output fall (ps)": (45.0, 90.0),
    "Output slew, rise (ps)": (66.0, 60.0),
    "Output slew, fall (ps)": (70.0, 100.0),
    "Internal energy, output rise (fJ)": (5.0, 4.0),
    "Internal energy, output fall (fJ)": (0.3, 1.2),
    "Leakage, mean of the input states (pW)": (60.0, 80.0),
    "Input capacitance A (fF)": (2.6, 3.25),
    "Input capacitance B (fF)": (3.6, 3.0),
}


def _result(cell: str, corner: ngspice.Corner, values: dict[str, float], area: float) -> ch.CellResult:
    r = ch.CellResult(cell, corner, ["A", "B"], ["Y"], {"Y": "!(A & B)"}, area, [0.1], [0.01])
    v = values
    r.timing = [ch.TimingArc("A", "Y", True, "B",
                             [[v["Delay, output rise (ps)"] / 1e3]], [[v["Output slew, rise (ps)"] / 1e3]],
                             [[v["Delay, output fall (ps)"] / 1e3]], [[v["Output slew, fall (ps)"] / 1e3]],
                             [[v["Internal energy, output rise (fJ)"] / 1e3]],
                             [[v["Internal energy, output fall (fJ)"] / 1e3]]),
                ch.TimingArc("B", "Y", True, "A", [[9.0]], [[9.0]], [[9.0]], [[9.0]], [[9.0]], [[9.0]])]
    leak = v["Leakage, mean of the input states (pW)"]
    r.leakage = [("!A & !B", 0.5 * leak), ("!A & B", 1.5 * leak), ("A & !B", leak), ("A & B", leak)]
    r.capacitance = {p: (0.9 * v[f"Input capacitance {p} (fF)"] / 1e3, 1.1 * v[f"Input capacitance {p} (fF)"] / 1e3)
                     for p in ("A", "B")}
    return r


def _net(cell: str, wn: float, wp: float) -> extracted.Extracted:
    devices = [("X0", kit.NMOS, {"D": "n1", "G": "A", "S": "VSS", "B": "VSS", "w": f"{wn}u", "l": "0.13u"}),
               ("X1", kit.NMOS, {"D": "Y", "G": "B", "S": "n1", "B": "VSS", "w": f"{wn}u", "l": "0.13u"}),
               ("X2", kit.PMOS, {"D": "Y", "G": "A", "S": "VDD", "B": "VDD", "w": f"{wp}u", "l": "0.13u"}),
               ("X3", kit.PMOS, {"D": "VDD", "G": "B", "S": "Y", "B": "VDD", "w": f"{wp}u", "l": "0.13u"})]
    return extracted.Extracted(cell, Path(f"{cell}.spice"), ["A", "B", "Y", "VDD", "VSS"], devices)


def _tables(text: str) -> dict[tuple[str, str], dict[str, list[str]]]:
    """Rows of every table, keyed by its section and subsection headings and then by the first cell."""
    tables, section, subsection = {}, "", ""
    for line in text.splitlines():
        if line.startswith("## "):
            section, subsection = line[3:], ""
        elif line.startswith("### "):
            subsection = line[4:]
        elif line.startswith("| ") and not line.startswith("|---"):
            cells = [x.strip() for x in line.strip("|").split("|")]
            tables.setdefault((section, subsection), {})[cells[0]] = cells[1:]
    return tables


def test_report_rows_and_ratios():
    hot = CORNERS["typ_1p20V_125C"]
    nand = {k: a for k, (a, _) in MADE_UP.items()}
    kit_nand = {k: b for k, (_, b) in MADE_UP.items()}
    results = []
    for corner, scale in ((TYP, 1.0), (hot, 2.0)):
        # the NOR2 pair takes the NAND2 pair's figures the other way round
        for cell, values, area in (("ugs_nand2_1", nand, 7.0), ("sg13g2_nand2_1", kit_nand, 10.0),
                                   ("ugs_nor2_1", kit_nand, 10.0), ("sg13g2_nor2_1", nand, 7.0)):
            results.append(_result(cell, corner, {k: v * scale for k, v in values.items()}, area))
    nets = {"ugs_nand2_1": _net("ugs_nand2_1", 0.74, 0.7), "sg13g2_nand2_1": _net("sg13g2_nand2_1", 0.74, 1.12),
            "ugs_nor2_1": _net("ugs_nor2_1", 0.3, 1.12), "sg13g2_nor2_1": _net("sg13g2_nor2_1", 0.74, 1.12)}
    liberty = {"sg13g2_nand2_1": {k: v / 2 for k, v in kit_nand.items()} | {kc.FIGURES[6]: 1.0},
               "sg13g2_nor2_1": {k: v * 4 for k, v in nand.items()} | {kc.FIGURES[6]: 1.0}}
    comparison = kc.Comparison(kc.Point(0.0966, 0.0116, 0.0029), kc.Run("python3 -m x", "today", "abc1234", 0),
                               results, nets, liberty)
    text = kc.report(comparison)
    assert text.splitlines()[0] == f"Generated by {kc.GENERATOR}. Regenerate it with `make {kc.TARGET}`."
    tables = _tables(text)

    for section, ours, theirs in (("NAND2: ugs_nand2_1 against sg13g2_nand2_1", nand, kit_nand),
                                  ("NOR2: ugs_nor2_1 against sg13g2_nor2_1", kit_nand, nand)):
        for subsection, scale in (("27 C (typ_1p20V_27C)", 1.0), ("125 C (typ_1p20V_125C)", 2.0)):
            rows = tables[(section, subsection)]
            for label in MADE_UP:
                assert rows[label] == [kc.number(ours[label] * scale), kc.number(theirs[label] * scale),
                                       f"{ours[label] / theirs[label]:.2f}"], (section, subsection, label)
            energy = ("Internal energy, output rise (fJ)", "Internal energy, output fall (fJ)")
            ours_sum, kit_sum = (sum(v[k] for k in energy) * scale for v in (ours, theirs))
            assert rows["Internal energy, rise plus fall (fJ)"] == [kc.number(ours_sum), kc.number(kit_sum),
                                                                   f"{ours_sum / kit_sum:.2f}"]
    cells = tables[("NAND2: ugs_nand2_1 against sg13g2_nand2_1", "Cells")]
    assert cells["Area (um2)"] == ["7.00", "10.0", "0.70"]
    assert cells["pmos W at A (um)"] == ["0.700", "1.12", "0.62"]
    assert cells["nmos at A"][:2] == ["series, next to VSS", "series, next to VSS"]

    check = tables[("Bench check", "")]
    assert check["Delay, output rise (ps)"] == ["80.0", "40.0", "2.00", "120", "480", "0.25"]


def test_report_wants_every_cell_and_corner():
    results = [_result("ugs_nand2_1", TYP, {k: a for k, (a, _) in MADE_UP.items()}, 7.0)]
    comparison = kc.Comparison(kc.Point(0.0966, 0.0116, 0.0029), kc.Run("x", "today", "abc1234", 0), results, {}, {})
    with pytest.raises(kc.CompareError, match=r"no result for .*sg13g2_nand2_1 at typ_1p20V_27C"):
        kc.report(comparison)


def test_ratio_of_zero_kit_figure_fails():
    with pytest.raises(kc.CompareError, match="zero"):
        kc.ratio(1.0, 0.0, "leakage")


def test_number_never_in_exponent_form():
    assert [kc.number(x) for x in (1234.0, 96.6, 2.886, 0.0123, -0.158)] == ["1234", "96.6", "2.89", "0.0123", "-0.158"]
    assert not re.search(r"e[+-]", kc.number(1e-5))
