from __future__ import annotations

import argparse
import math
import statistics
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit
from ..layout.slice import FitError
from ..liberty import characterise as ch
from ..liberty import decks, extracted, logic, reader, writer
from ..liberty.__main__ import cell_table
from ..sim import ngspice

GENERATOR = "ugateslice.study.kit_compare"
TARGET = "reports/kit-comparison.md"
PAIRS = {"ugs_nand2_1": "sg13g2_nand2_1", "ugs_nor2_1": "sg13g2_nor2_1"}
CORNERS = ["typ_1p20V_27C", "typ_1p20V_m40C", "typ_1p20V_125C"]    # the first one leads the report
PIN = "A"
SLEW_INDEX = 1              # entry of the delay template's index_1
LOAD_CELL, LOAD_PIN = "sg13g2_nand2_1", "A"
FANOUT = 4
WORKERS = 3                 # other runs share the machine's cores
RUNS = "kit"                # folder under build/runs

FIGURES = (
    "Delay, output rise (ps)",
    "Delay, output fall (ps)",
    "Output slew, rise (ps)",
    "Output slew, fall (ps)",
    "Internal energy, output rise (fJ)",
    "Internal energy, output fall (fJ)",
    "Internal energy, rise plus fall (fJ)",
    "Leakage, mean of the input states (pW)",
    "Input capacitance A (fF)",
    "Input capacitance B (fF)",
)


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


def kit_cells(lib, path: Path, ours: dict, areas: dict[str, float]) -> dict:
    """The kit's counterparts as (inputs, outputs, function, area); each must compute our cell's function."""
    table = {}
    for own, name in PAIRS.items():
        cell = _cell(lib, name, path)
        where = f"{path}: {name}"
        pins = {_text(p.args[0]): p for p in cell.get_groups("pin")}
        direction = {n: _text(_attribute(p, "direction", f"{where} pin {n}")) for n, p in pins.items()}
        inputs = [n for n in pins if direction[n] == "input"]
        outputs = [n for n in pins if direction[n] == "output"]
        function = {n: _verilog(_text(_attribute(pins[n], "function", f"{where} pin {n}"))) for n in outputs}
        own_inputs, own_outputs, own_function, _ = ours[own]
        if sorted(inputs) != sorted(own_inputs) or outputs != own_outputs:
            raise CompareError(f"{path}: {name} has pins {' '.join(inputs + outputs)}, "
                               f"{own} has {' '.join(own_inputs + own_outputs)}")
        for state in logic.all_states(own_inputs):
            for out in outputs:
                if logic.evaluate(function[out], state) != logic.evaluate(own_function[out], state):
                    raise CompareError(f"{name} computes {out} = {function[out]}, "
                                       f"{own} computes {own_function[out]}: they differ at {logic.when(state)}")
        table[name] = (own_inputs, outputs, function, areas[name])
    return table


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
    footprints = {_text(c.get("cell_footprint")) for c in cells if _text(c.args[0]) in PAIRS.values()}
    return [_text(c.args[0]) for c in cells
            if _text(c.get("cell_footprint")) in footprints and _text(c.args[0]) not in PAIRS.values()]


def _interpolate(index: list[float], values: list[float], x: float) -> float:
    for k in range(len(index) - 1):
        if index[k] <= x <= index[k + 1]:
            share = (x - index[k]) / (index[k + 1] - index[k])
            return values[k] + share * (values[k + 1] - values[k])
    raise CompareError(f"{x:g} lies outside the index {index[0]:g} to {index[-1]:g}")


