from __future__ import annotations

import argparse
import math
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit
from ..layout.slice import FitError
from ..liberty import characterise as ch
from ..liberty import decks, extracted, flipflop, logic, reader, writer
from ..liberty.cells import cell_table
from ..sim import ngspice

GENERATOR = "ugateslice.study.kit_compare"
TARGET = "reports/kit-comparison.md"
CORNERS = ["typ_1p20V_27C", "typ_1p20V_m40C", "typ_1p20V_125C"]    # the first one leads the report
SLEW_INDEX = 1              # entry of the delay template's index_1
LOAD_CELL, LOAD_PIN = "sg13g2_nand2_1", "A"
FANOUT = 4
WORKERS = 3                 # other runs share the machine's cores
RUNS = "kit"                # folder under build/runs


@dataclass(frozen=True)
class Pair:
    own: str
    kit: str
    pins: dict[str, str]    # the kit's pin -> ours, every pin of the kit's cell
    arcs: tuple[str, ...]   # our input pins whose arcs are reported
    by_place: bool = False  # the map pairs each input with the kit's input at the same place in the stack

    @property
    def title(self) -> str:
        return self.own.removeprefix("ugs_").removesuffix("_1").upper()

    def names(self, cell: str) -> dict[str, str]:
        """The cell's pin -> ours. Our own cell keeps its names."""
        return self.pins if cell == self.kit else {ours: ours for ours in self.pins.values()}

    def pin_of(self, cell: str, ours: str) -> str:
        return next(p for p, o in self.names(cell).items() if o == ours)

    @property
    def reading(self) -> str:
        return ", ".join(f"{k} as {v}" for k, v in self.pins.items())


TWO_INPUTS = {"A": "A", "B": "B", "Y": "Y"}
THREE_INPUTS = {"A1": "A1", "A2": "A2", "B1": "B", "Y": "Y"}
# The kit's NAND2 and NAND3 have A next to Y, and ours have A next to VSS. Both NOR2 have A next to VDD.
NAND2_BY_PLACE = {"A": "B", "B": "A", "Y": "Y"}
NAND3_BY_PLACE = {"A": "C", "B": "B", "C": "A", "Y": "Y"}
ONE_INPUT = {"A": "A", "Y": "Y"}
BUFFER = {"A": "A", "X": "Y"}     # the kit's buffer drives X
PAIRS = [
    Pair("ugs_nand2_1", "sg13g2_nand2_1", NAND2_BY_PLACE, ("A",), by_place=True),
    Pair("ugs_nor2_1", "sg13g2_nor2_1", TWO_INPUTS, ("A",), by_place=True),
    Pair("ugs_aoi21_1", "sg13g2_a21oi_1", THREE_INPUTS, ("A1", "A2", "B")),
    Pair("ugs_oai21_1", "sg13g2_o21ai_1", THREE_INPUTS, ("A1", "A2", "B")),
    Pair("ugs_nand3_1", "sg13g2_nand3_1", NAND3_BY_PLACE, ("A", "B", "C"), by_place=True),
    Pair("ugs_inv_1", "sg13g2_inv_1", ONE_INPUT, ("A",)),
    Pair("ugs_buf_1", "sg13g2_buf_1", BUFFER, ("A",)),
]
OWN_NAMES = [p.own for p in PAIRS]
KIT_NAMES = [p.kit for p in PAIRS]

ARC_FIGURES = (
    "Delay, output rise (ps)",
    "Delay, output fall (ps)",
    "Output slew, rise (ps)",
    "Output slew, fall (ps)",
    "Internal energy, output rise (fJ)",
    "Internal energy, output fall (fJ)",
    "Internal energy, rise plus fall (fJ)",
)
LEAKAGE = "Leakage, mean of the input states (pW)"


def arc_label(pair: Pair, pin: str, output: str, figure: str) -> str:
    """A pair with one reported arc keeps the bare figure. With more, the arc leads."""
    if len(pair.arcs) == 1:
        return figure
    return f"{pin} to {output}, {figure[0].lower()}{figure[1:]}"


def side_label(pin: str, output: str) -> str:
    return f"{pin} to {output}, side inputs"


def capacitance_label(pin: str) -> str:
    return f"Input capacitance {pin} (fF)"


class CompareError(RuntimeError):
    """A comparison that cannot finish. The message names the missing or unreadable item."""


@dataclass(frozen=True)
class Point:
    slew_ns: float
    load_pf: float
    pin_pf: float           # the capacitance of LOAD_CELL's LOAD_PIN


@dataclass(frozen=True)
class Run:
    command: str
    date: str
    commit: str
    changed_files: int      # modified or untracked files in the work tree


@dataclass
class Comparison:
    point: Point
    run: Run
    results: list[ch.CellResult]
    nets: dict[str, extracted.Extracted]
    liberty: dict[str, dict[str, float]]     # kit cell -> figure -> value in the kit's typical Liberty
    other_drives: list[str] = field(default_factory=list)
    other_corners: list[str] = field(default_factory=list)
    shared: dict[str, SharedStates] = field(default_factory=dict)   # kit flip-flop -> leakage states both read
    failed: dict[tuple[str, str], str] = field(default_factory=dict)  # (flip-flop, corner) -> why not characterised
    dont_use: list[str] = field(default_factory=list)               # kit flip-flops that its Liberty marks dont_use


# ---- KIT FACTS ----

def _text(value) -> str:
    return str(value).strip('"')


def _group(parent, kind: str, name: str, where: str):
    groups = parent.get_groups(kind, name)
    if len(groups) != 1:
        raise CompareError(f"{where}: {len(groups)} {kind} groups named {name}, one expected")
    return groups[0]


def _attribute(group, key: str, where: str):
    value = group.get(key)
    if value is None:
        raise CompareError(f"{where}: no {key}")
    return value


def _cell(lib, name: str, path: Path):
    return _group(lib, "cell", name, str(path))


def kit_liberty():
    path = kit.kit_file(ch.KIT_LIB)
    return reader.read(path), path


def bench_point(lib, path: Path) -> Point:
    """The kit's second delay-template slew and a fan-out-of-four load of the kit's NAND2."""
    template = next((g for g in lib.get_groups("lu_table_template") if g.args == [ch.GRID_TEMPLATE]), None)
    if template is None:
        raise CompareError(f"{path}: no lu_table_template {ch.GRID_TEMPLATE}")
    try:
        slew_ns = float(template.get_array("index_1")[0][SLEW_INDEX])
        pin = _group(_cell(lib, LOAD_CELL, path), "pin", LOAD_PIN, f"{path}: {LOAD_CELL}")
        pin_pf = float(_attribute(pin, "capacitance", f"{path}: {LOAD_CELL} pin {LOAD_PIN}"))
    except (IndexError, TypeError, ValueError) as exc:
        raise CompareError(f"{path}: cannot read the bench point: {exc}") from None
    return Point(slew_ns, FANOUT * pin_pf, pin_pf)


def _verilog(function: str) -> str:
    return function.replace("*", "&").replace("+", "|")


def kit_cell(lib, path: Path, pair: Pair, own: ch.Cell, area: float) -> ch.Cell:
    """The kit's counterpart in the kit's pin names, with its inputs in the order of ours. Read
    through the pair's pin map, it must compute our cell's function."""
    cell = _cell(lib, pair.kit, path)
    where = f"{path}: {pair.kit}"
    pins = {_text(p.args[0]): p for p in cell.get_groups("pin")}
    unmapped = [n for n in pins if n not in pair.pins]
    absent = [n for n in pair.pins if n not in pins]
    if unmapped or absent or sorted(pair.pins.values()) != sorted(own.inputs + own.outputs):
        raise CompareError(f"{where} has pins {' '.join(pins)} and {pair.own} has "
                           f"{' '.join(own.inputs + own.outputs)}, but the pin map reads {pair.reading}")
    direction = {n: _text(_attribute(p, "direction", f"{where} pin {n}")) for n, p in pins.items()}
    for n, ours in pair.pins.items():
        expected = "input" if ours in own.inputs else "output"
        if direction[n] != expected:
            raise CompareError(f"{where}: pin {n} is an {direction[n]}, and our {ours} is an {expected}")
    inputs = [pair.pin_of(pair.kit, p) for p in own.inputs]
    outputs = [pair.pin_of(pair.kit, p) for p in own.outputs]
    function = {n: _verilog(_text(_attribute(pins[n], "function", f"{where} pin {n}"))) for n in outputs}
    for state in logic.all_states(own.inputs):
        theirs = {n: state[pair.pins[n]] for n in inputs}
        for out in outputs:
            ours = pair.pins[out]
            if logic.evaluate(function[out], theirs) != logic.evaluate(own.function[ours], state):
                raise CompareError(f"{pair.kit} computes {out} = {function[out]} and {pair.own} computes "
                                   f"{ours} = {own.function[ours]}: with the kit's pins read as {pair.reading}, "
                                   f"they differ at {logic.when(state)}")
    return ch.Cell(inputs, outputs, function, area)


