from __future__ import annotations

import re
from pathlib import Path

import pytest

from ugateslice import kit
from ugateslice.liberty import characterise as ch
from ugateslice.liberty import extracted, logic, writer
from ugateslice.liberty.cells import cell_table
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

def _cycle_deck(net: extracted.Extracted, side: dict[str, int], slew_s: float, load_f: float,
                vdd: float) -> tuple[ngspice.Deck, float]:
    ramp = slew_s / ((writer.SLEW_UPPER_PCT - writer.SLEW_LOWER_PCT) / 100)
    t0 = 50e-12
    t1 = t0 + ramp + HOLD_S
    t2 = t1 + ramp + HOLD_S
    wave = f"0 0 {t0:.6g} 0 {t0 + ramp:.6g} {vdd:g} {t1:.6g} {vdd:g} {t1 + ramp:.6g} 0"
    held = [f"v{p.lower()} {p.lower()} 0 {'{vdd}' if v else '0'}" for p, v in side.items()]
    body = "\n".join([
        f".include {net.path.resolve()}",
        f"xdut {' '.join(p.lower() for p in net.ports)} {net.name}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"va a 0 pwl({wave})",
        *held,
        f"cload y 0 {load_f:.6g}",
        ".control",
        f"tran 0.1p {t2:.6g} 0 1p",
        f"meas tran q integ i(vvdd) from={t0:.6g} to={t2:.6g}",
        ".endc",
        ".end",
    ]) + "\n"
    return ngspice.Deck(f"{net.name}, one cycle of A at {logic.when(side)}", body, ["q"], analyses=1), t1 - t0


@pytest.mark.parametrize("cell", ["ugs_nand2_1", "ugs_nand3_1"])
def test_cycle_energy_matches_the_characteriser(tmp_path, cell):
    lib, path = kc.kit_liberty()
    point = kc.bench_point(lib, path)
    [result] = ch.characterise(cell_table([cell]), [TYP], EXTRACTED, workers=2,
                               points=([point.slew_ns], [point.load_pf]), runs="test_kit_compare")
    [arc] = [a for a in result.timing if a.pin == "A"]
    internal_j = (arc.rise_power[0][0] + arc.fall_power[0][0]) * 1e-12
    side = kc._state(arc.when)

    net = extracted.read(cell, EXTRACTED)
    load_f = point.load_pf * 1e-12
    deck, high_s = _cycle_deck(net, side, point.slew_ns * 1e-9, load_f, TYP.vdd)
    run = ngspice.run(deck, TYP.temp, f"cycle_{cell}", ngspice.models_header(TYP), runs=tmp_path)
    leakage_w = dict(result.leakage)
    cycle_s = 2 * high_s

    def state(a: int) -> str:
        return logic.when({p: side[p] if p in side else a for p in result.inputs})

    leak_j = (leakage_w[state(1)] * high_s + leakage_w[state(0)] * (cycle_s - high_s)) * 1e-12
    supply_j = -TYP.vdd * run.values["q"]
    measured_j = supply_j - load_f * TYP.vdd ** 2 - leak_j

    assert supply_j > load_f * TYP.vdd ** 2
    assert agrees(measured_j, internal_j), f"cycle {measured_j * 1e15:.3f} fJ, characteriser {internal_j * 1e15:.3f} fJ"
    # the check must see a halved or doubled energy on either side
    assert TOLERANCE < 0.5
    for factor in (0.5, 2.0):
        assert not agrees(measured_j * factor, internal_j)
        assert not agrees(measured_j, internal_j * factor)


# ---- PIN MAP ----

def _kit_cell(pair: kc.Pair) -> ch.Cell:
    lib, path = kc.kit_liberty()
    return kc.kit_cell(lib, path, pair, cell_table([pair.own])[pair.own], 9.0)


def test_pin_map_reads_the_kits_b1_as_our_b():
    [pair] = [p for p in kc.PAIRS if p.own == "ugs_aoi21_1"]
    assert pair.pins["B1"] == "B" and pair.pin_of(pair.kit, "B") == "B1" and pair.pin_of(pair.own, "B") == "B"
    cell = _kit_cell(pair)
    assert (cell.inputs, cell.outputs, cell.area_um2) == (["A1", "A2", "B1"], ["Y"], 9.0)
    assert logic.evaluate(cell.function["Y"], {"A1": 1, "A2": 1, "B1": 0}) == 0
    assert logic.evaluate(cell.function["Y"], {"A1": 1, "A2": 0, "B1": 0}) == 1
    for pair in kc.PAIRS:
        assert sorted(_kit_cell(pair).inputs) == sorted(p for p, ours in pair.pins.items() if ours != "Y")