def liberty_figures(lib, path: Path, name: str, point: Point) -> dict[str, float]:
    """The kit's own Liberty figures at the bench point: the slew is an index entry, the load is interpolated."""
    cell = _cell(lib, name, path)
    where = f"{path}: {name} {PIN} -> Y"
    out = _group(cell, "pin", "Y", where)

    def entry(group_name: str, kind: str) -> float:
        groups = [g for g in out.get_groups(group_name) if _text(g.get("related_pin")) == PIN]
        if len(groups) != 1:
            raise CompareError(f"{where}: {len(groups)} {group_name} groups, one expected")
        tables = groups[0].get_groups(kind)
        if len(tables) != 1:
            raise CompareError(f"{where}: {len(tables)} {kind} tables, one expected")
        t = tables[0]
        slews = [float(x) for x in t.get_array("index_1")[0]]
        loads = [float(x) for x in t.get_array("index_2")[0]]
        if point.slew_ns not in slews:
            raise CompareError(f"{where}: {kind} has no row for the slew {point.slew_ns:g} ns")
        row = slews.index(point.slew_ns)
        return _interpolate(loads, [float(x) for x in t.get_array("values")[row]], point.load_pf)

    leakage = [float(_attribute(g, "value", f"{path}: {name} leakage_power"))
               for g in cell.get_groups("leakage_power") if g.get("when") is not None]
    inputs = [p for p in cell.get_groups("pin") if _text(p.get("direction")) == "input"]
    if len(leakage) != 2 ** len(inputs):
        raise CompareError(f"{path}: {name} has {len(leakage)} leakage states for {len(inputs)} inputs")
    capacitance = [float(_attribute(_group(cell, "pin", p, f"{path}: {name}"), "capacitance",
                                    f"{path}: {name} pin {p}")) for p in ("A", "B")]
    rise_energy = entry("internal_power", "rise_power") * 1e3
    fall_energy = entry("internal_power", "fall_power") * 1e3
    values = (entry("timing", "cell_rise") * 1e3, entry("timing", "cell_fall") * 1e3,
              entry("timing", "rise_transition") * 1e3, entry("timing", "fall_transition") * 1e3,
              rise_energy, fall_energy, rise_energy + fall_energy,
              statistics.mean(leakage), capacitance[0] * 1e3, capacitance[1] * 1e3)
    return dict(zip(FIGURES, values))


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
    names = list(PAIRS) + list(PAIRS.values())
    return [folder / f"{n}.spice" for n in names if not (folder / f"{n}.spice").is_file()]


def compare(run: Run, folder: Path = extracted.EXTRACTED) -> Comparison:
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
    ours = cell_table(list(PAIRS))
    cells = ours | kit_cells(lib, path, ours, lef_areas(list(PAIRS.values())))
    results = ch.characterise(cells, corners, folder, workers=WORKERS,
                              points=([point.slew_ns], [point.load_pf]), runs=RUNS)
    return Comparison(point, run, results, {n: extracted.read(n, folder) for n in cells},
                      {n: liberty_figures(lib, path, n, point) for n in PAIRS.values()},
                      other_drives(lib), [n for n in table if n not in CORNERS])


# ---- FIGURES ----

def _one(table: list[list[float]], where: str) -> float:
    if len(table) != 1 or len(table[0]) != 1:
        raise CompareError(f"{where}: a {len(table)} x {len(table[0]) if table else 0} table, one point expected")
    return table[0][0]


def figures(r: ch.CellResult) -> dict[str, float]:
    arcs = [a for a in r.timing if a.pin == PIN]
    if len(arcs) != 1:
        raise CompareError(f"{r.cell} at {r.corner.name}: {len(arcs)} arcs from pin {PIN}, one expected")
    a = arcs[0]
    where = f"{r.cell} at {r.corner.name}"
    rise_energy = _one(a.rise_energy, where) * 1e3
    fall_energy = _one(a.fall_energy, where) * 1e3
    values = (_one(a.cell_rise, where) * 1e3, _one(a.cell_fall, where) * 1e3,
              _one(a.rise_transition, where) * 1e3, _one(a.fall_transition, where) * 1e3,
              rise_energy, fall_energy, rise_energy + fall_energy,
              statistics.mean(v for _, v in r.leakage),
              statistics.mean(r.capacitance["A"]) * 1e3, statistics.mean(r.capacitance["B"]) * 1e3)
    return dict(zip(FIGURES, values))


def _width_um(text: str, where: str) -> float:
    try:
        return float(text[:-1]) if text.endswith("u") else float(text) * 1e6
    except ValueError:
        raise CompareError(f"{where}: not a width: {text}") from None


def devices(net: extracted.Extracted, output: str) -> dict[str, str | float]:
    """Summed widths by device type and gate pin, and where pin A's devices sit in their stack."""
    rows: dict[str, str | float] = {}
    rails = {kit.NMOS: "VSS", kit.PMOS: "VDD"}
    for model, kind in ((kit.NMOS, "nmos"), (kit.PMOS, "pmos")):
        for pin in ("A", "B"):
            own = [nodes for _, m, nodes in net.devices if m == model and nodes["G"] == pin]
            if not own:
                raise CompareError(f"{net.path}: no {model} with its gate on {pin}")
            rows[f"{kind} W at {pin} (um)"] = sum(_width_um(n["w"], str(net.path)) for n in own)
            if pin == PIN:
                ends = {n["D"] for n in own} | {n["S"] for n in own}
                if {output, rails[model]} <= ends:
                    rows[f"{kind} at {pin}"] = "parallel"
                elif output in ends:
                    rows[f"{kind} at {pin}"] = f"series, next to {output}"
                elif rails[model] in ends:
                    rows[f"{kind} at {pin}"] = f"series, next to {rails[model]}"
                else:
                    rows[f"{kind} at {pin}"] = "series, inside the stack"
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