def kit_cells(lib, path: Path, ours: dict[str, ch.Cell], areas: dict[str, float]) -> dict[str, ch.Cell]:
    return {p.kit: kit_cell(lib, path, p, ours[p.own], areas[p.kit]) for p in PAIRS}


def lef_areas(names: list[str]) -> dict[str, float]:
    """Areas (um2) from the SIZE of the kit's cell LEF, which KLayout reads as each macro's outline."""
    path = kit.kit_file(kit.CELL_LEF)
    layout = db.Layout()
    layout.read(str(path))
    outline = layout.find_layer(db.LayerInfo("OUTLINE"))
    areas = {}
    for name in names:
        cell = layout.cell(name)
        if cell is None or outline is None or cell.dbbox_per_layer(outline).empty():
            raise CompareError(f"{path}: no MACRO {name} with a SIZE")
        areas[name] = cell.dbbox_per_layer(outline).area()
    return areas


def other_drives(lib) -> list[str]:
    """The kit's cells with the footprint of a compared cell that are not compared themselves."""
    cells = lib.get_groups("cell")
    compared = KIT_NAMES + KIT_FLOP_NAMES
    footprints = {_text(c.get("cell_footprint")) for c in cells if _text(c.args[0]) in compared}
    return [_text(c.args[0]) for c in cells
            if _text(c.get("cell_footprint")) in footprints and _text(c.args[0]) not in compared]


def _interpolate(index: list[float], values: list[float], x: float) -> float:
    for k in range(len(index) - 1):
        if index[k] <= x <= index[k + 1]:
            share = (x - index[k]) / (index[k + 1] - index[k])
            return values[k] + share * (values[k + 1] - values[k])
    raise CompareError(f"{x:g} lies outside the index {index[0]:g} to {index[-1]:g}")


def _state(when: str) -> dict[str, int]:
    """The side state of a `when` that logic.when wrote."""
    if not when:
        return {}
    return {term.removeprefix("!"): int(not term.startswith("!")) for term in when.split(" & ")}


def _renamed(state: dict[str, int], names: dict[str, str], order: list[str]) -> str:
    mapped = {names[p]: v for p, v in state.items()}
    return logic.when({p: mapped[p] for p in order if p in mapped})


def _names_exactly(expression: str, side: dict[str, int]) -> bool:
    """Whether a Liberty `when` holds in the side state and in no other state of the same inputs."""
    return all(logic.evaluate(expression, s) == int(s == side) for s in logic.all_states(list(side)))


def _liberty_arc(out, kind: str, pin: str, side: dict[str, int], where: str):
    """The pin's one group of this kind. Of several, the one whose `when` names the side state,
    or else the one without a `when`."""
    groups = [g for g in out.get_groups(kind) if _text(g.get("related_pin")) == pin]
    if len(groups) != 1:
        named = [g for g in groups if g.get("when") is not None
                 and _names_exactly(_verilog(_text(g.get("when"))), side)]
        groups = named or [g for g in groups if g.get("when") is None]
        if len(groups) != 1:
            raise CompareError(f"{where}: {len(groups)} {kind} groups for the side state {logic.when(side)}, "
                               "one expected")
    when = groups[0].get("when")
    return groups[0], (None if when is None else _verilog(_text(when)))


def _only_table(group, kind: str, where: str):
    tables = group.get_groups(kind)
    if len(tables) != 1:
        raise CompareError(f"{where}: {len(tables)} {kind} tables, one expected")
    return tables[0]


def _entry(group, kind: str, point: Point, where: str) -> float:
    """A delay table's figure at the bench point, times 1000 (ns to ps, pJ to fJ): the slew is an
    index entry, the load is interpolated."""
    t = _only_table(group, kind, where)
    slews = [float(x) for x in t.get_array("index_1")[0]]
    loads = [float(x) for x in t.get_array("index_2")[0]]
    if point.slew_ns not in slews:
        raise CompareError(f"{where}: {kind} has no row for the slew {point.slew_ns:g} ns")
    row = slews.index(point.slew_ns)
    return _interpolate(loads, [float(x) for x in t.get_array("values")[row]], point.load_pf) * 1e3


def _assemble(pair: Pair, output: str, arcs: dict[str, tuple], leakage_pw: float,
              capacitance_ff: dict[str, float]) -> dict[str, str | float]:
    """The figures of one cell under our pin names: arcs maps our pin to (side inputs, delay rise,
    delay fall, slew rise, slew fall, energy rise, energy fall)."""
    values: dict[str, str | float] = {}
    for pin in pair.arcs:
        side, *numbers = arcs[pin]
        if len(pair.arcs) > 1:
            values[side_label(pin, output)] = side
        numbers.append(numbers[4] + numbers[5])
        values |= {arc_label(pair, pin, output, f): v for f, v in zip(ARC_FIGURES, numbers)}
    values[LEAKAGE] = leakage_pw
    return values | {capacitance_label(p): v for p, v in capacitance_ff.items()}


def liberty_figures(lib, path: Path, pair: Pair, point: Point, bench: ch.CellResult) -> dict[str, str | float]:
    """The kit's own Liberty figures at the bench point: the slew is an index entry, the load is interpolated.
    A state-dependent arc is read in the side state that our bench kept."""
    name = pair.kit
    names = pair.names(name)
    order = [names[p] for p in bench.inputs]
    cell = _cell(lib, name, path)
    output = bench.outputs[0]
    out = _group(cell, "pin", output, f"{path}: {name}")

    def entry(group, kind: str, where: str) -> float:
        return _entry(group, kind, point, where)

    arcs = {}
    for ours in pair.arcs:
        pin = pair.pin_of(name, ours)
        where = f"{path}: {name} {pin} -> {output}"
        side = _state(_arc(bench, pin).when)
        timing, when = _liberty_arc(out, "timing", pin, side, where)
        power, power_when = _liberty_arc(out, "internal_power", pin, side, where)
        if power_when != when:
            raise CompareError(f"{where}: the timing group is read for `{when}` and internal_power for `{power_when}`")
        if when is not None and not _names_exactly(when, side):
            raise CompareError(f"{where}: the only arc is for `{when}`, and the bench kept {logic.when(side)}")
        shown = "no when" if when is None else _renamed(side, names, order)
        arcs[ours] = (shown, entry(timing, "cell_rise", where), entry(timing, "cell_fall", where),
                      entry(timing, "rise_transition", where), entry(timing, "fall_transition", where),
                      entry(power, "rise_power", where), entry(power, "fall_power", where))

    leakage = [float(_attribute(g, "value", f"{path}: {name} leakage_power"))
               for g in cell.get_groups("leakage_power") if g.get("when") is not None]
    if len(leakage) != 2 ** len(bench.inputs):
        raise CompareError(f"{path}: {name} has {len(leakage)} leakage states for {len(bench.inputs)} inputs")
    capacitance = {names[p]: float(_attribute(_group(cell, "pin", p, f"{path}: {name}"), "capacitance",
                                              f"{path}: {name} pin {p}")) * 1e3 for p in bench.inputs}
    return _assemble(pair, names[output], arcs, statistics.mean(leakage), capacitance)


# ---- FLIP-FLOPS: KIT FACTS ----

@dataclass(frozen=True)
class KitFlop:
    """One of the kit's flip-flops, read in our pin names."""
    name: str
    pins: dict[str, str]                        # the kit's pin -> ours
    ties: tuple[tuple[str, int], ...] = ()      # the kit's pins held at a level throughout

    @property
    def short(self) -> str:
        return self.name.removeprefix("sg13g2_")

    @property
    def reading(self) -> str:
        held = [f"{p} held {'high' if v else 'low'}" for p, v in self.ties]
        return ", ".join([f"{k} as {v}" for k, v in self.pins.items()] + held)

    def kit_of(self) -> dict[str, str]:
        """Our pin -> the kit's."""
        return {ours: theirs for theirs, ours in self.pins.items()}


FLOP_PINS = {"Q": "Q", "Q_N": "Q_N", "CLK": "CLK", "D": "D", "RESET_B": "RESET_N"}
OWN_FLOPS = ["ugs_dffsr_a", "ugs_dffsr_b"]
KIT_FLOPS = [
    KitFlop("sg13g2_dfrbp_1", FLOP_PINS),
    # the scan input held inactive: SCE low selects D, and SCD is held low as well
    KitFlop("sg13g2_sdfbbp_1", FLOP_PINS | {"SET_B": "SET_N"}, (("SCD", 0), ("SCE", 0))),
]
KIT_FLOP_NAMES = [k.name for k in KIT_FLOPS]


