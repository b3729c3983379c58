from __future__ import annotations

import functools
import re
from pathlib import Path

import pytest

from ugateslice import kit
from ugateslice.liberty import characterise as ch
from ugateslice.liberty import extracted, flipflop, logic, writer
from ugateslice.liberty.cells import cell_table
from ugateslice.sim import ngspice
from ugateslice.study import kit_compare as kc

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CORNERS = ngspice.corners()
TYP = CORNERS["typ_1p20V_27C"]
TOLERANCE = 0.05            # share of the characteriser's energy
HOLD_S = 1.5e-9             # time at each input level, long after the output has settled


@functools.cache
def _liberty():
    """The kit's typical Liberty, read once: the tests only read it."""
    return kc.kit_liberty()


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
    lib, path = _liberty()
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
    lib, path = _liberty()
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


def test_pin_map_reads_the_kits_x_as_our_y():
    [inv] = [p for p in kc.PAIRS if p.own == "ugs_inv_1"]
    [buf] = [p for p in kc.PAIRS if p.own == "ugs_buf_1"]
    assert (inv.kit, buf.kit) == ("sg13g2_inv_1", "sg13g2_buf_1")
    assert buf.pin_of(buf.kit, "Y") == "X" and buf.pin_of(buf.own, "Y") == "Y"
    cell = _kit_cell(buf)
    assert (cell.inputs, cell.outputs) == (["A"], ["X"])
    assert [logic.evaluate(cell.function["X"], {"A": a}) for a in (0, 1)] == [0, 1]
    cell = _kit_cell(inv)
    assert [logic.evaluate(cell.function["Y"], {"A": a}) for a in (0, 1)] == [1, 0]


def test_pin_map_of_an_inverter_against_a_buffer_fails():
    with pytest.raises(kc.CompareError, match=r"sg13g2_buf_1 computes X = A and ugs_inv_1 computes Y = !A.*they differ"):
        _kit_cell(kc.Pair("ugs_inv_1", "sg13g2_buf_1", kc.BUFFER, ("A",)))
    with pytest.raises(kc.CompareError, match=r"sg13g2_inv_1 has pins Y A and ugs_buf_1 has A Y, but the pin map reads A as A, X as Y"):
        _kit_cell(kc.Pair("ugs_buf_1", "sg13g2_inv_1", kc.BUFFER, ("A",)))


# ---- DEVICES ----

def test_devices_name_a_lone_device_and_a_first_stage():
    [inv] = [p for p in kc.PAIRS if p.own == "ugs_inv_1"]
    [buf] = [p for p in kc.PAIRS if p.own == "ugs_buf_1"]
    rows = kc.devices(_inv_net("ugs_inv_1", 0.65, 1.12), inv, ["A"], "Y")
    assert (rows["nmos at A"], rows["pmos at A"], rows["nmos W at A (um)"]) == ("alone", "alone", 0.65)
    rows = kc.devices(_buf_net("sg13g2_buf_1", "X", "net1", 0.55, 0.84), buf, ["A"], "X")
    assert (rows["nmos at A"], rows["pmos at A"], rows["pmos W at A (um)"]) == ("first stage", "first stage", 0.84)
    # a parallel device shares the output with another of its kind, in either order of the netlist
    [nand2] = [p for p in kc.PAIRS if p.own == "ugs_nand2_1"]
    for net in (_net("ugs_nand2_1", 0.74, 0.7), _net("ugs_nand2_1", 0.74, 0.7, next_to_vss="B")):
        assert kc.devices(net, nand2, ["A", "B"], "Y")["pmos at A"] == "parallel"
        net.devices.reverse()
        assert kc.devices(net, nand2, ["A", "B"], "Y")["pmos at A"] == "parallel"


def test_devices_of_a_buffer_cut_from_its_second_stage_fail():
    [buf] = [p for p in kc.PAIRS if p.own == "ugs_buf_1"]
    net = _buf_net("ugs_buf_1", "Y", "A_N", 0.7, 1.12)
    net.devices[:] = [d for d in net.devices if d[2]["gate"] != "A_N"] + [
        _device("X2", kit.NMOS, "Y", "n9", "VSS", 0.74), _device("X3", kit.PMOS, "Y", "n9", "VDD", 1.12)]
    with pytest.raises(kc.CompareError, match=r"ugs_buf_1.spice: the sg13_lv_nmos on A reach neither Y nor a gate"):
        kc.devices(net, buf, ["A"], "Y")


# ---- MISSING EXTRACTION ----

def test_missing_kit_extraction_names_the_file(tmp_path, capsys):
    empty = tmp_path / "extracted"
    empty.mkdir()
    out = tmp_path / "kit-comparison.md"
    assert kc.main([str(out), "--extracted", str(empty)]) == 1
    err = capsys.readouterr().err
    for name in kc.KIT_NAMES + kc.KIT_FLOP_NAMES + kc.OWN_FLOPS:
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


def _arc(pin: str, when: str, v: dict[str, float], scale: float, output: str = "Y") -> ch.TimingArc:
    def one(label: str) -> list[list[float]]:
        return [[v[label] * scale / 1e3]]

    return ch.TimingArc(pin, output, True, when, one("Delay, output rise (ps)"), one("Output slew, rise (ps)"),
                        one("Delay, output fall (ps)"), one("Output slew, fall (ps)"),
                        one("Internal energy, output rise (fJ)"), one("Internal energy, output fall (fJ)"))