def test_pin_map_reads_the_kits_nand3_by_place():
    [pair] = [p for p in kc.PAIRS if p.own == "ugs_nand3_1"]
    assert pair.by_place and pair.arcs == ("A", "B", "C")
    # our A and the kit's C are next to VSS, our C and the kit's A next to Y
    assert [pair.pin_of(pair.kit, p) for p in "ABC"] == ["C", "B", "A"]
    cell = _kit_cell(pair)
    assert (cell.inputs, cell.outputs) == (["C", "B", "A"], ["Y"])
    assert logic.evaluate(cell.function["Y"], {"A": 1, "B": 1, "C": 1}) == 0
    assert logic.evaluate(cell.function["Y"], {"A": 1, "B": 1, "C": 0}) == 1


def test_pin_map_whose_functions_differ_fails():
    swapped = kc.Pair("ugs_aoi21_1", "sg13g2_a21oi_1", {"A1": "A1", "A2": "B", "B1": "A2", "Y": "Y"}, ("A1",))
    with pytest.raises(kc.CompareError, match=r"sg13g2_a21oi_1 computes Y = .*ugs_aoi21_1 computes Y = .*"
                                              r"B1 as A2.*they differ at"):
        _kit_cell(swapped)
    other_cell = kc.Pair("ugs_oai21_1", "sg13g2_a21oi_1", {"A1": "A1", "A2": "A2", "B1": "B", "Y": "Y"}, ("A1",))
    with pytest.raises(kc.CompareError, match="they differ at"):
        _kit_cell(other_cell)


def test_pin_map_with_a_missing_pin_fails():
    for pins in ({"A1": "A1", "A2": "A2", "Y": "Y"},                  # no B1
                 {"A1": "A1", "A2": "A2", "B": "B", "Y": "Y"},        # B, which the kit's cell lacks
                 {"A1": "A1", "A2": "A2", "B1": "A2", "Y": "Y"}):     # our B read from nothing
        with pytest.raises(kc.CompareError, match=r"sg13g2_a21oi_1 has pins Y A1 A2 B1 and ugs_aoi21_1 has "
                                                  r"A1 A2 B Y, but the pin map reads"):
            _kit_cell(kc.Pair("ugs_aoi21_1", "sg13g2_a21oi_1", pins, ("A1",)))
    with pytest.raises(kc.CompareError, match="pin A1 is an input, and our Y is an output"):
        _kit_cell(kc.Pair("ugs_aoi21_1", "sg13g2_a21oi_1", {"A1": "Y", "A2": "A2", "B1": "B", "Y": "A1"}, ("A2",)))


# ---- MISSING EXTRACTION ----

def test_missing_kit_extraction_names_the_file(tmp_path, capsys):
    empty = tmp_path / "extracted"
    empty.mkdir()
    out = tmp_path / "kit-comparison.md"
    assert kc.main([str(out), "--extracted", str(empty)]) == 1
    err = capsys.readouterr().err
    for name in kc.KIT_NAMES:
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


def _arc(pin: str, when: str, v: dict[str, float], scale: float) -> ch.TimingArc:
    def one(label: str) -> list[list[float]]:
        return [[v[label] * scale / 1e3]]

    return ch.TimingArc(pin, "Y", True, when, one("Delay, output rise (ps)"), one("Output slew, rise (ps)"),
                        one("Delay, output fall (ps)"), one("Output slew, fall (ps)"),
                        one("Internal energy, output rise (fJ)"), one("Internal energy, output fall (fJ)"))


def _result(cell: str, corner: ngspice.Corner, values: dict[str, float], area: float,
            whens: dict[str, str] | None = None, function: str = "!(A & B)") -> ch.CellResult:
    """The first input's arc carries the values, each later input's the values times its place.
    whens: the side state of each input's arc, by default two-input states."""
    whens = whens or {"A": "B", "B": "A"}
    inputs = list(whens)
    r = ch.CellResult(cell, corner, inputs, ["Y"], {"Y": function}, area, [0.1], [0.01])
    v = values
    r.timing = [_arc(pin, when, v, n + 1) for n, (pin, when) in enumerate(whens.items())]
    leak = v["Leakage, mean of the input states (pW)"]
    r.leakage = [(f"state {n}", leak * (0.5 if n % 2 else 1.5)) for n in range(2 ** len(inputs))]
    # the last input takes B's capacitance, every other one A's
    for n, p in enumerate(inputs):
        c = v[f"Input capacitance {'B' if n == len(inputs) - 1 else 'A'} (fF)"] / 1e3
        r.capacitance[p] = (0.9 * c, 1.1 * c)
    return r