def _flop_title(name: str) -> str:
    return name.removeprefix("ugs_").upper()


def _level(group, key: str, where: str) -> int:
    text = _text(_attribute(group, key, where))
    if text not in ("H", "L"):
        raise CompareError(f"{where}: {key} is {text}, H or L expected")
    return int(text == "H")


def kit_flop(lib, path: Path, k: KitFlop, own_name: str, own: ch.Cell, area: float) -> ch.Cell:
    """The kit's flip-flop in its own pin names, with its inputs in the order of ours and its held
    pins last. Read through the pin map with the held pins at their levels, its ff group must store
    D at the rising clock and clear and preset as ours do."""
    ours = own.flip_flop
    if ours is None:
        raise CompareError(f"{own_name} is no flip-flop, so {k.name} cannot be read against it")
    cell = _cell(lib, k.name, path)
    where = f"{path}: {k.name}"
    pins = {_text(p.args[0]): p for p in cell.get_groups("pin")}
    held = dict(k.ties)
    own_pins = own.inputs + own.outputs
    read = list(k.pins.values())
    problems = []
    if [n for n in pins if n not in k.pins and n not in held]:
        problems.append(f"the kit's {' '.join(n for n in pins if n not in k.pins and n not in held)} unread")
    if [n for n in list(k.pins) + list(held) if n not in pins]:
        problems.append(f"no kit pin {' '.join(n for n in list(k.pins) + list(held) if n not in pins)}")
    if [v for v in read if v not in own_pins]:
        problems.append(f"{' '.join(v for v in read if v not in own_pins)} not ours")
    if len(set(read)) != len(read) or set(k.pins) & set(held):
        problems.append("a pin read twice")
    needed = [p for p in (ours.clock, ours.data, ours.q, ours.qn, ours.clear) if p not in read]
    if needed:
        problems.append(f"our {' '.join(needed)} read from nothing")
    if problems:
        raise CompareError(f"{where} has pins {' '.join(pins)} and {own_name} has {' '.join(own_pins)}, but the "
                           f"pin map reads {k.reading} ({'; '.join(problems)})")
    direction = {n: _text(_attribute(p, "direction", f"{where} pin {n}")) for n, p in pins.items()}
    for n in list(k.pins) + list(held):
        expected = "output" if k.pins.get(n) in own.outputs else "input"
        if direction[n] != expected:
            theirs = f"our {k.pins[n]}" if n in k.pins else "a held pin"
            raise CompareError(f"{where}: pin {n} is an {direction[n]}, and {theirs} is an {expected}")

    kit_of = k.kit_of()
    groups = cell.get_groups("ff")
    if len(groups) != 1:
        raise CompareError(f"{where}: {len(groups)} ff groups, one expected")
    ff = groups[0]
    state_vars = [_text(a) for a in ff.args]
    if len(state_vars) != 2:
        raise CompareError(f"{where}: ff ({', '.join(state_vars)}), two state variables expected")
    for out, var in ((ours.q, state_vars[0]), (ours.qn, state_vars[1])):
        pin = kit_of[out]
        function = _text(_attribute(pins[pin], "function", f"{where} pin {pin}"))
        if function != var:
            raise CompareError(f"{where}: pin {pin}, read as our {out}, has the function {function}, not {var}")
    clocked_on = _text(_attribute(ff, "clocked_on", f"{where} ff"))
    if clocked_on != kit_of[ours.clock]:
        raise CompareError(f"{where}: the ff group is clocked on {clocked_on}, and the pin map reads "
                           f"{kit_of[ours.clock]} as our {ours.clock}")
    next_state = _verilog(_text(_attribute(ff, "next_state", f"{where} ff")))
    clear = _verilog(_text(_attribute(ff, "clear", f"{where} ff")))
    preset = ff.get("preset")
    preset = None if preset is None else _verilog(_text(preset))
    preset_pin = kit_of.get(ours.preset) if ours.preset else None
    if preset_pin and preset is None:
        raise CompareError(f"{where}: the pin map reads {preset_pin} as our {ours.preset}, and the ff group has "
                           "no preset")
    free = [n for n in pins if direction[n] == "input" and n not in held]
    shown = ", ".join(f"{p} {'high' if v else 'low'}" for p, v in k.ties)
    for state in logic.all_states(free):
        s = state | held
        at = logic.when(state) + (f", with {shown}" if shown else "")
        if logic.evaluate(next_state, s) != s[kit_of[ours.data]]:
            raise CompareError(f"{where}: the next state {next_state} is not {kit_of[ours.data]} at {at}")
        if logic.evaluate(clear, s) != 1 - s[kit_of[ours.clear]]:
            raise CompareError(f"{where}: the clear {clear} is not {kit_of[ours.clear]} low at {at}")
        if preset is not None:
            asserted = 0 if preset_pin is None else 1 - s[preset_pin]
            if logic.evaluate(preset, s) != asserted:
                raise CompareError(f"{where}: the preset {preset} is not "
                                   + (f"{preset_pin} low" if preset_pin else "held inactive") + f" at {at}")
    both_qn = 1
    if preset_pin:
        if _level(ff, "clear_preset_var1", f"{where} ff") != 1:
            raise CompareError(f"{where}: with preset and clear asserted Q is low, and the characteriser "
                               "expects it high")
        both_qn = _level(ff, "clear_preset_var2", f"{where} ff")
    inputs = [kit_of[p] for p in own.inputs if p in kit_of] + [p for p, _ in k.ties]
    outputs = [kit_of[p] for p in own.outputs]
    return ch.Cell(inputs, outputs, {}, area, flip_flop=flipflop.FlipFlopPins(
        kit_of[ours.clock], kit_of[ours.data], kit_of[ours.q], kit_of[ours.qn], kit_of[ours.clear], preset_pin,
        ties=k.ties, both_qn=both_qn))


def kit_flops(lib, path: Path, ours: dict[str, ch.Cell], areas: dict[str, float]) -> dict[str, ch.Cell]:
    """Every kit flip-flop, read against each of ours: the kit's cell must read the same way against both."""
    cells = {}
    for k in KIT_FLOPS:
        read = [kit_flop(lib, path, k, own, ours[own], areas[k.name]) for own in OWN_FLOPS]
        if any(r != read[0] for r in read):
            raise CompareError(f"{k.name} reads differently against {_listed(OWN_FLOPS)}")
        cells[k.name] = read[0]
    return cells


def _conjunction(when: str, where: str) -> dict[str, int]:
    """The state of a `when` that is a product of pins, as Liberty writes it (& or *, parentheses)."""
    state = {}
    for term in _verilog(when).replace("(", " ").replace(")", " ").split("&"):
        name = term.strip().removeprefix("!").strip()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) or name in state:
            raise CompareError(f"{where}: `{when}` is not a product of distinct pins")
        state[name] = int(not term.strip().startswith("!"))
    return state


def _flop_states(r: ch.CellResult) -> list[tuple[dict[str, int], float]]:
    """The leakage states that the characteriser read, each with its pW."""
    return [(_state(when), pw) for when, pw in r.leakage]


@dataclass(frozen=True)
class SharedStates:
    """The leakage states of a kit flip-flop that its Liberty and our bench both read."""
    whens: tuple[str, ...]      # as the bench names them
    liberty: int                # the Liberty's states with the held pins at their levels
    bench: int


def shared_states(lib, path: Path, bench: ch.CellResult) -> tuple[SharedStates, float]:
    """The states both read, and the Liberty's mean leakage over them (pW)."""
    ff = bench.flip_flop
    cell = _cell(lib, bench.cell, path)
    where = f"{path}: {bench.cell} leakage_power"
    held = dict(ff.ties)
    ours = {tuple(sorted(s.items())): when for (s, _), (when, _) in zip(_flop_states(bench), bench.leakage)}
    found, values, total = [], [], 0
    for g in cell.get_groups("leakage_power"):
        if g.get("when") is None:
            continue
        state = _conjunction(_text(g.get("when")), where)
        if any(state.get(p, v) != v for p, v in held.items()):
            continue
        total += 1
        key = tuple(sorted((p, v) for p, v in state.items() if p not in held))
        if key in ours and ours[key] not in found:
            found.append(ours[key])
            values.append(float(_attribute(g, "value", where)))
    if not found:
        raise CompareError(f"{where}: no state that the bench read")
    return SharedStates(tuple(found), total, len(bench.leakage)), statistics.mean(values)