def _result(cell: str, corner: ngspice.Corner, values: dict[str, float], area: float,
            whens: dict[str, str] | None = None, function: str = "!(A & B)", output: str = "Y") -> ch.CellResult:
    """The first input's arc carries the values, each later input's the values times its place.
    whens: the side state of each input's arc, by default two-input states."""
    whens = whens or {"A": "B", "B": "A"}
    inputs = list(whens)
    r = ch.CellResult(cell, corner, inputs, [output], {output: function}, area, [0.1], [0.01])
    v = values
    r.timing = [_arc(pin, when, v, n + 1, output) for n, (pin, when) in enumerate(whens.items())]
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


def _inv_net(cell: str, wn: float, wp: float) -> extracted.Extracted:
    devices = [_device("X0", kit.NMOS, "Y", "A", "VSS", wn), _device("X1", kit.PMOS, "Y", "A", "VDD", wp)]
    return extracted.Extracted(cell, Path(f"{cell}.spice"), ["A", "Y", "VDD", "VSS"], devices)


def _buf_net(cell: str, output: str, inner: str, wn1: float, wp1: float) -> extracted.Extracted:
    devices = [_device("X0", kit.NMOS, inner, "A", "VSS", wn1), _device("X1", kit.PMOS, inner, "A", "VDD", wp1),
               _device("X2", kit.NMOS, output, inner, "VSS", 0.74), _device("X3", kit.PMOS, output, inner, "VDD", 1.12)]
    return extracted.Extracted(cell, Path(f"{cell}.spice"), ["A", output, "VDD", "VSS"], devices)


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
             "ugs_nand3_1": "!(A & B & C)", "sg13g2_nand3_1": "!(A & B & C)",
             "ugs_inv_1": "!A", "sg13g2_inv_1": "!A", "ugs_buf_1": "A", "sg13g2_buf_1": "A"}
ONE_WHEN = {"A": ""}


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
                ("ugs_nand3_1", nand, 9.0, NAND3_WHENS), ("sg13g2_nand3_1", kit_nand, 9.0, KIT_NAND3_WHENS),
                ("ugs_inv_1", nand, 7.0, ONE_WHEN), ("sg13g2_inv_1", kit_nand, 5.0, ONE_WHEN),
                ("ugs_buf_1", kit_nand, 7.0, ONE_WHEN), ("sg13g2_buf_1", nand, 7.0, ONE_WHEN)):
            results.append(_result(cell, corner, {k: v * scale for k, v in values.items()}, area, whens,
                                   FUNCTIONS.get(cell, "!(A & B)"), "X" if cell == "sg13g2_buf_1" else "Y"))
    nets = {"ugs_nand2_1": _net("ugs_nand2_1", 0.74, 0.7), "sg13g2_nand2_1": _net("sg13g2_nand2_1", 0.74, 1.12, next_to_vss="B"),
            "ugs_nor2_1": _net("ugs_nor2_1", 0.3, 1.12), "sg13g2_nor2_1": _net("sg13g2_nor2_1", 0.74, 1.12),
            "ugs_aoi21_1": _aoi21_net("ugs_aoi21_1", "B", 0.3), "ugs_oai21_1": _aoi21_net("ugs_oai21_1", "B", 0.3),
            "sg13g2_a21oi_1": _aoi21_net("sg13g2_a21oi_1", "B1", 0.74),
            "sg13g2_o21ai_1": _aoi21_net("sg13g2_o21ai_1", "B1", 0.74),
            "ugs_nand3_1": _nand3_net("ugs_nand3_1", "A", "C", 0.53),
            "sg13g2_nand3_1": _nand3_net("sg13g2_nand3_1", "C", "A", 1.12),
            "ugs_inv_1": _inv_net("ugs_inv_1", 0.65, 1.12), "sg13g2_inv_1": _inv_net("sg13g2_inv_1", 0.74, 1.12),
            "ugs_buf_1": _buf_net("ugs_buf_1", "Y", "A_N", 0.7, 1.12),
            "sg13g2_buf_1": _buf_net("sg13g2_buf_1", "X", "net1", 0.55, 0.84)}
    liberty = {"sg13g2_nand2_1": {k: v / 2 for k, v in kit_nand.items()} | {kc.ARC_FIGURES[6]: 1.0},
               "sg13g2_nor2_1": {k: v * 4 for k, v in nand.items()} | {kc.ARC_FIGURES[6]: 1.0}}
    pairs = {p.kit: p for p in kc.PAIRS}
    for name in ("sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_nand3_1", "sg13g2_inv_1", "sg13g2_buf_1"):
        bench = kc.figures(next(r for r in results if r.cell == name and r.corner == TYP), pairs[name])
        liberty[name] = {k: (v if isinstance(v, str) else v / 2) for k, v in bench.items()}
    return results, nets, liberty