def _device(name: str, model: str, drain: str, gate: str, source: str, w: float):
    bulk = "VSS" if model == kit.NMOS else "VDD"
    return name, model, {"drain": drain, "gate": gate, "source": source, "bulk": bulk, "w": f"{w}u", "l": "0.13u"}


def _net(cell: str, wn: float, wp: float, next_to_vss: str = "A") -> extracted.Extracted:
    next_to_y = "B" if next_to_vss == "A" else "A"
    devices = [_device("X0", kit.NMOS, "n1", next_to_vss, "VSS", wn), _device("X1", kit.NMOS, "Y", next_to_y, "n1", wn),
               _device("X2", kit.PMOS, "Y", "A", "VDD", wp), _device("X3", kit.PMOS, "VDD", "B", "Y", wp)]
    return extracted.Extracted(cell, Path(f"{cell}.spice"), ["A", "B", "Y", "VDD", "VSS"], devices)


def _aoi21_net(cell: str, b: str, wn_b: float) -> extracted.Extracted:
    """An AOI21 whose third input is named b: A1 and A2 in series in the nmos, in parallel in the pmos."""
    devices = [_device("X0", kit.NMOS, "Y", "A1", "n1", 0.74), _device("X1", kit.NMOS, "n1", "A2", "VSS", 0.74),
               _device("X2", kit.NMOS, "Y", b, "VSS", wn_b), _device("X3", kit.PMOS, "VDD", "A1", "p1", 1.12),
               _device("X4", kit.PMOS, "p1", "A2", "VDD", 1.12), _device("X5", kit.PMOS, "p1", b, "Y", 1.12)]
    return extracted.Extracted(cell, Path(f"{cell}.spice"), ["A1", "A2", b, "Y", "VDD", "VSS"], devices)


def _nand3_net(cell: str, next_to_vss: str, next_to_y: str, wp: float) -> extracted.Extracted:
    devices = [_device("X0", kit.NMOS, "n1", next_to_vss, "VSS", 0.74),
               _device("X1", kit.NMOS, "n2", "B", "n1", 0.74),
               _device("X2", kit.NMOS, "Y", next_to_y, "n2", 0.74)]
    devices += [_device(f"X{3 + n}", kit.PMOS, "Y", pin, "VDD", wp) for n, pin in enumerate("ABC")]
    return extracted.Extracted(cell, Path(f"{cell}.spice"), ["A", "B", "C", "Y", "VDD", "VSS"], devices)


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


OWN_WHENS = {"A1": "A2 & !B", "A2": "A1 & !B", "B": "A1 & !A2"}
KIT_WHENS = {"A1": "A2 & !B1", "A2": "A1 & !B1", "B1": "!A1 & A2"}
KIT_NAND2_WHENS = {"B": "A", "A": "B"}                          # the kit's inputs in the order of ours
NAND3_WHENS = {"A": "B & C", "B": "A & C", "C": "A & B"}
KIT_NAND3_WHENS = {"C": "B & A", "B": "C & A", "A": "C & B"}     # the kit's inputs in the order of ours
FUNCTIONS = {"ugs_aoi21_1": "!((A1 & A2) | B)", "sg13g2_a21oi_1": "!((A1 & A2) | B1)",
             "ugs_oai21_1": "!((A1 | A2) & B)", "sg13g2_o21ai_1": "!((A1 | A2) & B1)",
             "ugs_nand3_1": "!(A & B & C)", "sg13g2_nand3_1": "!(A & B & C)"}


def _comparison(results: list[ch.CellResult], nets: dict, liberty: dict) -> kc.Comparison:
    return kc.Comparison(kc.Point(0.0966, 0.0116, 0.0029), kc.Run("python3 -m x", "today", "abc1234", 0),
                         results, nets, liberty)


NAND = {k: a for k, (a, _) in MADE_UP.items()}
KIT_NAND = {k: b for k, (_, b) in MADE_UP.items()}