def _bilinear(group, kind: str, x: float, y: float, where: str) -> float:
    """A constraint table at (constrained pin's slew x, clock's slew y), times 1000 (ns to ps)."""
    t = _only_table(group, kind, where)
    index_1 = [float(v) for v in t.get_array("index_1")[0]]
    index_2 = [float(v) for v in t.get_array("index_2")[0]]
    rows = [[float(v) for v in row] for row in t.get_array("values")]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise CompareError(f"{where}: {kind} holds {len(rows)} rows for {len(index_1)} x {len(index_2)} indices")
    return _interpolate(index_1, [_interpolate(index_2, row, y) for row in rows], x) * 1e3


def _passive(group, kind: str, point: Point, where: str) -> float:
    """A pin's one-dimensional energy table at the bench slew (fJ)."""
    t = _only_table(group, kind, where)
    slews = [float(x) for x in t.get_array("index_1")[0]]
    if point.slew_ns not in slews:
        raise CompareError(f"{where}: {kind} has no entry for the slew {point.slew_ns:g} ns")
    return float(t.get_array("values")[0][slews.index(point.slew_ns)]) * 1e3


def _holding(pin, state: dict[str, int], where: str):
    """The pin's one internal_power group whose `when` holds in the state."""
    groups = [g for g in pin.get_groups("internal_power") if g.get("when") is not None
              and logic.evaluate(_verilog(_text(g.get("when"))), state)]
    if len(groups) != 1:
        raise CompareError(f"{where}: {len(groups)} internal_power groups hold at {logic.when(state)}, one expected")
    return groups[0]


def flop_liberty(lib, path: Path, point: Point, bench: ch.CellResult) -> tuple[dict[str, float], SharedStates]:
    """The kit's own Liberty figures of a flip-flop at the bench point, under the labels of
    flop_figures, and the leakage states that the Liberty and the bench both read."""
    ff = bench.flip_flop
    name = bench.cell
    cell = _cell(lib, name, path)
    where = f"{path}: {name}"
    held = dict(ff.ties)
    q, qn, clock, data = (_group(cell, "pin", p, where) for p in (ff.q, ff.qn, ff.clock, ff.data))
    arcs = {}
    for y, out in ((ff.q, q), (ff.qn, qn)):
        here = f"{where} {ff.clock} -> {y}"
        timing, _ = _liberty_arc(out, "timing", ff.clock, held, here)
        if _text(timing.get("timing_type")) != "rising_edge":
            raise CompareError(f"{here}: the timing group is {_text(timing.get('timing_type'))}, rising_edge expected")
        power, _ = _liberty_arc(out, "internal_power", ff.clock, held, here)
        arcs[y] = (timing, power, here)
    timing, _, here = arcs[ff.q]
    values = {FLOP_TIMING[0]: _entry(timing, "cell_rise", point, here),
              FLOP_TIMING[1]: _entry(timing, "cell_fall", point, here),
              FLOP_TIMING[2]: _entry(timing, "rise_transition", point, here),
              FLOP_TIMING[3]: _entry(timing, "fall_transition", point, here)}
    for kind, (rise_label, fall_label) in (("setup_rising", FLOP_CONSTRAINTS[:2]),
                                           ("hold_rising", FLOP_CONSTRAINTS[2:])):
        here = f"{where} {kind} of {ff.data}"
        groups = [g for g in data.get_groups("timing") if _text(g.get("timing_type")) == kind
                  and _text(g.get("related_pin")) == ff.clock]
        if len(groups) != 1:
            raise CompareError(f"{here}: {len(groups)} timing groups, one expected")
        values[rise_label] = _bilinear(groups[0], "rise_constraint", point.slew_ns, point.slew_ns, here)
        values[fall_label] = _bilinear(groups[0], "fall_constraint", point.slew_ns, point.slew_ns, here)
    # the clock pin's energy in the state in which the bench measures it: D and Q low
    state = {p: 1 for p in bench.inputs if p != ff.clock} | held | {ff.data: 0, ff.q: 0, ff.qn: 1}
    here = f"{where} pin {ff.clock}"
    steady = _holding(clock, state, here)
    rise, fall = _passive(steady, "rise_power", point, here), _passive(steady, "fall_power", point, here)
    # a storing edge's energy lies on the outputs, the rising one's rise_power and the falling one's fall_power
    store = {}
    for y, z in ((ff.q, ff.qn), (ff.qn, ff.q)):
        store[y] = (_entry(arcs[y][1], "rise_power", point, arcs[y][2])
                    + _entry(arcs[z][1], "fall_power", point, arcs[z][2]) - rise)
    values |= _energies(rise, fall, store[ff.q], store[ff.qn])
    states, leakage = shared_states(lib, path, bench)
    values[FLOP_SHARED_LEAKAGE] = leakage
    for label, pin in ((FLOP_CAPACITANCE[0], clock), (FLOP_CAPACITANCE[1], data)):
        values[label] = float(_attribute(pin, "capacitance", f"{where} pin {_text(pin.args[0])}")) * 1e3
    return values, states


# ---- RUN ----