def test_report_rows_and_ratios():
    nand, kit_nand = NAND, KIT_NAND
    text = kc.report(_every_cell())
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

    # the inverter and buffer: one input, and the kit's X read as our Y
    assert "INV and BUF have the one input A. The kit's X is read as our Y." in text
    assert "- The pin B arc of NAND2 and NOR2. It is simulated in the same runs but not reported." in text
    assert "For NAND2 and NOR2 every delay, slew and energy below is for the pin A arc (A to Y)." in text
    for section, ours, theirs, area in (("INV: ugs_inv_1 against sg13g2_inv_1", nand, kit_nand, "1.40"),
                                        ("BUF: ugs_buf_1 against sg13g2_buf_1", kit_nand, nand, "1.00")):
        rows = tables[(section, "125 C (typ_1p20V_125C)")]
        # the one input takes the made-up B's capacitance
        for label, shown in [(x, x) for x in MADE_UP if not x.startswith("Input")] + \
                            [("Input capacitance B (fF)", "Input capacitance A (fF)")]:
            assert rows[shown] == [kc.number(ours[label] * 2), kc.number(theirs[label] * 2),
                                   f"{ours[label] / theirs[label]:.2f}"], (section, label)
        assert "Input capacitance B (fF)" not in rows
        assert tables[(section, "Cells")]["Area (um2)"][2] == area
    cells = tables[("BUF: ugs_buf_1 against sg13g2_buf_1", "Cells")]
    assert cells["nmos at A"][:2] == ["first stage", "first stage"]
    assert cells["pmos W at A (um)"] == ["1.12", "0.840", "1.33"]
    check = tables[("Bench check", "sg13g2_inv_1 and sg13g2_buf_1")]
    assert check["Delay, output rise (ps)"] == ["80.0", "40.0", "2.00", "120", "60.0", "2.00"]


def test_report_by_place_wants_the_same_places_in_nand2():
    c = _every_cell()
    c.nets["sg13g2_nand2_1"] = _net("sg13g2_nand2_1", 0.74, 1.12)     # the kit's stack in our order
    with pytest.raises(kc.CompareError, match=r"sg13g2_nand2_1 read as A as B, B as A, Y as Y is compared "
                                              r"by place, but our A drives the nmos next to VSS and the kit's B "
                                              r"the nmos next to Y"):
        kc.report(c)


def test_report_by_place_wants_the_same_places():
    c = _every_cell()
    c.nets["sg13g2_nand3_1"] = _nand3_net("sg13g2_nand3_1", "A", "C", 1.12)     # the kit's stack in our order
    with pytest.raises(kc.CompareError, match=r"sg13g2_nand3_1 read as A as C, B as B, C as A, Y as Y is compared "
                                              r"by place, but our A drives the nmos next to VSS and the kit's C "
                                              r"the nmos next to Y"):
        kc.report(c)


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


# ---- FLIP-FLOPS ----

OWN_FF = flipflop.FlipFlopPins("CLK", "D", "Q", "Q_N", "RESET_N", "SET_N")
DFRBP = flipflop.FlipFlopPins("CLK", "D", "Q", "Q_N", "RESET_B")
SDFBBP = flipflop.FlipFlopPins("CLK", "D", "Q", "Q_N", "RESET_B", "SET_B", ties=(("SCD", 0), ("SCE", 0)), both_qn=0)
INPUTS = {"ugs": ["D", "CLK", "SET_N", "RESET_N"], "dfrbp": ["D", "CLK", "RESET_B"],
          "sdfbbp": ["D", "CLK", "SET_B", "RESET_B", "SCD", "SCE"]}

# ps, fJ, pW and fF as the report shows them
FLOP = {"delay_rise": 280.0, "delay_fall": 450.0, "slew_rise": 90.0, "slew_fall": 70.0,
        "setup_rise": 118.0, "setup_fall": 87.0, "hold_rise": 19.0, "hold_fall": -31.0,
        "clock_rise": 0.3, "clock_fall": 15.0, "store_1": 14.0, "store_0": 13.0,
        "leak": 500.0, "cap_clk": 2.0, "cap_d": 1.5}
KIT_FLOP = {"delay_rise": 220.0, "delay_fall": 219.0, "slew_rise": 60.0, "slew_fall": 50.0,
            "setup_rise": 158.0, "setup_fall": 146.0, "hold_rise": -35.0, "hold_fall": -43.0,
            "clock_rise": 9.3, "clock_fall": 12.6, "store_1": 16.0, "store_0": 18.0,
            "leak": 550.0, "cap_clk": 2.8, "cap_d": 1.6}


def _flop_result(cell: str, corner: ngspice.Corner, ff: flipflop.FlipFlopPins, inputs: list[str],
                 v: dict[str, float], area: float, slews=(0.0966,)) -> ch.CellResult:
    """A flip-flop's result with one grid point. Each leakage state alternates half and one and a
    half times v["leak"], and the states with the preset asserted carry a tenth of it more."""
    r = ch.CellResult(cell, corner, inputs, [ff.q, ff.qn], {}, area, list(slews), [0.0116])
    r.flip_flop = ff
    r.constraint_slews_ns = list(slews)

    def one(key: str) -> list[list[float]]:
        return [[v[key] / 1e3]]

    r.timing = [
        ch.TimingArc(ff.clock, ff.q, False, "", one("delay_rise"), one("slew_rise"), one("delay_fall"),
                     one("slew_fall"), one("store_1"), None, timing_type="rising_edge", sense="non_unate"),
        ch.TimingArc(ff.clock, ff.qn, False, "", [[0.5]], [[0.1]], [[0.6]], [[0.1]], one("store_0"), None,
                     timing_type="rising_edge", sense="non_unate"),
        ch.TimingArc(ff.clear, ff.q, True, "", None, None, [[0.3]], [[0.1]], None, None, timing_type="clear"),
    ]
    r.constraints = [
        ch.Constraint(ff.data, ff.clock, "setup_rising", one("setup_rise"), one("setup_fall")),
        ch.Constraint(ff.data, ff.clock, "hold_rising", one("hold_rise"), one("hold_fall")),
        ch.Constraint(ff.clear, ff.clock, "recovery_rising", [[0.9]], None),
        ch.Constraint(ff.clock, ff.clock, "min_pulse_width", [0.2], [0.2]),
    ]
    r.pin_power = {ff.clock: ([v["clock_rise"] / 1e3], [v["clock_fall"] / 1e3]), ff.data: ([0.01], [0.01])}
    found = flipflop.states(ff, 1) + flipflop.states(ff, 0)
    r.leakage = []
    for n, s in enumerate(found):
        pw = v["leak"] * (0.5 if n % 2 else 1.5)
        if ff.preset and dict(s.inputs)[ff.preset] == 0:
            pw += v["leak"] / 10
        r.leakage.append((s.when(ff), pw))
    for p, key in ((ff.clock, "cap_clk"), (ff.data, "cap_d")):
        r.capacitance[p] = (0.9 * v[key] / 1e3, 1.1 * v[key] / 1e3)
    return r