def _every_pair() -> tuple[list[ch.CellResult], dict, dict]:
    """Results at two corners, netlists and the kit's Liberty figures for every pair of kc.PAIRS."""
    hot = CORNERS["typ_1p20V_125C"]
    nand, kit_nand = NAND, KIT_NAND
    results = []
    for corner, scale in ((TYP, 1.0), (hot, 2.0)):
        # the NOR2 pair takes the NAND2 pair's figures the other way round, and so does OAI21 against AOI21
        for cell, values, area, whens in (
                ("ugs_nand2_1", nand, 7.0, None), ("sg13g2_nand2_1", kit_nand, 10.0, KIT_NAND2_WHENS),
                ("ugs_nor2_1", kit_nand, 10.0, None), ("sg13g2_nor2_1", nand, 7.0, None),
                ("ugs_aoi21_1", nand, 9.0, OWN_WHENS), ("sg13g2_a21oi_1", kit_nand, 9.0, KIT_WHENS),
                ("ugs_oai21_1", kit_nand, 9.0, OWN_WHENS), ("sg13g2_o21ai_1", nand, 9.0, KIT_WHENS),
                ("ugs_nand3_1", nand, 9.0, NAND3_WHENS), ("sg13g2_nand3_1", kit_nand, 9.0, KIT_NAND3_WHENS)):
            results.append(_result(cell, corner, {k: v * scale for k, v in values.items()}, area, whens,
                                   FUNCTIONS.get(cell, "!(A & B)")))
    nets = {"ugs_nand2_1": _net("ugs_nand2_1", 0.74, 0.7), "sg13g2_nand2_1": _net("sg13g2_nand2_1", 0.74, 1.12, next_to_vss="B"),
            "ugs_nor2_1": _net("ugs_nor2_1", 0.3, 1.12), "sg13g2_nor2_1": _net("sg13g2_nor2_1", 0.74, 1.12),
            "ugs_aoi21_1": _aoi21_net("ugs_aoi21_1", "B", 0.3), "ugs_oai21_1": _aoi21_net("ugs_oai21_1", "B", 0.3),
            "sg13g2_a21oi_1": _aoi21_net("sg13g2_a21oi_1", "B1", 0.74),
            "sg13g2_o21ai_1": _aoi21_net("sg13g2_o21ai_1", "B1", 0.74),
            "ugs_nand3_1": _nand3_net("ugs_nand3_1", "A", "C", 0.53),
            "sg13g2_nand3_1": _nand3_net("sg13g2_nand3_1", "C", "A", 1.12)}
    liberty = {"sg13g2_nand2_1": {k: v / 2 for k, v in kit_nand.items()} | {kc.ARC_FIGURES[6]: 1.0},
               "sg13g2_nor2_1": {k: v * 4 for k, v in nand.items()} | {kc.ARC_FIGURES[6]: 1.0}}
    pairs = {p.kit: p for p in kc.PAIRS}
    for name in ("sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_nand3_1"):
        bench = kc.figures(next(r for r in results if r.cell == name and r.corner == TYP), pairs[name])
        liberty[name] = {k: (v if isinstance(v, str) else v / 2) for k, v in bench.items()}
    return results, nets, liberty