def _output(command: list[str]) -> str:
    try:
        done = subprocess.run(command, cwd=ngspice.ROOT, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise CompareError(f"`{' '.join(command)}` did not run: {exc}") from None
    if done.returncode != 0:
        raise CompareError(f"`{' '.join(command)}` failed: {done.stderr.strip()}")
    return done.stdout.strip()


def this_run(argv: list[str]) -> Run:
    status = _output(["git", "--no-optional-locks", "status", "--porcelain", "--untracked-files=all"])
    return Run(" ".join(["python3 -m", GENERATOR, *argv]), _output(["date", "-u"]),
               _output(["git", "rev-parse", "--short", "HEAD"]), len(status.splitlines()))


def missing_extractions(folder: Path) -> list[Path]:
    return [folder / f"{n}.spice" for n in OWN_NAMES + OWN_FLOPS + KIT_NAMES + KIT_FLOP_NAMES
            if not (folder / f"{n}.spice").is_file()]


def compare(run: Run, folder: Path = extracted.EXTRACTED, workers: int = WORKERS) -> Comparison:
    missing = missing_extractions(folder)
    if missing:
        raise CompareError("extraction missing: " + ", ".join(str(p) for p in missing)
                           + " (run `make reports/kit-comparison.md`, which extracts them)")
    table = ngspice.corners()
    absent = [n for n in CORNERS if n not in table]
    if absent:
        raise CompareError(f"corners not in {ngspice.LIMITS}: {', '.join(absent)}")
    corners = [table[n] for n in CORNERS]

    lib, path = kit_liberty()
    point = bench_point(lib, path)
    ours = cell_table(OWN_NAMES + OWN_FLOPS)
    areas = lef_areas(KIT_NAMES + KIT_FLOP_NAMES)
    gates = ours | kit_cells(lib, path, ours, areas)
    gates = {n: c for n, c in gates.items() if c.flip_flop is None}
    flops = {n: ours[n] for n in OWN_FLOPS} | kit_flops(lib, path, ours, areas)
    points = ([point.slew_ns], [point.load_pf])
    results = ch.characterise(gates, corners, folder, workers=workers, points=points, runs=RUNS)
    # A flip-flop runs alone at each corner, so that one the characteriser stops on leaves the others' figures.
    # With one slew, its constraints are searched at the bench slew for both D and CLK.
    failed = {}
    for corner in corners:
        for name, cell in flops.items():
            try:
                results += ch.characterise({name: cell}, [corner], folder, workers=workers, points=points,
                                           runs=RUNS, constraint_entries=(0,))
            except ch.CharacteriseError as exc:
                failed[(name, corner.name)] = str(exc).replace(f"{ngspice.ROOT}/", "")
                print(f"warning: {name} at {corner.name} not characterised: {exc}", file=sys.stderr)
    lost = [k for k in KIT_FLOP_NAMES if (k, CORNERS[0]) in failed]
    if lost:
        raise CompareError("; ".join(f"{k} at {CORNERS[0]}, which the bench check needs: {failed[(k, CORNERS[0])]}"
                                     for k in lost))
    bench = {r.cell: r for r in results if r.corner.name == CORNERS[0]}
    liberty = {p.kit: liberty_figures(lib, path, p, point, bench[p.kit]) for p in PAIRS}
    shared = {}
    for k in KIT_FLOP_NAMES:
        liberty[k], shared[k] = flop_liberty(lib, path, point, bench[k])
    dont_use = [k for k in KIT_FLOP_NAMES if _text(_cell(lib, k, path).get("dont_use")) == "true"]
    return Comparison(point, run, results, {n: extracted.read(n, folder) for n in gates | flops}, liberty,
                      other_drives(lib), [n for n in table if n not in CORNERS], shared, failed, dont_use)


# ---- FIGURES ----

def _one(table: list[list[float]], where: str) -> float:
    if len(table) != 1 or len(table[0]) != 1:
        raise CompareError(f"{where}: a {len(table)} x {len(table[0]) if table else 0} table, one point expected")
    return table[0][0]


def _arc(r: ch.CellResult, pin: str) -> ch.TimingArc:
    arcs = [a for a in r.timing if a.pin == pin]
    if len(arcs) != 1:
        raise CompareError(f"{r.cell} at {r.corner.name}: {len(arcs)} arcs from pin {pin}, one expected")
    return arcs[0]


def figures(r: ch.CellResult, pair: Pair) -> dict[str, str | float]:
    names = pair.names(r.cell)
    order = [names[p] for p in r.inputs]
    where = f"{r.cell} at {r.corner.name}"
    arcs = {}
    for ours in pair.arcs:
        a = _arc(r, pair.pin_of(r.cell, ours))
        arcs[ours] = (_renamed(_state(a.when), names, order),
                      _one(a.cell_rise, where) * 1e3, _one(a.cell_fall, where) * 1e3,
                      _one(a.rise_transition, where) * 1e3, _one(a.fall_transition, where) * 1e3,
                      _one(a.rise_power, where) * 1e3, _one(a.fall_power, where) * 1e3)
    capacitance = {names[p]: statistics.mean(r.capacitance[p]) * 1e3 for p in r.inputs}
    return _assemble(pair, names[r.outputs[0]], arcs, statistics.mean(v for _, v in r.leakage), capacitance)


# ---- FLIP-FLOP FIGURES ----

FLOP_TIMING = ("CLK to Q delay, Q rising (ps)", "CLK to Q delay, Q falling (ps)",
               "Q slew, rising (ps)", "Q slew, falling (ps)")
FLOP_CONSTRAINTS = ("Setup, D rising (ps)", "Setup, D falling (ps)", "Hold, D rising (ps)", "Hold, D falling (ps)")
FLOP_ENERGY = ("Clock pin energy, rise, D steady (fJ)", "Clock pin energy, fall, D steady (fJ)",
               "Energy per clock, D steady (fJ)",
               "Storing a 1, beyond the clock pin's rise (fJ)", "Storing a 0, beyond the clock pin's rise (fJ)",
               "Energy per clock, storing a new value (fJ)")
FLOP_LEAKAGE = "Leakage, mean of the states read (pW)"
FLOP_LEAKAGE_SET = "Leakage, mean of the states with SET_N high (pW)"
FLOP_SHARED_LEAKAGE = "Leakage, mean of the states both read (pW)"
FLOP_CAPACITANCE = ("Input capacitance CLK (fF)", "Input capacitance D (fF)")


def _energies(rise: float, fall: float, store_1: float, store_0: float) -> dict[str, float]:
    """fJ: the clock pin's rise and fall with D steady, and each storing edge beyond the clock pin's rise."""
    return dict(zip(FLOP_ENERGY, (rise, fall, rise + fall, store_1, store_0,
                                  rise + fall + statistics.mean((store_1, store_0)))))


def _clock_arc(r: ch.CellResult, y: str) -> ch.TimingArc:
    ff = r.flip_flop
    arcs = [a for a in r.timing if a.pin == ff.clock and a.output == y and a.timing_type == "rising_edge"]
    if len(arcs) != 1:
        raise CompareError(f"{r.cell} at {r.corner.name}: {len(arcs)} rising_edge arcs from {ff.clock} to {y}, "
                           "one expected")
    return arcs[0]


def _constraint(r: ch.CellResult, pin: str, timing_type: str) -> ch.Constraint:
    ff = r.flip_flop
    found = [c for c in r.constraints if c.pin == pin and c.related == ff.clock and c.timing_type == timing_type]
    if len(found) != 1:
        raise CompareError(f"{r.cell} at {r.corner.name}: {len(found)} {timing_type} constraints of {pin} against "
                           f"{ff.clock}, one expected")
    return found[0]


def _single(values: list[float] | None, where: str) -> float:
    if values is None or len(values) != 1:
        raise CompareError(f"{where}: {0 if values is None else len(values)} values, one expected")
    return values[0]


def flop_figures(r: ch.CellResult, states: tuple[str, ...] | None = None) -> dict[str, float]:
    """A flip-flop's figures at the bench point in ps, fJ, pW and fF. With `states`, the leakage
    is the mean over those states (the ones that the kit's Liberty reads as well)."""
    ff = r.flip_flop
    where = f"{r.cell} at {r.corner.name}"
    if ff is None:
        raise CompareError(f"{where}: no flip-flop result")
    if r.constraint_slews_ns != r.slews_ns:
        raise CompareError(f"{where}: constraints at the slews {r.constraint_slews_ns} ns, and the bench's "
                           f"are {r.slews_ns} ns")
    q, qn = _clock_arc(r, ff.q), _clock_arc(r, ff.qn)
    values = {FLOP_TIMING[0]: _one(q.cell_rise, where) * 1e3, FLOP_TIMING[1]: _one(q.cell_fall, where) * 1e3,
              FLOP_TIMING[2]: _one(q.rise_transition, where) * 1e3,
              FLOP_TIMING[3]: _one(q.fall_transition, where) * 1e3}
    for kind, (rise_label, fall_label) in (("setup_rising", FLOP_CONSTRAINTS[:2]),
                                           ("hold_rising", FLOP_CONSTRAINTS[2:])):
        c = _constraint(r, ff.data, kind)
        values[rise_label] = _one(c.rise, f"{where}: {kind} of {ff.data} rising") * 1e3
        values[fall_label] = _one(c.fall, f"{where}: {kind} of {ff.data} falling") * 1e3
    rise, fall = r.pin_power.get(ff.clock, (None, None))
    values |= _energies(_single(rise, f"{where}: {ff.clock} pin energy, rising") * 1e3,
                        _single(fall, f"{where}: {ff.clock} pin energy, falling") * 1e3,
                        _one(q.rise_power, f"{where}: storing a 1") * 1e3,
                        _one(qn.rise_power, f"{where}: storing a 0") * 1e3)
    read = _flop_states(r)
    if not read:
        raise CompareError(f"{where}: no leakage state")
    if states is None:
        values[FLOP_LEAKAGE] = statistics.mean(pw for _, pw in read)
        values[FLOP_LEAKAGE_SET] = statistics.mean(pw for s, pw in read if not ff.preset or s[ff.preset])
    else:
        shared = [pw for when, pw in r.leakage if when in states]
        if len(shared) != len(states):
            raise CompareError(f"{where}: {len(shared)} of the {len(states)} states that the Liberty reads as well")
        values[FLOP_SHARED_LEAKAGE] = statistics.mean(shared)
    for label, pin in zip(FLOP_CAPACITANCE, (ff.clock, ff.data)):
        values[label] = statistics.mean(r.capacitance[pin]) * 1e3
    return values


def _width_um(text: str, where: str) -> float:
    try:
        return float(text[:-1]) if text.endswith("u") else float(text) * 1e6
    except ValueError:
        raise CompareError(f"{where}: not a width: {text}") from None


def _reaches(net: extracted.Extracted, model: str, start: set[str], goal: str, rail: str) -> bool:
    """Whether channels of `model` join a net of `start` to `goal` without passing the rail."""
    seen, todo = set(start), list(start - {rail})
    while todo:
        here = todo.pop()
        if here == goal:
            return True
        for _, m, nodes in net.devices:
            if m != model or here not in (nodes["drain"], nodes["source"]):
                continue
            there = nodes["source"] if nodes["drain"] == here else nodes["drain"]
            if there not in seen and there != rail:
                seen.add(there)
                todo.append(there)
    return False


def devices(net: extracted.Extracted, pair: Pair, inputs: list[str], output: str) -> dict[str, str | float]:
    """Summed widths by device type and input pin, and where the devices of each reported arc's pin
    sit in their stack, under our pin names."""
    names = pair.names(net.name)
    rows: dict[str, str | float] = {}
    rails = {kit.NMOS: "VSS", kit.PMOS: "VDD"}
    for model, kind in ((kit.NMOS, "nmos"), (kit.PMOS, "pmos")):
        for pin in inputs:
            ours = names[pin]
            own = [nodes for _, m, nodes in net.devices if m == model and nodes["gate"] == pin]
            if not own:
                raise CompareError(f"{net.path}: no {model} with its gate on {pin}")
            rows[f"{kind} W at {ours} (um)"] = sum(_width_um(n["w"], str(net.path)) for n in own)
            if ours in pair.arcs:
                ends = {n["drain"] for n in own} | {n["source"] for n in own}
                on_output = [n for _, m, n in net.devices if m == model and output in (n["drain"], n["source"])]
                if not _reaches(net, model, ends, output, rails[model]):
                    if not any(nodes["gate"] in ends - {rails[model]} for _, _, nodes in net.devices):
                        raise CompareError(f"{net.path}: the {model} on {pin} reach neither {output} nor a gate")
                    rows[f"{kind} at {ours}"] = "first stage"
                elif {output, rails[model]} <= ends and len(on_output) == len(own):
                    rows[f"{kind} at {ours}"] = "alone"
                elif {output, rails[model]} <= ends:
                    rows[f"{kind} at {ours}"] = "parallel"
                elif output in ends:
                    rows[f"{kind} at {ours}"] = f"series, next to {names[output]}"
                elif rails[model] in ends:
                    rows[f"{kind} at {ours}"] = f"series, next to {rails[model]}"
                else:
                    rows[f"{kind} at {ours}"] = "series, inside the stack"
    return rows


# ---- REPORT ----

def number(x: float) -> str:
    """Three significant figures, never in exponent form."""
    if x == 0 or not math.isfinite(x):
        return f"{x:g}"
    return f"{x:.{max(0, 2 - math.floor(math.log10(abs(x))))}f}"


def ratio(ours: float, theirs: float, what: str) -> str:
    if theirs == 0:
        raise CompareError(f"{what}: the kit's figure is zero, no ratio")
    return f"{ours / theirs:.2f}"


def _table(header: list[str], rows: list[list[str]], numeric: bool = True) -> list[str]:
    align = ["---"] + [("---:" if numeric else "---")] * (len(header) - 1)
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(align) + "|"]
    return lines + ["| " + " | ".join(r) + " |" for r in rows]