def _own_flop(name: str = "ugs_dffsr_a") -> ch.Cell:
    return cell_table([name])[name]


def _kit_flop(k: kc.KitFlop, own: str = "ugs_dffsr_a") -> ch.Cell:
    lib, path = _liberty()
    return kc.kit_flop(lib, path, k, own, _own_flop(own), 50.0)


def test_kit_flops_read_in_their_pin_names():
    dfrbp, sdfbbp = kc.KIT_FLOPS
    assert (dfrbp.name, sdfbbp.name) == ("sg13g2_dfrbp_1", "sg13g2_sdfbbp_1")
    cell = _kit_flop(dfrbp)
    assert (cell.inputs, cell.outputs, cell.area_um2) == (["D", "CLK", "RESET_B"], ["Q", "Q_N"], 50.0)
    assert cell.flip_flop == DFRBP
    cell = _kit_flop(sdfbbp, "ugs_dffsr_b")
    assert cell.inputs == ["D", "CLK", "SET_B", "RESET_B", "SCD", "SCE"]
    # the scan input inactive, and Q_N low with set and reset asserted together, as the kit's Liberty says
    assert cell.flip_flop == SDFBBP
    assert _own_flop().flip_flop.preset == "SET_N" and _own_flop().flip_flop.both_qn == 1
    lib, path = _liberty()
    cells = kc.kit_flops(lib, path, cell_table(kc.OWN_FLOPS), {k: 1.0 for k in kc.KIT_FLOP_NAMES})
    assert [c.flip_flop for c in cells.values()] == [DFRBP, SDFBBP]


@pytest.mark.parametrize("pins, ties, problem", [
    ({"Q": "Q", "Q_N": "Q_N", "CLK": "CLK", "D": "D"}, (), r"the kit's RESET_B unread; our RESET_N read from nothing"),
    (kc.FLOP_PINS | {"SET_B": "SET_N"}, (), r"no kit pin SET_B"),
    (kc.FLOP_PINS | {"RESET_B": "RESET"}, (), r"RESET not ours; our RESET_N read from nothing"),
    (kc.FLOP_PINS | {"D": "CLK"}, (), r"a pin read twice; our D read from nothing"),
    (kc.FLOP_PINS, (("RESET_B", 1),), r"a pin read twice"),
])
def test_kit_flop_with_a_wrong_or_missing_pin_fails(pins, ties, problem):
    k = kc.KitFlop("sg13g2_dfrbp_1", pins, ties)
    with pytest.raises(kc.CompareError, match=r"sg13g2_dfrbp_1 has pins Q Q_N CLK D RESET_B and ugs_dffsr_a has "
                                              r"D CLK SET_N RESET_N Q Q_N, but the pin map reads .*\(" + problem):
        _kit_flop(k)


def test_kit_flop_without_its_scan_pins_held_fails():
    pins = kc.FLOP_PINS | {"SET_B": "SET_N"}
    with pytest.raises(kc.CompareError, match=r"sg13g2_sdfbbp_1 has pins .* \(the kit's SCD SCE unread\)"):
        _kit_flop(kc.KitFlop("sg13g2_sdfbbp_1", pins))
    # with SCE high the flip-flop stores SCD, not D
    with pytest.raises(kc.CompareError, match=r"the next state \(SCE&SCD\)\|\(!SCE&D\) is not D at .*with SCD low, "
                                              r"SCE high"):
        _kit_flop(kc.KitFlop("sg13g2_sdfbbp_1", pins, (("SCD", 0), ("SCE", 1))))