def test_report_rows_and_ratios():
    nand, kit_nand = NAND, KIT_NAND
    text = kc.report(_comparison(*_every_pair()))
    assert text.splitlines()[0] == f"Generated by {kc.GENERATOR}. Regenerate it with `make {kc.TARGET}`."
    tables = _tables(text)

    for section, ours, theirs in (("NAND2: ugs_nand2_1 against sg13g2_nand2_1", nand, kit_nand),
                                  ("NOR2: ugs_nor2_1 against sg13g2_nor2_1", kit_nand, nand)):
        for subsection, scale in (("27 C (typ_1p20V_27C)", 1.0), ("125 C (typ_1p20V_125C)", 2.0)):
            rows = tables[(section, subsection)]
            assert len(rows) == len(MADE_UP) + 2          # the header and the energy sum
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
    assert "nmos at B" not in cells

    # the kit's B1 stands in our B's rows, and B's arc carries the values three times over
    rows = tables[("AOI21: ugs_aoi21_1 against sg13g2_a21oi_1", "125 C (typ_1p20V_125C)")]
    label = "Delay, output rise (ps)"
    assert rows[f"B to Y, {label[0].lower()}{label[1:]}"] == [
        kc.number(nand[label] * 6), kc.number(kit_nand[label] * 6), f"{nand[label] / kit_nand[label]:.2f}"]
    assert rows["A1 to Y, side inputs"] == ["A2 & !B", "A2 & !B", ""]
    assert rows["B to Y, side inputs"] == ["A1 & !A2", "!A1 & A2", ""]
    assert rows["Input capacitance B (fF)"][:2] == [kc.number(nand["Input capacitance B (fF)"] * 2),
                                                    kc.number(kit_nand["Input capacitance B (fF)"] * 2)]
    assert not any("B1" in k for k in rows)
    assert ("Note that the pin B arcs are taken in different side states (A1 & !A2 in ugs_aoi21_1 and "
            "!A1 & A2 in sg13g2_a21oi_1), each its own cell's slowest.") in text
    cells = tables[("AOI21: ugs_aoi21_1 against sg13g2_a21oi_1", "Cells")]
    assert cells["nmos W at B (um)"] == ["0.300", "0.740", "0.41"]
    assert cells["nmos at B"][:2] == ["parallel", "parallel"]
    assert cells["pmos at B"][:2] == ["series, next to Y", "series, next to Y"]
    assert "The kit's B1 is read as our B." in text

    check = tables[("Bench check", "sg13g2_nand2_1 and sg13g2_nor2_1")]
    assert check["Delay, output rise (ps)"] == ["80.0", "40.0", "2.00", "120", "480", "0.25"]
    check = tables[("Bench check", "sg13g2_a21oi_1 and sg13g2_o21ai_1")]
    assert check["B to Y, side inputs"] == ["!A1 & A2", "!A1 & A2", ""] * 2
    assert check["Input capacitance B (fF)"][2] == "2.00"

    # NAND3 is read by place: our A (next to VSS) stands against the kit's C, which carries the first figures
    section = "NAND3: ugs_nand3_1 against sg13g2_nand3_1"
    cells = tables[(section, "Cells")]
    assert cells["nmos at A"][:2] == ["series, next to VSS", "series, next to VSS"]
    assert cells["nmos at B"][:2] == ["series, inside the stack", "series, inside the stack"]
    assert cells["nmos at C"][:2] == ["series, next to Y", "series, next to Y"]
    assert cells["pmos W at A (um)"] == ["0.530", "1.12", "0.47"]
    rows = tables[(section, "27 C (typ_1p20V_27C)")]
    label = "Delay, output fall (ps)"
    for pin, times in (("A", 1), ("B", 2), ("C", 3)):
        assert rows[f"{pin} to Y, {label[0].lower()}{label[1:]}"] == [
            kc.number(nand[label] * times), kc.number(kit_nand[label] * times), f"{nand[label] / kit_nand[label]:.2f}"]
    assert rows["A to Y, side inputs"] == ["B & C", "B & C", ""]
    assert rows["C to Y, side inputs"] == ["A & B", "A & B", ""]
    check = tables[("Bench check", "sg13g2_nand3_1")]
    assert check["A to Y, side inputs"] == ["B & C", "B & C", ""]
    assert ("For NAND2, NOR2 and NAND3 each input is compared with the kit's input at the same place in the "
            "series stack, not with the kit's input of the same name,") in text
    assert "In NAND3 the kit's A is read as our C and the kit's C is read as our A." in text
    assert "In NAND2 the kit's A is read as our B and the kit's B is read as our A." in text
    assert "In NOR2 the inputs of the same name stand at the same place." in text
    assert "The kit's B1 is read as our B." in text
    assert "in ugs_nand3_1 and" not in text
    assert "- For AOI21 and OAI21, the side states that the characteriser does not keep." in text


def test_report_by_place_wants_the_same_places_in_nand2():
    results, nets, liberty = _every_pair()
    nets["sg13g2_nand2_1"] = _net("sg13g2_nand2_1", 0.74, 1.12)     # the kit's stack in our order
    with pytest.raises(kc.CompareError, match=r"sg13g2_nand2_1 read as A as B, B as A, Y as Y is compared "
                                              r"by place, but our A drives the nmos next to VSS and the kit's B "
                                              r"the nmos next to Y"):
        kc.report(_comparison(results, nets, liberty))


def test_report_by_place_wants_the_same_places():
    results, nets, liberty = _every_pair()
    nets["sg13g2_nand3_1"] = _nand3_net("sg13g2_nand3_1", "A", "C", 1.12)     # the kit's stack in our order
    with pytest.raises(kc.CompareError, match=r"sg13g2_nand3_1 read as A as C, B as B, C as A, Y as Y is compared "
                                              r"by place, but our A drives the nmos next to VSS and the kit's C "
                                              r"the nmos next to Y"):
        kc.report(_comparison(results, nets, liberty))


def test_report_wants_every_cell_and_corner():
    results = [_result("ugs_nand2_1", TYP, {k: a for k, (a, _) in MADE_UP.items()}, 7.0)]
    with pytest.raises(kc.CompareError, match=r"no result for .*sg13g2_nand2_1 at typ_1p20V_27C"):
        kc.report(_comparison(results, {}, {}))


def test_ratio_of_zero_kit_figure_fails():
    with pytest.raises(kc.CompareError, match="zero"):
        kc.ratio(1.0, 0.0, "leakage")


def test_number_never_in_exponent_form():
    assert [kc.number(x) for x in (1234.0, 96.6, 2.886, 0.0123, -0.158)] == ["1234", "96.6", "2.89", "0.0123", "-0.158"]
    assert not re.search(r"e[+-]", kc.number(1e-5))