def _pair_rows(ours: dict, theirs: dict, what: str) -> list[list[str]]:
    rows = []
    for label, value in ours.items():
        if isinstance(value, str):
            rows.append([label, value, theirs[label], ""])
        else:
            rows.append([label, number(value), number(theirs[label]), ratio(value, theirs[label], f"{what}, {label}")])
    return rows


def _temp(corner: ngspice.Corner) -> str:
    return f"{corner.temp:g} C"


def _device(kind: str, position: str) -> str:
    """The phrase for a device of the devices() table: the nmos next to VSS, the parallel pmos."""
    if position.startswith("series, "):
        return f"the {kind} {position.removeprefix('series, ')}"
    return f"the {position} {kind}"


def _listed(words: list[str]) -> str:
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def _side_states(r: ch.CellResult) -> int:
    """The most side states that let one input of the cell switch its output."""
    return max(len(a.states) for a in logic.arcs(r.inputs, r.outputs[0], r.function[r.outputs[0]]))


def _state_notes(pair: Pair, own: dict, theirs: dict, output: str) -> list[str]:
    notes = []
    for pin in pair.arcs:
        label = side_label(pin, output)
        if label in own and own[label] != theirs[label]:
            notes.append(f"Note that the pin {pin} arcs are taken in different side states ({own[label]} in "
                         f"{pair.own} and {theirs[label]} in {pair.kit}), each its own cell's slowest.")
    return notes


def _difference(ours: float, theirs: float, what: str = "") -> str:
    """Ours less theirs, signed. `what` stands for ratio()'s, which names a figure that cannot be divided."""
    d = ours - theirs
    return ("+" if d > 0 else "") + number(d)


def _flop_rows(figures: dict[str, dict], labels: list[str], compare) -> list[list[str]]:
    """Rows of the four flip-flops' figures: ours, the kit's, then each of ours against each kit
    cell and our A against our B, by `compare(ours, theirs, what)`. A cell whose figures are None
    was not characterised: its column reads "failed" and its comparisons stay empty."""
    a, b = OWN_FLOPS

    def shown(n: str, label: str) -> str:
        if figures[n] is None:
            return "failed"
        value = figures[n][label]
        return str(value) if isinstance(value, int) else number(value)

    def against(x: str, y: str, label: str) -> str:
        if figures[x] is None or figures[y] is None:
            return ""
        return compare(figures[x][label], figures[y][label], f"{x} against {y}, {label}")

    rows = []
    for label in labels:
        row = [label] + [shown(n, label) for n in OWN_FLOPS + KIT_FLOP_NAMES]
        for k in KIT_FLOP_NAMES:
            row += [against(own, k, label) for own in OWN_FLOPS]
        rows.append(row + [against(a, b, label)])
    return rows


def _flop_header(sign: str) -> list[str]:
    a, b = (_flop_title(n).removeprefix("DFFSR_") for n in OWN_FLOPS)
    header = ["Figure"] + OWN_FLOPS + KIT_FLOP_NAMES
    for k in KIT_FLOPS:
        header += [f"{x}{sign}{k.short}" for x in (a, b)]
    return header + [f"{a}{sign}{b}"]


def _some_result(by_key: dict, name: str, corners: list[ngspice.Corner]) -> ch.CellResult:
    """The cell's result at the first corner that has one."""
    found = [by_key[(name, x.name)] for x in corners if (name, x.name) in by_key]
    if not found:
        raise CompareError(f"no result for {name} at any corner")
    return found[0]


def flop_cells(c: Comparison, by_key: dict, corners: list[ngspice.Corner]) -> dict[str, dict[str, float]]:
    rows = {}
    for n in OWN_FLOPS + KIT_FLOP_NAMES:
        if n not in c.nets:
            raise CompareError(f"no netlist for {n}")
        rows[n] = {"Area (um2)": _some_result(by_key, n, corners).area_um2, "Transistors": len(c.nets[n].devices)}
    return rows


def _flop_section(c: Comparison, corners: list[ngspice.Corner], by_key: dict) -> list[str]:
    a, b = OWN_FLOPS
    out = ["", f"## Flip-flops: {_listed(OWN_FLOPS)} against {_listed(KIT_FLOP_NAMES)}", "",
           f"Our {_listed(OWN_FLOPS)} are positive-edge D flip-flops with an active-low set (SET_N) and reset "
           f"(RESET_N). They stand against the kit's {_listed(KIT_FLOP_NAMES)}. Each flip-flop runs alone "
           "in the characteriser at each corner, at the bench point of the gates, so that a run the "
           "characteriser stops leaves the other cells' figures. "
           "The columns A and B are ours, and the ratio columns divide ours by the kit's, or A by B."]
    for k in KIT_FLOPS:
        own = _some_result(by_key, a, corners).flip_flop
        renamed = [f"{p} is read as our {o}" for p, o in k.pins.items() if p != o]
        text = f"In {k.name} {_listed(renamed)}." if renamed else f"{k.name} has our pin names."
        r = _some_result(by_key, k.name, corners)
        if k.ties:
            levels = {v: [p for p, x in k.ties if x == v] for v in (0, 1)}
            held = _listed([f"{_listed(ps)} {'high' if v else 'low'}" for v, ps in levels.items() if ps])
            text += (f" It is read with {held} throughout, so its scan input is inactive and it stores D.")
        if r.flip_flop.preset is None:
            text += (f" It has no set, so our {own.preset} has no counterpart: the characteriser stores a 1 in it "
                     f"by a clock pulse with {r.flip_flop.data} high after a reset.")
        if r.flip_flop.preset is not None and r.flip_flop.both_qn != 1:
            text += (f" With set and reset asserted together it holds {r.flip_flop.q} high and {r.flip_flop.qn} "
                     "low (its Liberty's clear_preset_var1 H and clear_preset_var2 L), where ours hold both "
                     "outputs high.")
        if k.name in c.dont_use:
            text += " The kit's Liberty marks it dont_use."
        out += ["", text]
    counts = {n: len(_some_result(by_key, n, corners).leakage) for n in OWN_FLOPS + KIT_FLOP_NAMES}
    by_count: dict[int, list[str]] = {}
    for n, m in counts.items():
        by_count.setdefault(m, []).append(n)
    out += ["", "Figures, all at the bench point:", "",
            f"- CLK to Q runs from the clock's {writer.DELAY_PCT} % to Q's {writer.DELAY_PCT} %. Q rises when "
            "the clock edge stores a 1 and falls when it stores a 0. Q and Q_N each carry the bench load.",
            "- Setup and hold are found at the bench slew for both D and CLK, by the characteriser's rule: the "
            f"least offset at which the later output still crosses {writer.DELAY_PCT} % within "
            f"{flipflop.PUSHOUT:.0%} of its settled delay and both outputs end within {flipflop.REACHED:.0%} "
            f"of their rails, bisected {flipflop.HALVINGS} times. Offsets run from D's {writer.DELAY_PCT} % to "
            f"the clock's. D rising stores a 1, D falling a 0. A negative hold lets D change before the clock "
            "edge. The comparison columns of these rows give the difference in ps, ours less the kit's (or A "
            "less B), since a ratio of offsets near zero means little.",
            "- The clock pin's energy is the VDD energy of a clock rise and of a clock fall that store nothing, "
            "D equal to the stored value (the characteriser holds D and Q low), less leakage. Their sum is the "
            "energy per clock with D steady.",
            "- A storing edge's figure is the internal energy of a clock rise that stores a new value, less the "
            "rising output's C V^2 and less the clock pin's own rise. The energy per clock storing a new value "
            "is the clock pin's rise and fall plus the mean of storing a 1 and storing a 0: one clock cycle in "
            "which Q changes.",
            "- Leakage is the mean over the states the characteriser reads: D and CLK at each level with set and "
            "reset inactive, the same with reset asserted (Q low) and, where the cell has a set, with set "
            "asserted and with set and reset asserted together (Q high). That is "
            + "; ".join(f"{m} states in {_listed(ns)}" for m, ns in by_count.items())
            + f". The row for SET_N high leaves out the states with the set asserted, which "
            f"{_listed([k for k in KIT_FLOP_NAMES if _some_result(by_key, k, corners).flip_flop.preset is None])} "
            "cannot take, so it compares like with like."]
    cells = flop_cells(c, by_key, corners)
    out += ["", "### Cells", ""]
    out += _table(_flop_header("/"), _flop_rows(cells, list(cells[a]), ratio))
    for corner in corners:
        figures = {n: (None if (n, corner.name) in c.failed else flop_figures(by_key[(n, corner.name)]))
                   for n in OWN_FLOPS + KIT_FLOP_NAMES}
        some = next((f for f in figures.values() if f is not None), None)
        out += ["", f"### {_temp(corner)} ({corner.name})", ""]
        if some is not None:
            labels = [x for x in some if x not in FLOP_CONSTRAINTS]
            out += _table(_flop_header("/"), _flop_rows(figures, labels, ratio))
            out += [""] + _table(_flop_header(" - "), _flop_rows(figures, list(FLOP_CONSTRAINTS), _difference))
        for n in OWN_FLOPS + KIT_FLOP_NAMES:
            if (n, corner.name) in c.failed:
                out += ["", f"The characteriser stopped on {n} at {corner.name}, so it has no figures here: "
                        f"{c.failed[(n, corner.name)]}"]
    return out