def test_kit_flop_read_in_the_wrong_roles_fails():
    pins = kc.FLOP_PINS | {"SET_B": "SET_N"}
    ties = (("SCD", 0), ("SCE", 0))
    with pytest.raises(kc.CompareError, match=r"the clear !RESET_B is not SET_B low"):
        _kit_flop(kc.KitFlop("sg13g2_sdfbbp_1", pins | {"RESET_B": "SET_N", "SET_B": "RESET_N"}, ties))
    with pytest.raises(kc.CompareError, match=r"pin Q_N, read as our Q, has the function IQN, not IQ"):
        _kit_flop(kc.KitFlop("sg13g2_dfrbp_1", kc.FLOP_PINS | {"Q": "Q_N", "Q_N": "Q"}))
    with pytest.raises(kc.CompareError, match=r"clocked on CLK, and the pin map reads D as our CLK"):
        _kit_flop(kc.KitFlop("sg13g2_dfrbp_1", kc.FLOP_PINS | {"CLK": "D", "D": "CLK"}))
    with pytest.raises(kc.CompareError, match=r"pin Q is an output, and our RESET_N is an input"):
        _kit_flop(kc.KitFlop("sg13g2_dfrbp_1", kc.FLOP_PINS | {"RESET_B": "Q", "Q": "RESET_N"}))
    with pytest.raises(kc.CompareError, match=r"ugs_nand2_1 is no flip-flop"):
        lib, path = _liberty()
        kc.kit_flop(lib, path, kc.KIT_FLOPS[0], "ugs_nand2_1", cell_table(["ugs_nand2_1"])["ugs_nand2_1"], 1.0)


def test_flop_figures_pick_the_clock_arcs_and_the_data_constraints():
    r = _flop_result("ugs_dffsr_a", TYP, OWN_FF, INPUTS["ugs"], FLOP, 54.4)
    f = kc.flop_figures(r)
    assert f["CLK to Q delay, Q rising (ps)"] == pytest.approx(280.0)
    assert f["CLK to Q delay, Q falling (ps)"] == pytest.approx(450.0)
    assert f["Q slew, falling (ps)"] == pytest.approx(70.0)
    assert [f[x] for x in kc.FLOP_CONSTRAINTS] == pytest.approx([118.0, 87.0, 19.0, -31.0])
    # the clock pin's rise and fall, then each storing edge beyond the clock pin's rise
    assert [f[x] for x in kc.FLOP_ENERGY] == pytest.approx([0.3, 15.0, 15.3, 14.0, 13.0, 15.3 + 13.5])
    assert f["Input capacitance CLK (fF)"] == pytest.approx(2.0)
    assert f["Input capacitance D (fF)"] == pytest.approx(1.5)
    # 20 states: 12 with SET_N high, of which half at 1.5 and half at 0.5 of 500 pW; 8 with SET_N low carry 50 more
    assert len(r.leakage) == 20
    assert f[kc.FLOP_LEAKAGE_SET] == pytest.approx(500.0)
    assert f[kc.FLOP_LEAKAGE] == pytest.approx(500.0 + 8 * 50.0 / 20)
    # the kit's flip-flop without a set: every state has SET_N's counterpart absent, so both rows agree
    kit = kc.flop_figures(_flop_result("sg13g2_dfrbp_1", TYP, DFRBP, INPUTS["dfrbp"], KIT_FLOP, 52.6))
    assert kit[kc.FLOP_LEAKAGE] == kit[kc.FLOP_LEAKAGE_SET] == pytest.approx(550.0)


def test_flop_figures_over_chosen_states():
    r = _flop_result("sg13g2_dfrbp_1", TYP, DFRBP, INPUTS["dfrbp"], KIT_FLOP, 52.6)
    whens = (r.leakage[0][0], r.leakage[3][0])          # 1.5 and 0.5 times 550 pW
    f = kc.flop_figures(r, whens)
    assert f[kc.FLOP_SHARED_LEAKAGE] == pytest.approx(550.0) and kc.FLOP_LEAKAGE not in f
    with pytest.raises(kc.CompareError, match="1 of the 2 states"):
        kc.flop_figures(r, (r.leakage[0][0], "D & !Q"))


def _broken(change) -> ch.CellResult:
    r = _flop_result("ugs_dffsr_b", TYP, OWN_FF, INPUTS["ugs"], FLOP, 54.4)
    change(r)
    return r


@pytest.mark.parametrize("change, message", [
    (lambda r: r.timing.pop(0), r"0 rising_edge arcs from CLK to Q, one expected"),
    (lambda r: r.timing.append(r.timing[1]), r"2 rising_edge arcs from CLK to Q_N, one expected"),
    (lambda r: r.constraints.append(r.constraints[0]), r"2 setup_rising constraints of D against CLK"),
    (lambda r: r.constraints.pop(1), r"0 hold_rising constraints of D against CLK"),
    (lambda r: setattr(r.constraints[0], "rise", [[0.1, 0.2]]), r"a 1 x 2 table, one point expected"),
    (lambda r: setattr(r.timing[0], "cell_fall", [[0.1], [0.2]]), r"a 2 x 1 table, one point expected"),
    (lambda r: setattr(r, "constraint_slews_ns", [0.0186]), r"constraints at the slews \[0.0186\] ns"),
    (lambda r: r.pin_power.update(CLK=([0.1, 0.2], [0.1])), r"CLK pin energy, rising: 2 values, one expected"),
    (lambda r: r.pin_power.pop("CLK"), r"CLK pin energy, rising: 0 values"),
    (lambda r: setattr(r, "flip_flop", None), r"ugs_dffsr_b at typ_1p20V_27C: no flip-flop result"),
    (lambda r: setattr(r, "leakage", []), r"no leakage state"),
])
def test_flop_figures_want_one_of_each(change, message):
    with pytest.raises(kc.CompareError, match=message):
        kc.flop_figures(_broken(change))


def _lerp(x: float, x0: float, x1: float, y0: float, y1: float) -> float:
    return y0 + (x - x0) / (x1 - x0) * (y1 - y0)


