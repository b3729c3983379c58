from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..liberty import reader
from ..liberty.reader import LibertyError

STAGES = 20                                  # gates under test in each ring column
ENABLE = ("ugs_nand2_1", "A")                # the enable gate and the input the loop enters on
TAP = (("ugs_inv_1", "A"),)                  # what RING drives besides stage 1
GATES = {"ring_nand2": "ugs_nand2_1", "ring_nor2": "ugs_nor2_1"}
SWITCHING_PIN = "A"
MAX_LAPS = 50
CONVERGED_NS = 1e-6


@dataclass(frozen=True)
class Table:
    slews_ns: np.ndarray
    loads_pf: np.ndarray
    values: np.ndarray

    def __call__(self, slew_ns: float, load_pf: float) -> float:
        """Bilinear in slew and load, continued linearly past the grid's ends."""
        def segment(index: np.ndarray, x: float) -> tuple[int, float]:
            i = int(np.clip(np.searchsorted(index, x) - 1, 0, len(index) - 2))
            return i, (x - index[i]) / (index[i + 1] - index[i])

        i, u = segment(self.slews_ns, slew_ns)
        j, w = segment(self.loads_pf, load_pf)
        v = self.values
        low = v[i, j] + w * (v[i, j + 1] - v[i, j])
        high = v[i + 1, j] + w * (v[i + 1, j + 1] - v[i + 1, j])
        return float(low + u * (high - low))


@dataclass(frozen=True)
class Arc:
    rise: Table
    fall: Table
    rise_slew: Table
    fall_slew: Table


@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str                                 # the input the loop enters on
    loads: tuple[tuple[str, str], ...]       # cell and input pin of every gate the output drives
    wire_pf: float = 0.0


@dataclass(frozen=True)
class Transition:
    stage: int
    output: str                              # rise or fall
    slew_in_ns: float
    load_pf: float
    delay_ns: float
    slew_out_ns: float


class Library:
    """The arcs and input capacitances of one Liberty file, read with liberty-parser."""

    def __init__(self, path: Path):
        self.path = path
        self.lib = reader.read(path)
        self.templates = {}
        for t in self.lib.get_groups("lu_table_template"):
            variables = (str(t.get("variable_1", "")).strip('"'), str(t.get("variable_2", "")).strip('"'))
            if variables != ("input_net_transition", "total_output_net_capacitance"):
                continue
            try:
                self.templates[str(t.args[0])] = (np.asarray(t.get_array("index_1")[0], dtype=float),
                                                  np.asarray(t.get_array("index_2")[0], dtype=float))
            except (TypeError, ValueError, IndexError) as exc:
                raise LibertyError(f"{path}: template {t.args[0]} has no readable index: {exc}") from None
        self.cells = {str(c.args[0]).strip('"'): c for c in self.lib.get_groups("cell")}

    def _cell(self, name: str):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name}")
        return self.cells[name]

    def _pin(self, cell: str, pin: str):
        found = [p for p in self._cell(cell).get_groups("pin") if str(p.args[0]).strip('"') == pin]
        if len(found) != 1:
            raise LibertyError(f"{self.path}: {cell} has {len(found)} pins {pin}, one expected")
        return found[0]

    def capacitance_pf(self, cell: str, pin: str, edge: str) -> float:
        """The input pin's capacitance for a rising or falling input."""
        group = self._pin(cell, pin)
        value = group.get(f"{edge}_capacitance", group.get("capacitance"))
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise LibertyError(f"{self.path}: {cell} pin {pin} has no {edge} capacitance") from None
        if not np.isfinite(value) or value <= 0:
            raise LibertyError(f"{self.path}: {cell} pin {pin}: {edge} capacitance {value} is not positive")
        return value

    def arc(self, cell: str, pin: str) -> Arc:
        outputs = [p for p in self._cell(cell).get_groups("pin")
                   if str(p.get("direction", "")).strip('"') == "output"]
        timings = [t for p in outputs for t in p.get_groups("timing")
                   if str(t.get("related_pin", "")).strip('"') == pin]
        where = f"{self.path}: {cell} {pin} -> output"
        if len(timings) != 1:
            raise LibertyError(f"{where}: {len(timings)} timing groups, one expected")
        tables = {}
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            groups = timings[0].get_groups(kind)
            if len(groups) != 1:
                raise LibertyError(f"{where}: {len(groups)} {kind} tables, one expected")
            template = str(groups[0].args[0]) if groups[0].args else ""
            if template not in self.templates:
                raise LibertyError(f"{where}: {kind} uses no known template ({template})")
            slews, loads = self.templates[template]
            try:
                values = np.asarray(groups[0].get_array("values"), dtype=float)
            except (TypeError, ValueError) as exc:
                raise LibertyError(f"{where}: {kind} values are not numbers: {exc}") from None
            if values.shape != (len(slews), len(loads)) or not np.all(np.isfinite(values)):
                raise LibertyError(f"{where}: {kind} values do not fill the {len(slews)} x {len(loads)} grid")
            tables[kind] = Table(slews, loads, values)
        return Arc(tables["cell_rise"], tables["cell_fall"], tables["rise_transition"], tables["fall_transition"])