STORING_APART = 2.0     # a bench and Liberty storing energy further apart than this factor gets a note


def _flop_check(c: Comparison, first: ngspice.Corner, by_key: dict) -> list[str]:
    for k in KIT_FLOP_NAMES:
        if k not in c.liberty or k not in c.shared:
            raise CompareError(f"no Liberty figures for {k}")
    out = ["", f"### {_listed(KIT_FLOP_NAMES)}", "",
           "The kit's flip-flops in our bench against their Liberty. CLK to Q is the Liberty's rising_edge group "
           "of Q for CLK; where it holds one for SCE high as well, the group without a `when` is read. Setup "
           f"and hold are the Liberty's CONSTRAINT_4x4 tables, interpolated linearly in both slews at the bench "
           "slew. The clock pin's energy is the CLK pin's internal_power group whose `when` holds with D, Q and "
           "the held pins low and set and reset inactive, the state in which our bench measures it. The "
           "Liberty puts a storing edge's energy on the outputs (its CLK rise_power is zero in those states): "
           "its storing a 1 is Q's rise_power plus Q_N's fall_power for CLK, less the clock pin's rise, and "
           "storing a 0 the other way round. Leakage is the mean over the states that both read (in "
           + "; in ".join(f"{k}, {len(c.shared[k].whens)} states, of the Liberty's {c.shared[k].liberty} with the "
                          f"held pins at their levels and our bench's {c.shared[k].bench}" for k in KIT_FLOP_NAMES)
           + "). Input capacitance is the Liberty's capacitance attribute."]
    bench, liberty = {}, {}
    for k in KIT_FLOP_NAMES:
        bench[k] = flop_figures(by_key[(k, first.name)], c.shared[k].whens)
        liberty[k] = c.liberty[k]
    for labels, compare, sign in (([x for x in bench[KIT_FLOP_NAMES[0]] if x not in FLOP_CONSTRAINTS], ratio, "/"),
                                  (list(FLOP_CONSTRAINTS), _difference, " - ")):
        header = ["Figure"]
        for k in KIT_FLOP_NAMES:
            header += [f"{k} bench", "Liberty", f"Bench{sign}Liberty"]
        rows = []
        for label in labels:
            row = [label]
            for k in KIT_FLOP_NAMES:
                row += [number(bench[k][label]), number(liberty[k][label]),
                        compare(bench[k][label], liberty[k][label], f"{k} Liberty, {label}")]
            rows.append(row)
        out += [""] + _table(header, rows)

    def near(k: str, label: str) -> bool:
        return 1 / STORING_APART <= bench[k][label] / liberty[k][label] <= STORING_APART

    apart = [k for k in KIT_FLOP_NAMES if not near(k, FLOP_ENERGY[5])]
    if apart:
        steady = all(near(k, FLOP_ENERGY[2]) for k in apart)
        out += ["", f"Note that for {_listed(apart)} the Liberty's energy per clock storing a new value lies more "
                f"than {STORING_APART:g} times from the bench's"
                + (", while the energy per clock with D steady does not, so the two differ in the storing edges"
                   if steady else "") + ". This report does not say which is right."]
    return out