def test_flop_liberty_figures_of_the_kit():
    lib, path = _liberty()
    point = kc.bench_point(lib, path)
    r = _flop_result("sg13g2_dfrbp_1", TYP, DFRBP, INPUTS["dfrbp"], KIT_FLOP, 52.6)
    values, shared = kc.flop_liberty(lib, path, point, r)
    # setup of D rising: the four entries of the kit's CONSTRAINT_4x4 table around the bench slew, interpolated in both slews
    s, lo, hi = point.slew_ns, 0.0186, 0.51636
    first = _lerp(s, lo, hi, 0.112479, 0.0401797)
    second = _lerp(s, lo, hi, 0.271798, 0.185892)
    assert values["Setup, D rising (ps)"] == pytest.approx(_lerp(s, lo, hi, first, second) * 1e3)
    # the clock pin in the bench's state (D, Q low): "(!D * RESET_B * !Q * Q_N)", its second slew entry
    assert values["Clock pin energy, rise, D steady (fJ)"] == pytest.approx(10.4533)
    assert values["Clock pin energy, fall, D steady (fJ)"] == pytest.approx(10.3696)
    # every one of the Liberty's 12 states is one of ours
    assert (len(shared.whens), shared.liberty, shared.bench) == (12, 12, 12)
    assert values[kc.FLOP_SHARED_LEAKAGE] == pytest.approx((488.102 + 490.231 + 486.747 + 488.876 + 652.115
                                                           + 517.585 + 630.512 + 637.229 + 638.576 + 522
                                                           + 649.088 + 603.053) / 12)
    assert values["Input capacitance CLK (fF)"] == pytest.approx(2.79631)
    assert set(values) == set(kc.flop_figures(r, shared.whens))


def test_flop_liberty_reads_the_sdfbbp_with_scan_low():
    lib, path = _liberty()
    point = kc.bench_point(lib, path)
    r = _flop_result("sg13g2_sdfbbp_1", TYP, SDFBBP, INPUTS["sdfbbp"], KIT_FLOP, 63.5)
    values, shared = kc.flop_liberty(lib, path, point, r)
    # of its 11 states with SCD and SCE low, one has RESET_B low and Q high, which is none of ours
    assert (shared.liberty, shared.bench) == (11, 20) and len(shared.whens) == 10
    assert "!D & !CLK & !SET_B & !RESET_B & Q & !Q_N" in shared.whens
    # the clock arc for SCE high is passed over for the one without a `when`
    q = kc._group(kc._cell(lib, "sg13g2_sdfbbp_1", path), "pin", "Q", "x")
    group, when = kc._liberty_arc(q, "timing", "CLK", dict(SDFBBP.ties), "x")
    assert when is None and len([g for g in q.get_groups("timing") if kc._text(g.get("related_pin")) == "CLK"]) == 2
    # the clock pin's group for SCE low, D and Q low
    assert values["Clock pin energy, rise, D steady (fJ)"] == pytest.approx(11.5255)


def test_holding_group_wants_exactly_one():
    lib, path = _liberty()
    clock = kc._group(kc._cell(lib, "sg13g2_dfrbp_1", path), "pin", "CLK", "x")
    # with RESET_B low two groups hold, one for D high and one for D low, when D is left out
    with pytest.raises(kc.CompareError, match=r"0 internal_power groups hold at D & RESET_B & Q & Q_N"):
        kc._holding(clock, {"D": 1, "RESET_B": 1, "Q": 1, "Q_N": 1}, "x")
    assert kc._holding(clock, {"D": 1, "RESET_B": 1, "Q": 1, "Q_N": 0}, "x").get("when") is not None


def test_conjunction_reads_the_kits_mixed_operators():
    assert kc._conjunction("!CLK&D&RESET_B&!Q*Q_N", "x") == {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 0, "Q_N": 1}
    assert kc._conjunction("(D * !RESET_B)", "x") == {"D": 1, "RESET_B": 0}
    for bad in ("D | Q", "D & D", "D & !D"):
        with pytest.raises(kc.CompareError, match="not a product of distinct pins"):
            kc._conjunction(bad, "x")


def test_difference_keeps_its_sign():
    assert [kc._difference(a, b) for a, b in ((19.0, -35.0), (-35.0, 19.0), (5.0, 5.0))] == ["+54.0", "-54.0", "0"]


def _flop_net(cell: str, count: int) -> extracted.Extracted:
    devices = [_device(f"X{n}", kit.NMOS, "Q", "D", "VSS", 0.5) for n in range(count)]
    return extracted.Extracted(cell, Path(f"{cell}.spice"), [], devices)