def ring_stages(gate_cell: str, stages: int = STAGES, enable: tuple[str, str] = ENABLE,
                tap: tuple[tuple[str, str], ...] = TAP, wire_pf: tuple[float, ...] | None = None) -> list[Stage]:
    """The enable gate (driving RING), then the gates under test, each with what its output drives."""
    if (stages + 1) % 2 == 0:
        raise ValueError(f"{stages} stages and the enable gate make an even loop, which does not oscillate")
    first = (gate_cell, SWITCHING_PIN)
    loop = [Stage(enable[0], enable[1], (first,) + tuple(tap))]
    for k in range(1, stages + 1):
        loop.append(Stage(gate_cell, SWITCHING_PIN, (first,) if k < stages else (enable,)))
    if wire_pf is not None:
        if len(wire_pf) != len(loop):
            raise ValueError(f"{len(wire_pf)} wire capacitances for {len(loop)} loop nets")
        loop = [Stage(s.cell, s.pin, s.loads, w) for s, w in zip(loop, wire_pf)]
    return loop


def period_ns(library: Library, loop: list[Stage], start_slew_ns: float | None = None
              ) -> tuple[float, list[Transition]]:
    """Sum of rise and fall delay of every stage, each at its own load, with the input slew carried
    around the loop until it repeats from one period to the next."""
    arcs = [library.arc(s.cell, s.pin) for s in loop]
    loads = {edge: [sum(library.capacitance_pf(c, p, edge) for c, p in s.loads) + s.wire_pf for s in loop]
             for edge in ("rise", "fall")}
    slew = arcs[0].rise.slews_ns[0] if start_slew_ns is None else start_slew_ns
    n = len(loop)
    output = "fall"                            # RING falls first as EN rises
    previous: list[float] | None = None
    for _ in range(MAX_LAPS):
        period: list[Transition] = []
        for k in range(2 * n):
            j = k % n
            arc, load = arcs[j], loads[output][j]
            delay = (arc.rise if output == "rise" else arc.fall)(slew, load)
            slew_out = (arc.rise_slew if output == "rise" else arc.fall_slew)(slew, load)
            if not (delay > 0 and slew_out > 0):
                raise LibertyError(f"{library.path}: stage {j} ({loop[j].cell}) {output} gives delay "
                                   f"{delay:g} ns and slew {slew_out:g} ns at {slew:g} ns, {load:g} pF")
            period.append(Transition(j, output, slew, load, delay, slew_out))
            slew = slew_out
            output = "rise" if output == "fall" else "fall"
        slews = [t.slew_in_ns for t in period]
        if previous is not None and max(abs(a - b) for a, b in zip(slews, previous)) < CONVERGED_NS:
            return sum(t.delay_ns for t in period), period
        previous = slews
    raise LibertyError(f"{library.path}: the loop's slews did not repeat within {MAX_LAPS} periods")