def report(comparison: Comparison) -> str:
    c = comparison
    by_key = {(r.cell, r.corner.name): r for r in c.results}
    corners = []
    for r in c.results:
        if r.corner not in corners:
            corners.append(r.corner)
    names = list(PAIRS) + list(PAIRS.values())
    missing = [f"{n} at {x.name}" for x in corners for n in names if (n, x.name) not in by_key]
    if missing:
        raise CompareError(f"no result for {', '.join(missing)}")
    first = corners[0]
    point = c.point
    own_names, kit_names = list(PAIRS), list(PAIRS.values())
    process = _listed(sorted({x.process for x in corners}))
    vdd = _listed(sorted({f"{x.vdd:g} V" for x in corners}))
    temps = _listed([f"{x.temp:g}" for x in sorted(corners, key=lambda x: x.temp)])

    # ---- INTRODUCTION AND RUN ----
    out = [f"Generated by {GENERATOR}. Regenerate it with `make {TARGET}`.", "",
           "# Our NAND2 and NOR2 against the kit's cells", "",
           f"We compare our {_listed(own_names)} with their nearest cells in the {kit.KIT} kit, "
           f"{_listed(kit_names)}. The four extracted netlists run in the same testbench, which is the "
           "characteriser of ugateslice.liberty with one grid point. "
           f"The corners are {process} at {vdd}, at {temps} C. "
           f"Every delay, slew and energy below is for the pin {PIN} arc ({PIN} to Y). "
           f"The other input is held at the value that lets {PIN} switch the output. "
           "The ratio columns are ours divided by the kit's.", "",
           "## Run", ""]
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
            f"- The full tables of the kit's {ch.GRID_TEMPLATE} template. We compare one slew and one load.",
            "- The pin B arc. It is simulated in the same runs but not reported."]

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
    for own, theirs in PAIRS.items():
        title = theirs.removeprefix("sg13g2_").removesuffix("_1").upper()
        out += ["", f"## {title}: {own} against {theirs}", "", "### Cells", ""]
        own_result, kit_result = by_key[(own, first.name)], by_key[(theirs, first.name)]
        own_rows = {"Area (um2)": own_result.area_um2} | devices(c.nets[own], own_result.outputs[0])
        kit_rows = {"Area (um2)": kit_result.area_um2} | devices(c.nets[theirs], kit_result.outputs[0])
        out += _table(["Figure", own, theirs, "Ours/kit"], _pair_rows(own_rows, kit_rows, own))
        for kind in ("nmos", "pmos"):
            key = f"{kind} at {PIN}"
            if own_rows[key] != kit_rows[key]:
                out += ["", f"Note that pin {PIN} drives {_device(kind, own_rows[key])} in {own} and "
                        f"{_device(kind, kit_rows[key])} in {theirs}. "
                        f"The pin {PIN} arcs therefore compare different positions in the stack."]
        for corner in corners:
            own_result, kit_result = by_key[(own, corner.name)], by_key[(theirs, corner.name)]
            out += ["", f"### {_temp(corner)} ({corner.name})", ""]
            out += _table(["Figure", own, theirs, "Ours/kit"],
                          _pair_rows(figures(own_result), figures(kit_result), f"{own} at {corner.name}"))

    # ---- BENCH CHECK ----
    out += ["", "## Bench check", "",
            f"The kit's cells in our bench at {_temp(first)} are set against the kit's typical Liberty "
            f"({Path(ch.KIT_LIB).name}) at the same point. The Liberty's load axis is interpolated linearly, "
            "and its internal_power tables are read in pJ. "
            "The two characterisers split the energy between the edges differently, "
            "so only the sum of the two edges compares like with like.", ""]
    header, rows = ["Figure"], {label: [label] for label in FIGURES}
    for name in kit_names:
        if name not in c.liberty:
            raise CompareError(f"no Liberty figures for {name}")
        bench = figures(by_key[(name, first.name)])
        header += [f"{name} bench", "Liberty", "Bench/Liberty"]
        for label in FIGURES:
            rows[label] += [number(bench[label]), number(c.liberty[name][label]),
                            ratio(bench[label], c.liberty[name][label], f"{name} Liberty, {label}")]
    out += _table(header, list(rows.values()))
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=f"python3 -m {GENERATOR}",
                                     description="Compare our NAND2 and NOR2 with the kit's in one bench.")
    parser.add_argument("out", type=Path)
    parser.add_argument("--extracted", type=Path, default=extracted.EXTRACTED)
    args = parser.parse_args(argv)

    # the tree is read before the old report is removed, so its removal does not count as a change
    try:
        try:
            run = this_run(argv)
        finally:
            args.out.unlink(missing_ok=True)
        text = report(compare(run, args.extracted))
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