def _every_cell() -> kc.Comparison:
    """The gates of _every_pair and the four flip-flops at two corners: B takes A's figures times
    1.25, the kit's sdfbbp the dfrbp's times 2."""
    results, nets, liberty = _every_pair()
    hot = CORNERS["typ_1p20V_125C"]
    b = {k: v * 1.25 for k, v in FLOP.items()}
    sdfbbp = {k: v * 2 for k, v in KIT_FLOP.items()}
    for corner, scale in ((TYP, 1.0), (hot, 2.0)):
        for cell, ff, inputs, v, area in (("ugs_dffsr_a", OWN_FF, INPUTS["ugs"], FLOP, 54.432),
                                          ("ugs_dffsr_b", OWN_FF, INPUTS["ugs"], b, 54.432),
                                          ("sg13g2_dfrbp_1", DFRBP, INPUTS["dfrbp"], KIT_FLOP, 52.6176),
                                          ("sg13g2_sdfbbp_1", SDFBBP, INPUTS["sdfbbp"], sdfbbp, 63.504)):
            results.append(_flop_result(cell, corner, ff, inputs, {k: x * scale for k, x in v.items()}, area))
    nets |= {"ugs_dffsr_a": _flop_net("ugs_dffsr_a", 36), "ugs_dffsr_b": _flop_net("ugs_dffsr_b", 36),
             "sg13g2_dfrbp_1": _flop_net("sg13g2_dfrbp_1", 34), "sg13g2_sdfbbp_1": _flop_net("sg13g2_sdfbbp_1", 48)}
    shared = {}
    for cell in kc.KIT_FLOP_NAMES:
        r = next(x for x in results if x.cell == cell and x.corner == TYP)
        whens = tuple(w for w, _ in r.leakage[:4])
        shared[cell] = kc.SharedStates(whens, 11, len(r.leakage))
        liberty[cell] = {k: v / 2 for k, v in kc.flop_figures(r, whens).items()}
    c = _comparison(results, nets, liberty)
    c.shared, c.dont_use = shared, ["sg13g2_sdfbbp_1"]
    return c


def test_report_flip_flop_rows():
    text = kc.report(_every_cell())
    tables = _tables(text)
    section = "Flip-flops: ugs_dffsr_a and ugs_dffsr_b against sg13g2_dfrbp_1 and sg13g2_sdfbbp_1"
    header = ["ugs_dffsr_a", "ugs_dffsr_b", "sg13g2_dfrbp_1", "sg13g2_sdfbbp_1",
              "A/dfrbp_1", "B/dfrbp_1", "A/sdfbbp_1", "B/sdfbbp_1", "A/B"]
    cells = tables[(section, "Cells")]
    assert cells["Figure"] == header
    assert cells["Area (um2)"] == ["54.4", "54.4", "52.6", "63.5", "1.03", "1.03", "0.86", "0.86", "1.00"]
    assert cells["Transistors"] == ["36", "36", "34", "48", "1.06", "1.06", "0.75", "0.75", "1.00"]
    for subsection, scale in (("27 C (typ_1p20V_27C)", 1.0), ("125 C (typ_1p20V_125C)", 2.0)):
        rows = tables[(section, subsection)]
        a, k = FLOP["delay_fall"] * scale, KIT_FLOP["delay_fall"] * scale
        assert rows["CLK to Q delay, Q falling (ps)"] == [
            kc.number(a), kc.number(a * 1.25), kc.number(k), kc.number(2 * k),
            f"{a / k:.2f}", f"{1.25 * a / k:.2f}", f"{a / (2 * k):.2f}", f"{1.25 * a / (2 * k):.2f}", "0.80"]
        # setup and hold give differences: ours less the kit's, and A less B
        assert rows["Figure"] == header[:4] + ["A - dfrbp_1", "B - dfrbp_1", "A - sdfbbp_1", "B - sdfbbp_1", "A - B"]
        a, k = FLOP["hold_fall"] * scale, KIT_FLOP["hold_fall"] * scale
        assert rows["Hold, D falling (ps)"] == [
            kc.number(a), kc.number(1.25 * a), kc.number(k), kc.number(2 * k), kc._difference(a, k),
            kc._difference(1.25 * a, k), kc._difference(a, 2 * k), kc._difference(1.25 * a, 2 * k),
            kc._difference(a, 1.25 * a)]
        cycle = (FLOP["clock_rise"] + FLOP["clock_fall"] + (FLOP["store_1"] + FLOP["store_0"]) / 2) * scale
        assert rows["Energy per clock, storing a new value (fJ)"][0] == kc.number(cycle)
        assert rows[kc.FLOP_LEAKAGE_SET][2] == kc.number(KIT_FLOP["leak"] * scale)
    assert "- The scan path of sg13g2_sdfbbp_1, held inactive throughout (SCD low and SCE low)." in text
    assert ("In sg13g2_sdfbbp_1 RESET_B is read as our RESET_N and SET_B is read as our SET_N. It is read with "
            "SCD and SCE low throughout, so its scan input is inactive and it stores D.") in text
    assert "It has no set, so our SET_N has no counterpart" in text
    assert "The kit's Liberty marks it dont_use." in text
    assert "20 states in ugs_dffsr_a, ugs_dffsr_b and sg13g2_sdfbbp_1; 12 states in sg13g2_dfrbp_1." in text

    check = tables[("Bench check", "sg13g2_dfrbp_1 and sg13g2_sdfbbp_1")]
    assert check["CLK to Q delay, Q rising (ps)"] == ["220", "110", "2.00", "440", "220", "2.00"]
    assert check["Setup, D rising (ps)"] == ["158", "79.0", "+79.0", "316", "158", "+158"]
    # the leakage over the four shared states: 1.5, 0.5, 1.5 and 0.5 times 550 pW
    assert check[kc.FLOP_SHARED_LEAKAGE][:3] == ["550", "275", "2.00"]
    assert ("(in sg13g2_dfrbp_1, 4 states, of the Liberty's 11 with the held pins at their levels and our bench's "
            "12; in sg13g2_sdfbbp_1, 4 states,") in text