def report(comparison: Comparison) -> str:
    c = comparison
    by_key = {(r.cell, r.corner.name): r for r in c.results}
    corners = []
    for r in c.results:
        if r.corner not in corners:
            corners.append(r.corner)
    # a flip-flop the characteriser stopped on is reported as such, but the bench check needs the kit's at the first
    excused = {key for key in c.failed if not (key[0] in KIT_FLOP_NAMES and key[1] == corners[0].name)}
    missing = [f"{n} at {x.name}" for x in corners for n in OWN_NAMES + OWN_FLOPS + KIT_NAMES + KIT_FLOP_NAMES
               if (n, x.name) not in by_key and (n, x.name) not in excused]
    if missing:
        raise CompareError(f"no result for {', '.join(missing)}")
    first = corners[0]
    point = c.point
    process = _listed(sorted({x.process for x in corners}))
    vdd = _listed(sorted({f"{x.vdd:g} V" for x in corners}))
    temps = _listed([f"{x.temp:g}" for x in sorted(corners, key=lambda x: x.temp)])
    single = [p for p in PAIRS if len(p.arcs) == 1]
    several = [p for p in PAIRS if len(p.arcs) > 1]

    # ---- INTRODUCTION AND RUN ----
    out = [f"Generated by {GENERATOR}. Regenerate it with `make {TARGET}`.", "",
           f"# Our {_listed([p.title for p in PAIRS] + [_flop_title(n) for n in OWN_FLOPS])} against the kit's cells",
           "",
           f"We compare our {_listed(OWN_NAMES)} with their nearest cells in the {kit.KIT} kit, "
           f"{_listed(KIT_NAMES)}, and our flip-flops {_listed(OWN_FLOPS)} with the kit's "
           f"{_listed(KIT_FLOP_NAMES)}. The extracted netlists of these cells run in the same testbench, "
           "which is the characteriser of ugateslice.liberty with one grid point. "
           f"The corners are {process} at {vdd}, at {temps} C. "
           "The ratio columns are ours divided by the kit's."]
    sided = [p for p in single if len(by_key[(p.own, first.name)].inputs) > 1]
    for pin in sorted({p.arcs[0] for p in sided}):
        titles = _listed([p.title for p in sided if p.arcs[0] == pin])
        out += ["", f"For {titles} every delay, slew and energy below is for the pin {pin} arc ({pin} to Y). "
                f"The other input is held at the value that lets {pin} switch the output."]
    alone = [p for p in single if p not in sided]
    if alone:
        out += ["", f"{_listed([p.title for p in alone])} have the one input {_listed(sorted({p.arcs[0] for p in alone}))}."]
        renamed = sorted({f"{k} is read as our {v}" for p in alone for k, v in p.pins.items() if k != v})
        if renamed:
            out[-1] += f" The kit's {_listed(renamed)}."
    if several:
        renamed = sorted({f"{k} is read as our {v}" for p in several if not p.by_place
                          for k, v in p.pins.items() if k != v})
        out += ["", f"For {_listed([p.title for p in several])} the arc of every input is given. "
                "Where more than one state of the side inputs lets the pin switch the output, the characteriser "
                "keeps the slowest (the greatest sum of rise and fall delay), and each table names the state kept."
                + (f" Pins are named as in our cells. The kit's {_listed(renamed)}." if renamed else "")]
    placed = [p for p in PAIRS if p.by_place]
    if placed:
        out += ["", f"For {_listed([p.title for p in placed])} each input is compared with the kit's input at the "
                "same place in the series stack, not with the kit's input of the same name, because an input's "
                "delay and energy depend mostly on where its device sits in the stack. The table of devices shows "
                "each place."]
    for pair in placed:
        moved = [f"the kit's {k} is read as our {v}" for k, v in pair.pins.items() if k != v]
        out += ["", f"In {pair.title} {_listed(moved)}." if moved else
                f"In {pair.title} the inputs of the same name stand at the same place."]
    out += ["", "## Run", ""]
    tree = (f"dirty ({c.run.changed_files} modified or untracked files)" if c.run.changed_files else "clean")
    out += _table(["Item", "Value"], [
        ["Command", f"`{c.run.command}`"],
        ["Date (`date -u`)", c.run.date],
        ["Commit", f"{c.run.commit}, work tree {tree}"],
        ["Simulations", f"build/runs/{RUNS}/CORNER/CELL"],
    ], numeric=False)

    # ---- NOT COMPARED ----
    out += ["", "## Not compared", "", "The following were not compared:", ""]
    if c.other_drives:
        out.append(f"- The kit's other drive strengths ({_listed(c.other_drives)}).")
    out.append("- The slow and fast process corners and 150 C.")
    if c.other_corners:
        out[-1] += f" Our limits file also holds {_listed(c.other_corners)}, which this comparison leaves out."
    out += ["- The output pin's own capacitance.",
            f"- The full tables of the kit's {ch.GRID_TEMPLATE} template. We compare one slew and one load."]
    if sided:
        unreported = sorted({x for q in sided for x in by_key[(q.own, first.name)].inputs if x not in q.arcs})
        out.append(f"- The pin {_listed(unreported)} arc of {_listed([q.title for q in sided])}. "
                   "It is simulated in the same runs but not reported.")
    chosen = [p for p in several if _side_states(by_key[(p.own, first.name)]) > 1]
    if chosen:
        out.append(f"- For {_listed([p.title for p in chosen])}, the side states that the characteriser "
                   "does not keep. They are simulated but not reported.")
    out += ["- For the flip-flops: the CLK to Q_N arcs, the set and reset arcs, recovery, removal, the minimum "
            "pulse widths and the energy of the other pins. They are simulated in the same runs but not reported.",
            "- The flip-flops' setup and hold at other slews of D and CLK. The characteriser searches them at "
            "the bench slew only."]
    out += [f"- {n} at {x}: the characteriser stopped on it (its corner's section gives the message)."
            for n, x in c.failed]
    tied = [k for k in KIT_FLOPS if k.ties]
    if tied:
        out += [f"- The scan path of {k.name}, held inactive throughout "
                f"({_listed([f'{p} ' + ('high' if v else 'low') for p, v in k.ties])})." for k in tied]

    # ---- BENCH POINT ----
    ramp_ps = decks.ramp_s(point.slew_ns * 1e-9) * 1e12
    out += ["", "## Bench point", "", "The input slew and the load come from the kit's typical Liberty.", ""]
    out += _table(["Quantity", "Value", "Source"], [
        [f"Input slew, {writer.SLEW_LOWER_PCT} to {writer.SLEW_UPPER_PCT} %", f"{number(point.slew_ns * 1e3)} ps",
         f"{ch.GRID_TEMPLATE} index_1, entry {SLEW_INDEX} (counted from 0)"],
        ["Load", f"{number(point.load_pf * 1e3)} fF",
         f"{FANOUT} times the capacitance of {LOAD_CELL} pin {LOAD_PIN} ({number(point.pin_pf * 1e3)} fF)"],
    ], numeric=False)
    out += ["", f"The input is a straight ramp from rail to rail over {number(ramp_ps)} ps, so its "
            f"{writer.SLEW_LOWER_PCT} to {writer.SLEW_UPPER_PCT} % time is the slew. "
            f"Delays run from {writer.DELAY_PCT} % of the input to {writer.DELAY_PCT} % of the output. "
            f"Output slews run from {writer.SLEW_LOWER_PCT} % to {writer.SLEW_UPPER_PCT} %. "
            "Leakage is the mean over every input state. "
            "Input capacitance is the mean of the rising and the falling input's figures. "
            "Areas come from the LEF SIZE of each cell.", "",
            "The internal energy of an edge is the VDD supply's energy over the edge's window, less the leakage "
            "over that window. For a rising output the load's C V^2 is subtracted as well. "
            "While the output falls, VDD supplies only the short-circuit current, and the rising input pushes "
            "charge back into VDD through its coupling to VDD. "
            "The falling output's figure is therefore small and can be negative, so its ratio means little. "
            "The sum of the two edges is the energy of one full cycle and compares like with like."]

    # ---- PAIRS ----
    for pair in PAIRS:
        own, theirs = pair.own, pair.kit
        out += ["", f"## {pair.title}: {own} against {theirs}", "", "### Cells", ""]
        own_result, kit_result = by_key[(own, first.name)], by_key[(theirs, first.name)]
        own_rows = {"Area (um2)": own_result.area_um2} | devices(c.nets[own], pair, own_result.inputs,
                                                                 own_result.outputs[0])
        kit_rows = {"Area (um2)": kit_result.area_um2} | devices(c.nets[theirs], pair, kit_result.inputs,
                                                                 kit_result.outputs[0])
        out += _table(["Figure", own, theirs, "Ours/kit"], _pair_rows(own_rows, kit_rows, own))
        for pin in pair.arcs:
            for kind in ("nmos", "pmos"):
                key = f"{kind} at {pin}"
                if own_rows[key] != kit_rows[key] and pair.by_place:
                    raise CompareError(f"{pair.kit} read as {pair.reading} is compared by place, but our {pin} "
                                       f"drives {_device(kind, own_rows[key])} and the kit's "
                                       f"{pair.pin_of(theirs, pin)} {_device(kind, kit_rows[key])}")
                if own_rows[key] != kit_rows[key]:
                    out += ["", f"Note that pin {pin} drives {_device(kind, own_rows[key])} in {own} and "
                            f"{_device(kind, kit_rows[key])} in {theirs}. "
                            f"The pin {pin} arcs therefore compare different positions in the stack."]
        output = pair.names(own)[own_result.outputs[0]]
        for corner in corners:
            own_figures = figures(by_key[(own, corner.name)], pair)
            kit_figures = figures(by_key[(theirs, corner.name)], pair)
            out += ["", f"### {_temp(corner)} ({corner.name})", ""]
            out += _table(["Figure", own, theirs, "Ours/kit"],
                          _pair_rows(own_figures, kit_figures, f"{own} at {corner.name}"))
            for note in _state_notes(pair, own_figures, kit_figures, output):
                out += ["", note]

    out += _flop_section(c, corners, by_key)

    # ---- BENCH CHECK ----
    out += ["", "## Bench check", "",
            f"The kit's cells in our bench at {_temp(first)} are set against the kit's typical Liberty "
            f"({Path(ch.KIT_LIB).name}) at the same point. The Liberty's load axis is interpolated linearly, "
            "and its internal_power tables are read in pJ. "
            "The two characterisers split the energy between the edges differently, "
            "so only the sum of the two edges compares like with like."]
    if several:
        out[-1] += (" Where the Liberty gives an arc for several side states, the one for the state that our "
                    "bench kept is read, or else the arc without a `when` (shown as no when).")
    groups: dict[tuple[str, ...], list[tuple[Pair, dict, dict]]] = {}
    for pair in PAIRS:
        if pair.kit not in c.liberty:
            raise CompareError(f"no Liberty figures for {pair.kit}")
        bench = figures(by_key[(pair.kit, first.name)], pair)
        groups.setdefault(tuple(bench), []).append((pair, bench, c.liberty[pair.kit]))
    for labels, members in groups.items():
        out += ["", f"### {_listed([pair.kit for pair, _, _ in members])}", ""]
        header, rows = ["Figure"], {label: [label] for label in labels}
        for pair, bench, liberty in members:
            header += [f"{pair.kit} bench", "Liberty", "Bench/Liberty"]
            for row in _pair_rows(bench, liberty, f"{pair.kit} Liberty"):
                rows[row[0]] += row[1:]
        out += _table(header, list(rows.values()))
    out += _flop_check(c, first, by_key)
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=f"python3 -m {GENERATOR}",
                                     description="Compare our gates with the kit's nearest cells in one bench.")
    parser.add_argument("out", type=Path)
    parser.add_argument("--extracted", type=Path, default=extracted.EXTRACTED)
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at once (default {WORKERS})")
    args = parser.parse_args(argv)

    # the tree is read before the old report is removed, so its removal does not count as a change
    try:
        try:
            run = this_run(argv)
        finally:
            args.out.unlink(missing_ok=True)
        text = report(compare(run, args.extracted, args.workers))
    except (CompareError, ch.CharacteriseError, extracted.NetlistError, ngspice.RunError, kit.KitError,
            reader.LibertyError, logic.FunctionError, FitError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        print(f"error: no report written to {args.out}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