def test_report_wants_the_flip_flops():
    c = _every_cell()
    c.results = [r for r in c.results if r.cell != "sg13g2_sdfbbp_1" or r.corner != TYP]
    with pytest.raises(kc.CompareError, match=r"no result for sg13g2_sdfbbp_1 at typ_1p20V_27C"):
        kc.report(c)
    c = _every_cell()
    del c.shared["sg13g2_dfrbp_1"]
    with pytest.raises(kc.CompareError, match=r"no Liberty figures for sg13g2_dfrbp_1"):
        kc.report(c)


@pytest.mark.parametrize("factor, noted", [(2.5, True), (0.4, True), (1.9, False), (0.55, False)])
def test_report_notes_storing_energies_far_from_the_liberty(factor, noted):
    c = _every_cell()
    label = kc.FLOP_ENERGY[5]
    bench = kc.flop_figures(next(r for r in c.results if r.cell == "sg13g2_sdfbbp_1" and r.corner == TYP),
                            c.shared["sg13g2_sdfbbp_1"].whens)
    c.liberty["sg13g2_sdfbbp_1"][label] = bench[label] / factor
    c.liberty["sg13g2_sdfbbp_1"][kc.FLOP_ENERGY[2]] = bench[kc.FLOP_ENERGY[2]]
    text = kc.report(c)
    note = ("Note that for sg13g2_sdfbbp_1 the Liberty's energy per clock storing a new value lies more than 2 times "
            "from the bench's, while the energy per clock with D steady does not")
    assert (note in text) == noted
    assert "Note that for sg13g2_dfrbp_1" not in text


def test_report_marks_a_flip_flop_the_characteriser_stopped_on():
    c = _every_cell()
    hot = CORNERS["typ_1p20V_125C"].name
    c.results = [r for r in c.results if (r.cell, r.corner.name) != ("ugs_dffsr_a", hot)]
    c.failed = {("ugs_dffsr_a", hot): "ugs_dffsr_a at typ_1p20V_125C (build/runs/kit/x/ff_pins): CLK rise slew 0: "
                                      "the supply draws 28.95 nA at the window's end"}
    text = kc.report(c)
    rows = _tables(text)[("Flip-flops: ugs_dffsr_a and ugs_dffsr_b against sg13g2_dfrbp_1 and sg13g2_sdfbbp_1",
                          "125 C (typ_1p20V_125C)")]
    b, k = FLOP["delay_rise"] * 1.25 * 2, KIT_FLOP["delay_rise"] * 2
    assert rows["CLK to Q delay, Q rising (ps)"] == ["failed", kc.number(b), kc.number(k), kc.number(2 * k),
                                                     "", f"{b / k:.2f}", "", f"{b / (2 * k):.2f}", ""]
    assert rows["Hold, D rising (ps)"][0] == "failed" and rows["Hold, D rising (ps)"][-1] == ""
    assert ("The characteriser stopped on ugs_dffsr_a at typ_1p20V_125C, so it has no figures here: ugs_dffsr_a at "
            "typ_1p20V_125C (build/runs/kit/x/ff_pins): CLK rise slew 0: the supply draws 28.95 nA") in text
    assert "- ugs_dffsr_a at typ_1p20V_125C: the characteriser stopped on it" in text
    # at 27 C every column stands
    rows = _tables(text)[("Flip-flops: ugs_dffsr_a and ugs_dffsr_b against sg13g2_dfrbp_1 and sg13g2_sdfbbp_1",
                          "27 C (typ_1p20V_27C)")]
    assert "failed" not in rows["CLK to Q delay, Q rising (ps)"]


def test_report_wants_the_kits_flip_flops_at_the_first_corner():
    c = _every_cell()
    c.results = [r for r in c.results if (r.cell, r.corner) != ("sg13g2_dfrbp_1", TYP)]
    c.failed = {("sg13g2_dfrbp_1", TYP.name): "stopped"}
    with pytest.raises(kc.CompareError, match=r"no result for sg13g2_dfrbp_1 at typ_1p20V_27C"):
        kc.report(c)


def test_compare_keeps_the_flip_flops_that_characterise(monkeypatch):
    """Each flip-flop runs alone at each corner: one that the characteriser stops on is recorded, and
    the kit's at the first corner, which the bench check needs, stops the comparison."""
    calls = []

    def characterise(cells, corners, *args, **kwargs):
        calls.append((sorted(cells), [x.name for x in corners], kwargs.get("constraint_entries")))
        if list(cells) == ["sg13g2_sdfbbp_1"] and corners[0].name == "typ_1p20V_27C":
            raise ch.CharacteriseError("sg13g2_sdfbbp_1 at typ_1p20V_27C: in the state X the operating point has Q")
        return []

    monkeypatch.setattr(kc, "missing_extractions", lambda folder: [])
    monkeypatch.setattr(kc.ch, "characterise", characterise)
    with pytest.raises(kc.CompareError, match=r"sg13g2_sdfbbp_1 at typ_1p20V_27C, which the bench check needs: "
                                              r"sg13g2_sdfbbp_1 at typ_1p20V_27C: in the state X"):
        kc.compare(kc.Run("x", "today", "abc", 0), workers=2)
    gates, *flops = calls
    assert gates == (sorted(kc.OWN_NAMES + kc.KIT_NAMES), kc.CORNERS, None)
    assert len(flops) == len(kc.CORNERS) * 4
    assert {(tuple(cells), tuple(corners)) for cells, corners, _ in flops} == {
        ((n,), (x,)) for n in kc.OWN_FLOPS + kc.KIT_FLOP_NAMES for x in kc.CORNERS}
    assert {entries for _, _, entries in flops} == {(0,)}
